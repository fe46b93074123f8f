// sar_trim: start-up offset trim of shoal-trim, a successive-approximation search over the
// 6-bit trim code, run once at every enable (the architecture, Calibration sequence).
//
// Cycles of CLK (2 MHz) after EN rises; cycle n starts at the n-th rising edge:
//   1-2    EN synchroniser (s1, s2); TRIM = 100000, CAL = 1
//   3-10   settle (8 cycles)
//   11-16  one bit a cycle, MSB first: the trial bit is set on the rising edge that starts
//          the cycle, LCLK is high for its second half (falling edge to next rising edge),
//          and the next rising edge keeps the bit on COMP = 0 and clears it on COMP = 1
//          (a set bit raises ZP - ZN, so this is the reverse of a SAR ADC)
//   17     CAL = 0, LCLK stays low
//   18     DONE = 1, and the logic stays there until EN falls
// EN low resets every flip-flop asynchronously (TRIM = 100000, CAL = 1, DONE = 0, LCLK = 0):
// EN is the IP's reset. The synchroniser's output holds the rest in that state, so the
// release is synchronous. Cycle counts outside 2..18 are unused and return to the start of
// a calibration. LCLK is the XOR of a falling-edge and a rising-edge flip-flop, so each clock
// edge changes one input of the XOR and LCLK has no glitch.
module sar_trim (
  input  logic       clk,
  input  logic       en,
  input  logic       comp,
  output logic [5:0] trim,
  output logic       cal,
  output logic       lclk,
  output logic       done
);
  localparam logic [4:0] C_START = 5'd2;   // cycle count while the synchroniser runs
  localparam logic [4:0] C_FIRST = 5'd11;  // first bit cycle (MSB)
  localparam logic [4:0] C_LAST  = 5'd16;  // last bit cycle (LSB)
  localparam logic [4:0] C_CALOFF = 5'd17;
  localparam logic [4:0] C_DONE  = 5'd18;

  logic       s1, s2;       // EN synchroniser
  logic [4:0] cyc;          // number of the cycle now running
  logic       search;       // cycle 11..16: a bit is on trial
  logic       lk_n, lk_p;   // LCLK = lk_n ^ lk_p
  logic       sat;          // the search ended at 0 or 63: out of range (internal)

  always_ff @(posedge clk or negedge en) begin
    if (!en) begin
      s1 <= 1'b0;
      s2 <= 1'b0;
    end else begin
      s1 <= 1'b1;
      s2 <= s1;
    end
  end

  always_ff @(posedge clk or negedge en) begin
    if (!en) begin
      cyc    <= C_START;
      trim   <= 6'b100000;
      cal    <= 1'b1;
      done   <= 1'b0;
      search <= 1'b0;
    end else if (!s2 || cyc < C_START || cyc > C_DONE) begin
      // synchroniser still running, or an unused count: (re)start a calibration
      cyc    <= C_START;
      trim   <= 6'b100000;
      cal    <= 1'b1;
      done   <= 1'b0;
      search <= 1'b0;
    end else begin
      if (cyc != C_DONE) cyc <= cyc + 5'd1;
      // decide the bit on trial in the cycle now ending, then set the next one
      if (cyc >= C_FIRST && cyc <= C_LAST) begin
        for (int i = 0; i < 6; i++) begin
          if (i == 16 - cyc)      trim[i] <= ~comp;  // keep on COMP = 0
          else if (i == 15 - cyc) trim[i] <= 1'b1;   // next trial bit
        end
      end
      search <= (cyc + 5'd1 >= C_FIRST) && (cyc + 5'd1 <= C_LAST);
      cal    <= (cyc + 5'd1 < C_CALOFF) && (cyc != C_DONE);
      done   <= (cyc + 5'd1 >= C_DONE);
    end
  end

  // falling edge: start the strobe of a bit cycle; rising edge: end it
  always_ff @(negedge clk or negedge en) begin
    if (!en)         lk_n <= 1'b0;
    else if (search) lk_n <= ~lk_n;
  end
  always_ff @(posedge clk or negedge en) begin
    if (!en) lk_p <= 1'b0;
    else     lk_p <= lk_n;
  end
  assign lclk = lk_n ^ lk_p;

  assign sat = done && (trim == 6'b000000 || trim == 6'b111111);
endmodule
