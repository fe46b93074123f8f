// sar_trim: the offset trim of shoal-trim, a successive-approximation search over the 6-bit
// trim code at every enable and every change of the gain setting, that keeps a trial bit on
// COMP = 0 and clears it on COMP = 1, then tests the clamp at either end of the range.
// Cycles of CLK after EN rises (the n-th rising edge starts cycle n):
//   1-2    EN synchroniser; TRIM 100000, CAL 1
//   3-10   settling
//   11-16  one bit a cycle, MSB first: the trial bit set on the rising edge, LCLK high in the
//          second half, the bit kept or cleared on the next rising edge
//   17     clamp test, at TRIM 000000 or 111111 only: LCLK again, with HALFP = 1 at 111111
//          (the half-step cell to XP, which stands for code 64)
//   18     SAT = 1 if the null lies beyond the end (COMP = 1 at 000000, COMP = 0 at 111111);
//          CAL and HALFP low, no strobe
//   19     DONE high, held until EN falls or the gain setting changes
// GAIN passes two flip-flops, gs1 and G20. Once the EN synchroniser is through, a change of
// gs1 against G20 restarts the whole sequence at cycle 1 (before that, G20 just takes it), and
// G20 takes the new setting only while the DONE register is low: DONE then returns at the 21st
// rising edge after a GAIN edge that came after the first edge. The DONE pin is the DONE
// register gated by GAIN = G20, so it falls within a gate delay of a GAIN edge even with the
// clock stopped, and it never pulses high at the restart, since the register is low before G20
// moves. EN low resets every flip-flop to 0 asynchronously, and any unused state restarts the
// calibration.
module sar_trim (
  input  logic       clk,
  input  logic       en,
  input  logic       comp,
  input  logic       gain,
  output logic [5:0] trim,
  output logic       cal,
  output logic       halfp,
  output logic       lclk,
  output logic       done,
  output logic       sat,
  output logic       g20
);
  localparam logic [5:0] FIRST_BIT  = 6'd11;  // MSB on trial
  localparam logic [5:0] LAST_BIT   = 6'd16;  // LSB on trial
  localparam logic [5:0] CLAMP      = 6'd17;  // clamp test
  localparam logic [5:0] CAL_OFF    = 6'd18;
  localparam logic [5:0] DONE_CYCLE = 6'd19;

  logic       s1, s2;       // EN synchroniser
  logic       gs1;          // GAIN synchroniser, first flip-flop; the second is G20
  logic       new_gain;     // the synchronised GAIN differs from G20
  logic [4:0] count;        // Gray code of cycle - 2
  logic [4:0] steps;        // count in binary
  logic [5:0] cycle;        // number of the cycle now running
  logic       msb_cleared;  // TRIM[5] inverted
  logic [4:0] lower;        // TRIM[4:0]
  logic [5:0] code;         // TRIM
  logic [5:0] code_next;    // TRIM after this cycle's decision
  logic       cal_off;      // CAL inverted
  logic       done_q;       // the DONE register
  logic       search;       // LCLK strobes in this cycle's second half
  logic       keep;         // sign rule
  logic       lk_n, lk_p;   // LCLK = lk_n ^ lk_p

  function automatic logic [4:0] gray_to_binary(input logic [4:0] g);
    logic [4:0] b;
    b[4] = g[4];
    for (int i = 3; i >= 0; i--) b[i] = b[i+1] ^ g[i];
    return b;
  endfunction

  function automatic logic [4:0] binary_to_gray(input logic [4:0] b);
    return b ^ (b >> 1);
  endfunction

  assign new_gain = gs1 ^ g20;

  always_ff @(posedge clk or negedge en) begin
    if (!en) begin
      s1 <= 1'b0;
      s2 <= 1'b0;
    end else if (s2 && new_gain) begin
      // a new gain setting starts the sequence again at cycle 1, as EN does
      s1 <= 1'b0;
      s2 <= 1'b0;
    end else begin
      s1 <= 1'b1;
      s2 <= s1;
    end
  end

  // G20 moves only a cycle after the DONE register was cleared: no DONE pulse at a restart
  always_ff @(posedge clk or negedge en) begin
    if (!en) begin
      gs1 <= 1'b0;
      g20 <= 1'b0;
    end else begin
      gs1 <= gain;
      if (!done_q) g20 <= gs1;
    end
  end

  assign steps = gray_to_binary(count);
  assign cycle = {1'b0, steps} + 6'd2;
  assign keep  = ~comp;  // keep a trial bit on COMP = 0
  assign code  = {~msb_cleared, lower};

  // in cycle 11 + j the bit 5 - j on trial is kept or cleared, and bit 4 - j set on trial
  always_comb begin
    code_next = code;
    for (int i = 0; i < 6; i++) begin
      if (cycle == LAST_BIT - i)                   code_next[i] = keep;
      else if (i < 5 && cycle == LAST_BIT - 1 - i) code_next[i] = 1'b1;
    end
  end

  // TRIM[5] and CAL reset to 1, so they are stored inverted and every flip-flop resets to 0:
  // the whole-IP transient at ff flipped the kit's set flip-flop (dfstp) with its clock high.
  always_ff @(posedge clk or negedge en) begin
    if (!en) begin
      count       <= '0;
      msb_cleared <= 1'b0;
      lower       <= '0;
      cal_off     <= 1'b0;
      done_q      <= 1'b0;
      search      <= 1'b0;
      halfp       <= 1'b0;
      sat         <= 1'b0;
    end else if (!s2 || new_gain || cycle > DONE_CYCLE) begin
      // a synchroniser running, a new gain setting, or an unused count: (re)start
      count       <= '0;
      msb_cleared <= 1'b0;
      lower       <= '0;
      cal_off     <= 1'b0;
      done_q      <= 1'b0;
      search      <= 1'b0;
      halfp       <= 1'b0;
      sat         <= 1'b0;
    end else begin
      if (cycle != DONE_CYCLE) count <= binary_to_gray(steps + 5'd1);
      msb_cleared <= ~code_next[5];
      lower       <= code_next[4:0];
      // strobe in a bit cycle, and in the clamp test at either end
      search  <= (cycle + 6'd1 >= FIRST_BIT && cycle + 6'd1 <= LAST_BIT)
                 || (cycle + 6'd1 == CLAMP && (code_next == 6'b000000 || code_next == 6'b111111));
      halfp   <= (cycle + 6'd1 == CLAMP) && (code_next == 6'b111111);
      if (cycle == CLAMP)
        sat   <= (code == 6'b000000 && comp) || (code == 6'b111111 && !comp);
      cal_off <= (cycle + 6'd1 >= CAL_OFF);
      done_q  <= (cycle + 6'd1 >= DONE_CYCLE);
    end
  end

  assign trim = code;
  assign cal  = ~cal_off;
  // unclocked: GAIN against G20 (flow/sar_trim.sdc)
  assign done = done_q & ~(gain ^ g20);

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
endmodule
