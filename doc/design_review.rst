Design review
=============

Each finding of the review of the plan (R1 to R11), of its second review (case 1), of the review
of the first cut (F1 to F9) and of the review of the modes plan (M1 to M6), and each later change
to the IP's ports (the loop probe, SAT, X sense), the planted fault that moves a figure of the
model, the extracted core's start-up and the second harmonic over mismatch, with the test or run that covers it and its state. Figures are from ``make test`` (``signoff run`` on every configuration in signoff/) of
2026-12-24 on a clean clone of d2fc87c, with fdccii_follower and z_mirror simulated as their
extracted layouts, unless another run is named. ``make test`` of 2026-12-25 in ``bash .ci/run``
on a clean clone of 09fe8cc then ran every row on the pins of 74cffd8 (XSP/XSN, VCTL/VCTLZ), the
X clamps, the model's trim rows and the distortion rows: SIGNOFF OPEN, with z_copy_3sigma and
distortion_hd2 the only rows missed (README, Results).
The severity is high where a binding row of the specification fails without the fix, medium where
an own row or budget does.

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
     - logic from random states; VDD ramp from 0 in 10 us with EN low
     - logic bench; powerdown (powerdown_done, powerdown_idd)
     - handled: logic_bench 0 failures from random states; DONE at most 0.8 mV from VDD = 1.0 V on with VDD ramped in 10 us, every corner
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
     - handled: 79.6 deg worst (ff, 85 C), by double injection; loop gain 41.1 dB least; Z common mode within 8.2 mV of VDD/2 (make test of 3c4f8a7 (bash .ci/run on a clean clone, 2026-12-25, core extracted))
   * - R10a CMFB margin from the voltage ratio, high where VCTLZ's gates load the break
     - low
     - double injection at VCTL/VCTLZ
     - cmfb_loop (cmfb_pm, cmfb_pm_x20)
     - handled: 65.4 deg at x20 (ff, 85 C; make test of 3c4f8a7) where the ratio read 75.0 (make test of d6a7ce1)
   * - R11 resistive CM sense on Z
     - high
     - the CMFB senses Z on gates only
     - cmfb_amp schematic; bandwidth; z_mirror (z_rout) with the cmfb_amp in place
     - handled: cmfb_amp has no resistor on ZP or ZN; bandwidth 4.57 MHz worst on the extracted core (make test of 09fe8cc); Rout 2.81 MOhm least (z_mirror bench on the IP's own blocks)
   * - Second review, case 1: follower CM loop
     - high
     - CM and DM margin at least 55 deg with 0 to 1 pF of wiring on XP and XN
     - follower_loop (follower_loop_cm, follower_loop_dm), broken between the follower's X-sense ports, on the real blocks and the extracted core
     - handled: CM 60.4 deg worst (ff, 85 C), DM 80.7 deg worst (ss, -40 C)
   * - F1 the sequencer stepped wrong in 2 of 30 runs
     - high
     - a count that does not depend on the time step or the solver
     - rtl/sar_trim.sv (Gray count, no set flip-flop); the whole-IP calibration with the logic under d_cosim; breakpoints at the clock edges where the cells are transistors (logic_tran, power); cal_count; logic_tran; reruns at ff
     - handled: 17.3 cycles on every calibration run (cal_count within a quarter cycle) and logic_tran right at every corner; ff samples 1 to 9 rerun with half the largest step and with Sparse in place of KLU gave the same count and codes, offsets within 0.00001 mV (doc/records/calibration_count.md, F1 reruns)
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
     - handled: Miller capacitors 12x12 um; 4.57 MHz worst on the extracted core (make test of 09fe8cc, 14 % margin; Magic's extraction of every finger, each finger set merged with its fingers' junction areas summed; 4.36 MHz before the areas were summed finger by finger)
   * - F8 X stage and its Z copy in different leaves
     - medium
     - X stages in z_mirror, drawn as cross-quads; since the x20 copies, each X stage and both its copies in one common-centroid row
     - z_mirror layout; signoff/z_mirror.toml
     - handled: DRC zero, LVS matched, copy error of the cell alone 0.05 % worst on its extracted netlist (0.056 % at ss with the x20 parts, ``signoff run signoff/z_mirror.toml`` in make test of d6a7ce1)
   * - F9 review table states for R10 and R11
     - medium
     - their own runs' results
     - this table
     - handled: rows R10 and R11 above
   * - M1 Rx sensed inside the core
     - high
     - XSP/XSN as the IP's sense pins, joined to XP/XN at Rx's terminals (Kelvin)
     - gain with 50 Ohm in each force line (gain_force50, within +-0.02 dB of the gain without, in the same run)
     - handled: fdccii_core, shoal_analog and shoal_trim carry XSP/XSN (74cffd8), and every bench but follower_loop (which breaks the follower's loop there) joins them to XP/XN at gain_res's terminals. With 50 Ohm in each force line the gain moves by +0.0001 to +0.0003 dB at tt, ss and ff (see X sense below)
   * - M2 tracking step 0.78 of a step, not 1.5
     - medium
     - a three-unit (0.87 uA) step into XP; TRIM moves one or two codes the right way within 2N + 1 slots, N at most 4; a planted fault that clears the votes every slot
     - the tracking bench and that fault
     - not built: background recalibration is not built (sar_trim has no TRACK inputs and no slots), so neither the tracking bench nor the fault exists
   * - M3 SAT said nothing that TRIM does not
     - medium
     - a clamp test in one more cycle (19 cycles): at 000000 strobe again, at 111111 steer the half-step cell to XP (HALFP)
     - the logic bench (tests/cases/logic_sat.txt: 3 uV inside and beyond either end, x10 and x20; SAT 0 at interior codes); bench trim_dac (dac_halfp, dac_halfp_off); the model (model_sat_inside, model_sat_beyond); bench sat, the whole IP at tt with a differential current half a step inside and beyond either end (sat_inside, sat_beyond)
     - handled: sar_trim's cycle 17 is the clamp test and cycle 18 sets SAT (7e1a92e); trim_dac's HALFP steers the half-step cell to XP (e8a10ad); SAT is a pin of shoal_trim. sat_inside 0 and sat_beyond 1 at tt for both signs, dac_halfp 1.002 to 1.003 steps, model_sat_inside and model_sat_beyond 2 of 2, logic bench 0 failures (make test of 94ecff7 (bash .ci/run on a clean clone, 2026-12-25, core extracted))
   * - M4 a GAIN change with the clock stopped left DONE high
     - medium
     - the DONE pin as the DONE register gated by GAIN = G20, with no high pulse at the restart; the path declared unclocked
     - GAIN toggled with CLK stopped in the logic bench (tests/cases/logic_gain.txt, logic_gain_pulses.txt) and on transistors (logic_tran: logic_gain_stopped); bench gain_switch (gain_switch_done_low)
     - handled: G20 takes the synchronised GAIN only on an edge that finds the DONE register low, and the DONE pin is done_q AND NOT (GAIN XOR G20); flow/sar_trim.sdc has set_false_path -from gain -to done. DONE 1.4 to 1.8 uV 50 ns after GAIN rises with the clock stopped (logic_tran, tt, ss, ff), DONE at most 0.1 uV from 20 ns after each GAIN edge to its return (gain_switch), logic bench 0 failures (make test of 94ecff7 (bash .ci/run on a clean clone, 2026-12-25, core extracted))
   * - M5 the new whole-IP runs overran CI
     - medium
     - tracking for 2N + 1 slots only; no-step and drift records on the model; distortion on shoal_analog at a code found in the same deck; whole-IP distortion a make target; CI within 30 minutes and 180 CPU-minutes
     - the CI run's printed wall and CPU time
     - partly built: bench distortion runs on shoal_analog at the code that its own search finds (30 runs in CI), and the whole-IP distortion is ``make distortion-ip``, outside CI; tracking is not built. ``bash .ci/run`` on a clean clone of 09fe8cc printed 14 min 35 s of wall time and 99.5 CPU-minutes; with the x20 rows, gain_switch and sat, on d6a7ce1, 25 min 43 s and 167.8 CPU-minutes (doc/records/ci_cpu_time.md)
   * - M6 the x20 bandwidth taken to equal x10's
     - medium
     - GX's load cut or its drive raised; the CMFB's range covering x20
     - bandwidth_x20, gain_x20, cmfb_zcm_x20 (and cmfb_dc_gain_x20, cmfb_pm_x20) and power_x20
     - handled: X stages and copies at W 34 L 0.9 (from W 40 L 1), the second copy and the second remover share each under a cascode of its own, an lvt/std TG to the second copy's gate, the x20 remover share as the x10 one with its own control sink at VCTL (see Review of the z_mirror change for x20; design notes, "z_mirror: GX's load in x20" and the notes beside it). bandwidth_x20 4.126 MHz worst (ff, 85 C, CM 0.8 V), gain_x20 25.90 to 25.95 dB, cmfb_zcm_x20 8.2 mV worst, cmfb_dc_gain_x20 41.1 dB worst, power_x20 0.705 mW at tt (make test of 94ecff7 (bash .ci/run on a clean clone, 2026-12-25, core extracted)); x10's bandwidth 4.566 MHz worst
   * - Loop probe inside shoal_analog
     - medium
     - no source inside the IP: a 0 V source between the cmfb_amp's VCTL and the core's VCTLZ stood inside shoal_analog for the cmfb_loop bench
     - cmfb_loop, which breaks the loop at VCTL/VCTLZ with the DC point kept; every other bench that places shoal_analog or shoal_trim joins them
     - fixed: VCTL and VCTLZ are pins of shoal_analog and the source is gone (74cffd8); shoal_trim joins them. The cmfb_amp bench writes the blocks out and keeps a source of its own between them, which is the bench's, not the IP's
   * - sar_trim's sat drives nothing
     - medium
     - a SAT pin that says whether the null lies beyond the range
     - the clamp test's runs of M3
     - fixed: SAT is a pin of sar_trim and shoal_trim, set by the clamp test (see M3)
   * - X sense
     - high
     - XSP/XSN pins, joined to XP/XN at Rx's own terminals, so that the wiring to Rx sits inside the follower's loop
     - bench gain with 50 Ohm in each force line and the sense at Rx (gain_force50, within +-0.02 dB of the gain without, in the same run, at each corner, -40, 27 and 85 C, CM 0.8 and 1.0 V, 100 Hz to 100 kHz); follower_loop with the same resistance and 0 to 1 pF of wiring at Rx or at the pins (follower_loop_cm_force50, follower_loop_dm_force50, 55 deg)
     - handled: the follower's X pair and CMFF gates are XSP/XSN (74cffd8), brought out through fdccii_core, shoal_analog and shoal_trim. gain_force50 is +0.00012 to +0.00027 dB (worst ss, 85 C, CM 1.0 V), and -0.41 to -0.43 dB at tt with a copy of the deck that joins the sense at the IP's pins. The follower's margins with 50 Ohm are at least 60.37 deg in common mode (ff, 85 C) and 79.93 deg differentially (ss, -40 C). ``signoff sim signoff/shoal-trim.toml gain --corner C --samples 0`` and the same for follower_loop, C = tt, ss and ff, on 078a27b, core extracted, no mismatch; gain, follower_loop_cm and follower_loop_dm print the same figures as before the change
   * - No circuit fault moved a figure of the model
     - medium
     - a circuit fault, a slip that a designer could make, that fails a row on a figure of the model; dac_reference moves the model's IUNIT_UA but is caught by the block row dac_range
     - fault dac_msb_length (tests/faults/dac_msb_length.patch, the MSB group's 32 units at the reference's L 18.4 in place of 20) against row model_trim_step of bench model_check; rows model_trim_range and model_trim_step; tests/model_check.test, cases model-2 and model-3
     - handled: clean, the model's range 15.52 mV least (ff, -40 C) and step 0.636 mV largest (ss, 85 C) at tt, ss and ff and -40, 27 and 85 C (``signoff sim signoff/shoal-trim.toml model_check --corner C``); with the fault the step is 1.84 to 2.34 mV at all 9 points (``signoff run signoff/shoal-trim.toml --only =spec --items=model_trim_step -j 1`` on a patched copy, the fault check's own run; doc/records/model_check.md)
   * - Second harmonic over mismatch
     - high
     - a load current mismatch at GX is cancelled by the weak-inversion pairs off their centre: about 0.5 % of second harmonic on real samples, against the architecture's linear input range (-60 dB); the trim nulls the offset and leaves it
     - bench distortion (shoal_analog, 20 mV peak differential at 10 kHz, CAL = 0 at the nulling code found in the deck, 10 samples at each corner; rows distortion_hd2 and distortion_hd3); scripts/hd2_sensitivity.py for the mechanism; make distortion-ip for the whole IP after its own calibration
     - open, pending: HD2 -48.2, -45.4 and -49.9 dB worst at tt, ss and ff (make test of 09fe8cc, core extracted), HD3 met (-75.7 dB worst). Three attempts (degenerated pairs, larger loads, standard-threshold loads) each break follower_rx, the bandwidth, the common-mode margin or the CMFF's headroom (doc/records/distortion-1.md to -3.md); listed in signoff/pending with its figures
   * - Start-up: XP and XN below VSS when EN rises
     - medium
     - no junction forward-biased while the IP starts: XP, XN, ZP and ZN within -0.1 V and VDD + 0.1 V from EN rising until settled, every corner
     - startup (startup_xp_min, startup_xp_max, startup_xn_min, startup_xn_max, startup_zp_min, startup_zp_max, startup_zn_min, startup_zn_max)
     - handled: a clamp a side in z_mirror (design notes, z_mirror: XP and XN below VSS when EN rises); X at -0.007 V least, -0.102 V before (tt, -40 C), Z at +0.002 V least, every node at least 0.21 V under VDD, every corner and temperature (``signoff sim signoff/shoal-trim.toml startup --corner C --samples 0``)

Review of the z_mirror change for x20
-------------------------------------

The plan puts the second Z copy under the first copy's cascode. The design gives the second copy
and the second remover share each a cascode of its own (MZPC2/MZNC2, MRPC2/MRNC2, the first
ones' sizes), because the shared cascode at twice the current left the copies about 40 mV less
source-drain voltage than the X stage: gain_x20 25.08 dB at ss, -40 C on the schematic, and Z's
common mode 22 to 49 mV off VDD/2 with one remover device (doc/design-notes.md, z_mirror: the x20
copy under a shared cascode). The X stages and copies went to W 34 L 0.9 to cut GX's load. One
fresh reader, with the specification and the plan only, reviewed the change by reading; the
findings and their tests:

.. list-table::
   :header-rows: 1
   :widths: 18 6 22 22 32

   * - finding
     - severity
     - what it asks
     - test or run
     - state
   * - Z1 the gate switch to the second copy may sit in weak inversion at ss, -40 C (GX near 1 V), a pole of 3 to 10 MHz on half the Z current
     - medium
     - a switch with a few kOhm at GX's level at every corner
     - bandwidth_x20 at every corner, -40, 27 and 85 C, CM 0.8 and 1.0 V, core extracted
     - met: bandwidth_x20 4.126 MHz worst (ff, 85 C, CM 0.8 V) with the lvt NMOS W 4 and std PMOS W 4 L 0.25 switch; an lvt PMOS, as the reader proposed, leaked into GX in x10 (follower_rx 31 Ohm at ff, 85 C) and a std pair gave 4.18 MHz at ss, -40 C on the schematic (make test of 94ecff7 (bash .ci/run on a clean clone, 2026-12-25, core extracted); design notes, z_mirror: the x20 copy's switch at ss cold and at ff hot)
   * - Z2 two more drains on each Z output in both settings (the second cascodes)
     - medium
     - the least cascode width that headroom allows; Cz re-budgeted
     - bandwidth and bandwidth_x20 on the extracted core
     - met: bandwidth 4.566 MHz and bandwidth_x20 4.126 MHz worst on the extracted core (make test of 94ecff7 (bash .ci/run on a clean clone, 2026-12-25, core extracted)); the x20 margin is 3 %
   * - Z3 the idle cascodes' sources must float in x10; a pull-up or pull-down would drive tens of uA into Z
     - high if built so
     - leave SZP2/NZP2 floating (or switch the cascode gates)
     - cmfb_zcm, gain and z_copy at x10, every corner
     - handled by the design: SZP2 and NZP2 carry only the idle copy's drain and the idle remover shares' drains, with no pull device. cmfb_zcm 8.2 mV worst, gain 19.91 dB least, z_copy -0.18 % worst at x10 (make test of 94ecff7 (bash .ci/run on a clean clone, 2026-12-25, core extracted))
   * - Z4 the CMFB's loop gain falls 6 dB in x20 (Z's common-mode resistance halves)
     - low
     - the loop gain and Z's common mode shown in x20
     - cmfb_dc_gain_x20 (new, at least 40 dB), cmfb_zcm_x20, cmfb_pm_x20
     - met: cmfb_dc_gain_x20 41.1 dB worst (ss, -40 C) with a second control sink at VCTL switched in with G20; cmfb_zcm_x20 8.2 mV (make test of 94ecff7 (bash .ci/run on a clean clone, 2026-12-25, core extracted)); cmfb_pm_x20 65.4 deg by double injection (make test of 3c4f8a7 (bash .ci/run on a clean clone, 2026-12-25, core extracted))
   * - Z5 with GAIN high and EN low, the hold device is off unless EN resets G20
     - low
     - G20 reset by EN; the powerdown current with GAIN high
     - the logic bench's reset case (every flip-flop, G20 included, resets to 0 with EN low); powerdown_idd_x20 (new)
     - met: powerdown_idd_x20 0.992 uA at ff against 1 uA, a thin margin (0.969 uA at x10), from the x20 switches' leakage at 85 C (make test of 94ecff7 (bash .ci/run on a clean clone, 2026-12-25, core extracted))
   * - Z6 the plan's text no longer matches the design (same cascode, W 40 L 1, 0.4 pF, the remover share's size)
     - low
     - the design's documents say what is built
     - this section; doc/design-notes.md; the README and the datasheet
     - handled in the project's documents; the plan itself is the shared architecture, not edited here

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
  since 74cffd8 the IP's sense pins, joined to XP/XN at Rx's terminals), and the bench
  follower_loop reads both loops over 0, 0.5 and 1 pF of wiring on each of XP and XN, at every
  corner and -40, 27 and 85 C, breaking the loops between those ports; the locked rows
  follower_loop_cm and follower_loop_dm ask for 55 deg.
