// sar_trim: the start-up offset trim of shoal-trim, a successive-approximation search over the
// 6-bit trim code at every enable that keeps a trial bit on COMP = 0 and clears it on COMP = 1.
// After a two-flip-flop EN synchroniser, a Gray-code count of the clock cycles runs 8 cycles of
// settling, six bit cycles (MSB first, LCLK high in the second half of each), one cycle with CAL
// low, then holds DONE high until EN falls. EN low resets every flip-flop to 0 asynchronously,
// and any unused state restarts the calibration.
module sar_trim (
  input  logic       clk,
  input  logic       en,
  input  logic       comp,
  output logic [5:0] trim,
  output logic       cal,
  output logic       lclk,
  output logic       done
);
  localparam logic [5:0] FIRST_BIT  = 6'd11;  // MSB on trial
  localparam logic [5:0] LAST_BIT   = 6'd16;  // LSB on trial
  localparam logic [5:0] CAL_OFF    = 6'd17;
  localparam logic [5:0] DONE_CYCLE = 6'd18;

  logic       s1, s2;       // EN synchroniser
  logic [4:0] count;        // Gray code of cycle - 2
  logic [4:0] steps;        // count in binary
  logic [5:0] cycle;        // number of the cycle now running
  logic       msb_cleared;  // TRIM[5] inverted
  logic [4:0] lower;        // TRIM[4:0]
  logic       cal_off;      // CAL inverted
  logic       search;       // a bit is on trial
  logic       keep;         // sign rule
  logic       lk_n, lk_p;   // LCLK = lk_n ^ lk_p
  logic       sat;          // search ended at 0 or 63 (internal)

  function automatic logic [4:0] gray_to_binary(input logic [4:0] g);
    logic [4:0] b;
    b[4] = g[4];
    for (int i = 3; i >= 0; i--) b[i] = b[i+1] ^ g[i];
    return b;
  endfunction

  function automatic logic [4:0] binary_to_gray(input logic [4:0] b);
    return b ^ (b >> 1);
  endfunction

  always_ff @(posedge clk or negedge en) begin
    if (!en) begin
      s1 <= 1'b0;
      s2 <= 1'b0;
    end else begin
      s1 <= 1'b1;
      s2 <= s1;
    end
  end

  assign steps = gray_to_binary(count);
  assign cycle = {1'b0, steps} + 6'd2;
  assign keep  = ~comp;  // keep a trial bit on COMP = 0

  // TRIM[5] and CAL reset to 1, so they are stored inverted and every flip-flop resets to 0:
  // the whole-IP transient at ff flipped the kit's set flip-flop (dfstp) with its clock high.
  always_ff @(posedge clk or negedge en) begin
    if (!en) begin
      count       <= '0;
      msb_cleared <= 1'b0;
      lower       <= '0;
      cal_off     <= 1'b0;
      done        <= 1'b0;
      search      <= 1'b0;
    end else if (!s2 || cycle > DONE_CYCLE) begin
      // synchroniser still running, or an unused count: (re)start a calibration
      count       <= '0;
      msb_cleared <= 1'b0;
      lower       <= '0;
      cal_off     <= 1'b0;
      done        <= 1'b0;
      search      <= 1'b0;
    end else begin
      if (cycle != DONE_CYCLE) count <= binary_to_gray(steps + 5'd1);
      // decide the bit on trial in the cycle now ending, then set the next one
      if (cycle >= FIRST_BIT && cycle <= LAST_BIT) begin
        if (cycle == FIRST_BIT) msb_cleared <= ~keep;
        for (int i = 0; i < 5; i++) begin
          if (i == LAST_BIT - cycle)          lower[i] <= keep;
          else if (i == LAST_BIT - 1 - cycle) lower[i] <= 1'b1;  // next trial bit
        end
      end
      search  <= (cycle + 6'd1 >= FIRST_BIT) && (cycle + 6'd1 <= LAST_BIT);
      cal_off <= (cycle + 6'd1 >= CAL_OFF);
      done    <= (cycle + 6'd1 >= DONE_CYCLE);
    end
  end

  assign trim = {~msb_cleared, lower};
  assign cal  = ~cal_off;

  // falling edge: start the strobe of a bit cycle; rising edge: end it. Each clock edge changes
  // one input of the XOR, so LCLK has no glitch.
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
