Design review
=============

Each finding of the review of the plan (R1 to R11), of its second review (case 1) and of the review
of the first cut (F1 to F9), the test or run that covers it, and its state. Figures are from
``make test`` (``signoff run`` on every configuration in signoff/) of 2026-12-24 on a clean clone of d2fc87c,
with fdccii_follower and z_mirror simulated as their extracted layouts, unless another run is
named. The severity is high where a binding row of the specification fails without the fix,
medium where an own row or budget does.

.. list-table::
   :header-rows: 1
   :widths: 18 6 22 22 32

   * - finding
     - severity
     - what it asks
     - test or run
     - state
   * - R1 benches cannot set normal mode
     - high
     - AC, DC and noise benches on shoal_analog with CAL = 0, LCLK = 0 and a fixed code
     - bench/gain, bandwidth, cmrr, cmfb_loop, noise
     - handled: those decks drive CAL = 0, LCLK = 0 and code 100000 (cmrr also 000000 and 111111); make test ran them at every corner
   * - R2 search direction
     - high
     - sign of a set bit; keep on COMP = 0; offsets of both signs
     - trim_dac (dac_sign), logic bench (logic_bench), fault sign_rule, calibration over 10 samples
     - handled: dac_sign met at every corner; logic_bench 0 failures; the fault sign_rule is caught; calibration ends within -0.24 to +0.38 mV over 30 runs
   * - R3 residual a whole step
     - high
     - half-step cell on while CAL = 1
     - trim_dac (dac_half), calibration (offset_after_cal)
     - handled: half_shift_lsb 0.503 to 0.504 step at every corner and temperature; offset after calibration within -0.24 to +0.38 mV
   * - R4 no reset but EN
     - high
     - logic from random states; VDD ramp with EN low
     - logic bench; powerdown (powerdown_done, powerdown_idd)
     - handled: logic_bench 0 failures from random states; DONE at most 0.8 mV from VDD = 1.0 V on, every corner
   * - R5 IBIAS in power-down
     - high
     - IBIAS shunted; pin voltage and VDD current with EN low
     - powerdown (powerdown_ibias, powerdown_idd, powerdown_idd_after)
     - handled: IBIAS pin at most 10.9 mV, VDD current at most 0.85 uA (ff), every corner
   * - R6 DONE on the edge where CAL falls
     - high
     - DONE one cycle after CAL falls
     - calibration (cal_to_done_ns, cal_count)
     - handled: 17.3 cycles from EN to DONE on all 30 runs; CAL falls 500 ns before DONE
   * - R7 TGs in weak inversion at ss
     - high
     - lvt TGs, on-resistance at most 5 kOhm at CM 0.8 to 1.0 V
     - follower (follower_tg); fdccii_follower's own configuration (ron_tg, extracted)
     - handled: 1.18 kOhm worst (ss, -40 C), every corner and temperature
   * - R8 class-A branches short of current
     - high
     - least branch current at full signal, DAC all on one side
     - follower (follower_branch)
     - handled: 22.2 uA least (ff, -40 C), every corner and temperature
   * - R9 gain budget overdrawn
     - high
     - rx, copy error, Rout and ratio within their budgets
     - follower_rx, z_copy, z_rout, res_ratio; gain, gain_mismatch
     - handled at nominal: rx 13.5 Ohm worst (ff, 85 C), copy error -0.11 to +0.02 %, Rout 3.81 MOhm least, Rz/Rx 0.16 % at 3 sigma; gain 19.91 to 19.96 dB, over 20 samples 19.83 to 20.10 dB. Open over mismatch: the copy error's 3 sigma is 1.4 to 2.0 % (z_copy_3sigma, listed)
   * - R10 CMFB phase margin
     - high
     - unity gain 1.5 to 5 MHz, margin at least 55 deg (target 65)
     - cmfb_loop (cmfb_pm, cmfb_dc_gain, cmfb_zcm)
     - handled: 82.1 deg worst (ff, 85 C); loop gain 41.9 dB least; Z common mode within 7.9 mV of VDD/2
   * - R11 resistive CM sense on Z
     - high
     - the CMFB senses Z on gates only
     - cmfb_amp schematic; bandwidth; z_mirror (z_rout) with the cmfb_amp in place
     - handled: cmfb_amp has no resistor on ZP or ZN; bandwidth 4.36 MHz worst on the extracted core; Rout 2.81 MOhm least (z_mirror bench on the IP's own blocks)
   * - Second review, case 1: follower CM loop
     - high
     - CM and DM margin at least 55 deg with 0 to 1 pF of wiring on XP and XN
     - follower_loop (follower_loop_cm, follower_loop_dm), broken between the follower's X-sense ports, on the real blocks and the extracted core
     - handled: CM 60.4 deg worst (ff, 85 C), DM 80.7 deg worst (ss, -40 C)
   * - F1 the sequencer stepped wrong in 2 of 30 runs
     - high
     - a count that does not depend on the time step or the solver
     - rtl/sar_trim.sv (Gray count, no set flip-flop); the whole-IP calibration with the logic under d_cosim; breakpoints at the clock edges where the cells are transistors (logic_tran, power); cal_count; logic_tran; reruns at ff
     - handled: 17.3 cycles on every calibration run (cal_count within a quarter cycle) and logic_tran right at every corner; ff samples 1 to 9 rerun with half the largest step and with Sparse in place of KLU gave the same count and codes, offsets within 0.00001 mV (doc/design-notes.md, F1 reruns)
   * - F2 the calibration bench measures in the wrong window when DONE is late
     - high
     - windows after DONE; no figure when DONE is late or a measure fails
     - bench/calibration.sp
     - handled: the offset window is DONE + 0.5 to 2.5 us; the deck exits without a window figure, saying why, when DONE comes after 9.5 us or never, CAL never falls, LCLK never rises or the run's gain is under 5
   * - F3 gain spread over mismatch
     - medium
     - gain over 20 samples at every corner; sigma under 1 %
     - gain (gain_mismatch, gain_sigma)
     - handled: 19.84 to 20.05 dB over 20 samples at every corner; sigma 0.54 to 0.71 % (stretch row met). The spread came from the follower's pair tails, now W=2 L=8 units
   * - F4 block rows at tt only
     - medium
     - every own row at every corner, temperatures and mismatch where they matter
     - signoff/shoal-trim.toml
     - handled: every own row runs at tt, ss and ff; latch_offset is met (0.667 to 0.689 mV sigma against 0.8, after the latch's tail and reset switches were resized); z_copy_3sigma misses (1.69 % at ss) and carries three records as out of reach
   * - F5 start-up at tt only; loop read through sources inside the leaf
     - high
     - startup bench at every corner and temperature; loop broken between ports on the real blocks
     - startup (startup); follower_loop
     - handled: settle 2.82 us worst (ss, 27 C) against 4 us; the follower has no 0 V source inside
   * - F6 ideal input and clock sources
     - medium
     - 1 kOhm a side at the inputs; CLK and EN through kit buffers; blocks loaded by the next stage
     - every bench
     - handled: the decks feed INP/INN through 1 kOhm, CLK and EN through kit buffers, the latch's strobe through the logic's xor2_1, and every block bench (bias_gen, trim_dac, the follower and its loop, z_mirror, cmfb_amp) runs on the IP's own blocks
   * - F7 bandwidth margin gone with extraction
     - high
     - give the follower bandwidth back, then judge on the extracted core
     - bandwidth on the extracted core
     - handled: Miller capacitors 12x12 um; 4.36 MHz worst on the extracted core (9 % margin; Magic's extraction with finger sets merged and their junction areas summed)
   * - F8 X stage and its Z copy in different leaves
     - medium
     - X stages in z_mirror, drawn as cross-quads
     - z_mirror layout; signoff/z_mirror.toml
     - handled: DRC zero, LVS matched, copy error of the cell alone 0.05 % worst on its extracted netlist
   * - F9 review table states for R10 and R11
     - medium
     - their own runs' results
     - this table
     - handled: rows R10 and R11 above

Second review of the plan
-------------------------

Cases found by reading the plan and the specification, each shortly, in the project's words,
with what the shortest run showed.

- Case 1, the follower's common-mode loop. Vx follows Vy in common mode through the GX nodes
  and the X stages. Differentially each X node is loaded by Rx/2; in common mode Rx carries no
  current, so the X node sees only the cascoded stage's output resistance and its pole can sit
  on the GX pole. Neither the gain, bandwidth, CMRR and offset rows nor the CMFB loop bench see
  it, and the user's wiring to Rx adds capacitance at XP/XN. It held for the plan: the first cut
  of the follower, compensated for its differential loop, had -6 to -14 deg of common-mode phase
  margin (bench follower_loop, tt). The follower's X-sense gates are now ports of their own (XSP/XSN,
  joined to XP/XN in fdccii_core), and the bench
  follower_loop reads both loops over 0, 0.5 and 1 pF of wiring on each of XP and XN, at every
  corner and -40, 27 and 85 C, breaking the loops between those ports; the locked rows
  follower_loop_cm and follower_loop_dm ask for 55 deg.
