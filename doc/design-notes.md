# Design notes

Each design failure met while building shoal-trim: what failed, its cause, and the fix. Figures
name the run that made them (command, corner, seed or samples); all are on the schematic.

## gain_res: one Rx unit matched Rz/Rx to 0.62 % at 3 sigma

- Seen: `signoff sim signoff/shoal-trim.toml gain_res --corner tt --samples 20` gave Rz/Rx
  within 0.62 % at 3 sigma about the mean, against the 0.3 % of the architecture (Budgets, gain),
  with Rx one res_high_po unit (w 5.73 um, L 34 um) and Rz ten such units in series.
- Cause: the single Rx unit carries the ratio's spread (0.17 % sigma per unit in the kit's
  mismatch model; Rz's ten units average theirs down to about 0.05 %).
- Fix: Rx as nine units, three strings of three in parallel (still 2.0 kOhm); the same run gives
  0.16 % at 3 sigma.

The notes below come from block benches run with `signoff sim` on the bench named, at the
corner named, on the schematic; "tt", "ss", "ff" are the corners of the locked limits.

## fdccii_follower: differential loop gain of about 13

- Seen: bench follower, tt: Vx/Vy 0.927 with uncascoded pair drains.
- Cause: two pair drains and a load on each GX node gave about 300 kOhm there.
- Fix: lvt cascodes on the pairs, biased from a diode on each tail so that they follow the input
  common mode, and cascoded loads: Vx/Vy 0.9987 at tt.

## fdccii_follower: load cascodes at VBPC in triode on the weak branch

- Seen: bench follower, tt and ss: rx 19 to 45 Ohm.
- Cause: VBPC follows a standard pfet threshold (about 1 V) while GX follows the lvt X stage.
- Fix: a local lvt bias PC for the load cascodes, from the CMFF pairs' Y-side current.

## fdccii_follower: the common-mode loop unstable (second review, case 1)

- Seen: bench follower_loop, tt: common-mode phase margin -6 to -14 deg once the differential
  loop was fast; later 44 deg at ff.
- Cause: in common mode Rx carries no current, so the X node sees only the cascoded stage's
  output resistance, and its pole falls on top of the GX pole, as the second review predicted.
- Fix: degenerate the CMFF pairs (about 170 kOhm between their sources), a larger Miller
  capacitor with a nulling resistor, and the Miller capacitors cross-coupled (GXP to XN, GXN to
  XP), which are ordinary Miller capacitors in common mode but speed the differential loop. Now
  62.5 deg worst (ff, 85 C, 0 to 1 pF of wiring a side) with a real break at the X-pair gates.

## fdccii_follower: X common-mode offset and gain error from unequal tails

- Seen: bench follower, tt and ss: X 47 to 106 mV above Y, 1 - Vx/Vy 1.2 to 2 %.
- Cause: the kit's width bins: W=4 tails and W=2 CMFF tails gave different current per um
  (9.73 uA against 2 x 4.51 uA at tt); the degenerated CMFF turned the shortfall into offset.
- Fix: every tail from the same W=2 L=2 unit; offset -12 to -22 mV, Vx/Vy 0.997 to 0.999.

## fdccii_follower and z_mirror: X stage at the edge of saturation

- Seen: bench z_mirror, ss: Z output resistance 1.95 MOhm (limit 2); bench follower, ff: rx
  17 Ohm on the 23 uA branch.
- Cause: the standard cascode left the main PMOS 0.27 to 0.36 V against a saturation voltage of
  0.23 to 0.33 V; the load cascode had about 0.2 V.
- Fix: X stage and Z copy lvt W=40 L=1 with W=40 cascodes; load cascodes W=80 L=2. Rout 3.8 to
  4.6 MOhm, rx 11.3 Ohm at ff. An X stage at L=0.5 was tried and dropped: at ff hot its Vsg fell
  to 0.36 V and rx rose to 141 Ohm.

## bias_gen: IREFD 19 % low, and the bias collapsing at ss

- Seen: bench bias_gen, tt: IREFD 2.02 uA (2.5 wanted); ss: IREFD 1.53 uA, VBNC -97 mV.
- Cause: the kit's width bins break a W-ratio mirror away from W=4; and IREFD and the VBNC feed
  were copies of the VBPC diode, which has no headroom at ss.
- Fix: W=2 L=4.15 for the IREFD copy (2.51 uA at every corner); a separate low-overdrive PMOS
  diode (W=4 L=4) for IREFD and the VBNC feed.

## bias_gen: VBPC as defined cannot be built at ss

- Seen: bench bias_gen, ss: VBPC 0.089 V where its definition (a pfet_01v8 W=2 L=2 diode at
  10 uA) gives 0.021 V: Vsg 1.60 V of a 1.62 V supply, so no current source can feed it.
- Cause: the definition, not the circuit. The core does not rest on VBPC's exact value (the
  follower makes its own lvt cascode bias).
- Left as it is; the row that would bind it does not exist, and the core meets its figures at ss.

## cmfb_amp: inputs in triode and a skewed VCTL current

- Seen: bench cmfb_amp, ss: node A at 0.40 V and the pairs in triode; differential error of the
  VCTL current 8 to 10 % at +-0.3 V; VCTL current at balance +15 % (tt) and +30 % (ff).
- Cause: standard-Vt PMOS loads need 1.23 V at ss; the VBN-mirrored tails went into triode with
  ZN at 0.66 V; channel-length modulation in the x4 copy.
- Fix: lvt loads, wider lvt inputs (W=10 L=0.5), tails from a local moderate-inversion diode, a
  cascode on the x4 copy: 4.77 to 5.01 uA at balance, 0.5 to 0.8 % error.

## trim_dac: unit 27 % low; no model above L 20; leakage with the reference off

- Seen: bench trim_dac, tt: unit 0.212 uA (0.29 wanted); a reference at L 21.1: "could not find a
  valid modelname"; ff: 366 nA with IREFD stopped.
- Cause: one wide reference device against W=1 units (width bins); the kit has no nfet_01v8
  model above L 20; fourteen minimum-length inverters leaking.
- Fix: the reference as eight unit-width devices, the ratio set by length (L 18.8 against 20);
  inverters at L 0.5 (0.11 nA off at ff).

## trim_dac: the half-unit cell is half a step only at one unit

- Seen: bench trim_dac, tt: a 0.145 uA cell on XN shifts the search by a quarter step.
- Cause: a code step moves one unit from XN to XP, so it changes I(XP) - I(XN) by two units;
  a sink on one side alone moves the difference by its own current.
- Fix: the cell sinks one whole unit (0.29 uA) from XN while CAL = 1: half_shift_lsb 0.503 at tt.
  The architecture's text still says 0.145 uA (on the pending list).

## strongarm_latch: systematic offset and offset sigma

- Seen: bench latch, tt: 3.2 mV systematic offset; then 0.89 mV sigma over 20 samples.
- Cause: the NAND SR latch loaded the two outputs differently with its state; small
  cross-coupled devices.
- Fix: equal inverters on both outputs into a NOR SR latch (0.075 mV systematic); input devices
  of 80 um2 and L 1 in the cross-coupled pair: 0.788 mV sigma (limit 0.8).
- The latch bench runs at reltol 1e-5: at the default the solver's own error decided inputs
  within about 1 mV.

## The logic at transistor level: missed flip-flop captures at the default tolerances

- Seen: bench logic_tran, ff, and bench calibration, tt: LCLK pulsed only in the first bit
  cycle, the latch never re-evaluated, and the search ran to code 7 from an offset of 0.
- Cause: ngspice's default reltol (1e-3) steps over the sky130 flip-flops' internal transitions.
- Fix: reltol 1e-4, vntol 1e-7 in the benches that simulate the cells (logic_tran, calibration,
  power, powerdown); the calibration then ends at code 32 with 0.28 mV at tt.
- Seen again in `signoff run`: at ff, 7 of 10 seeds gave no DONE, or DONE two cycles early; a
  debug copy of the calibration bench (ff, no mismatch) showed the cycle counter stepping from 13
  to 16. The same copy with the largest time step at 2 ns failed the same way, and at 1 ns and
  0.5 ns counted 17.3 cycles and ended at code 32.
- First fix: the calibration bench's transient with a largest step of 1 ns. It held at ff
  without mismatch, but `signoff sim signoff/shoal-trim.toml calibration --corner ff` (10 seeds)
  still gave 13.3 or 15.3 cycles on 3 seeds: the counter stepped by 3 from counts ending in 01
  (5 to 8, 9 to 12, 13 to 16). A clock buffer (kept: the kit's Liberty caps a clock pin's
  transition at 1.5 ns and the bench's clock has 2 ns edges) made it no better (5 of 10 with no
  DONE). On seed 2 at ff a largest step of 0.25 ns stopped on "timestep too small" at the first
  clock edge; Gear integration at 1 ns counted 17.3 cycles on seeds 1 and 2. The logic alone
  (logic_tran, ff, 10 seeds, trapezoidal) counts right, so no hold race was found in the cells.
- Fix: Gear integration (method=gear) at a largest step of 1 ns in the calibration and powerdown
  benches.

## powerdown: DONE at 0.29 V early in the VDD ramp

- Seen: bench powerdown, tt: the highest DONE over the ramp 0.29 V, at 2.7 us (VDD 0.48 V).
- Cause: below about 1 V the cells are not logic yet; the output is undefined, not a DONE.
- Fix: none to the circuit; the row judges DONE from VDD = 1.0 V on and the bench prints the
  whole-ramp figure (done_ramp_v) beside it.

## Benches: ngspice control-language traps

- `let` vectors live in the plot of the analysis that was current, so a value is lost at the
  next analysis or `reset`: carry values in `set` strings. `>` in a `let` is an output
  redirection: compare with `gt`.

## fdccii_follower: a start-up deadlock at ss

- Seen: `signoff sim signoff/shoal-trim.toml calibration --corner ss`, every one of 10 seeds:
  after EN rose, XP and XN fell to about 10 mV and crept up at about 30 mV/us, so the search ran
  on a dead amplifier (codes 0 or 63, gains from -134 to 136). The DC benches at ss were fine:
  their operating point starts from the solver, not from power-down.
- Cause: the sinks at VBN pull X down before the follower's loop runs. With X low the X-side CMFF
  devices are off, so the load diode PL carries nothing; the pair cascodes' bias diodes (MB1,
  MB2) were fed from PL too, so the cascodes went off and the pairs lost their hold on GX.
- Fix: MPB1 and MPB2 mirror PC, the Y-side CMFF diode, which carries current whenever the input
  is there (at balance PL and PC carry the same current, so the normal operating point stays):
  W=4 at L=8 for about 1 uA. X now reaches Y within 1 us of EN at ss (no mismatch), the Z outputs
  within 3 us; follower at ss: Vx/Vy 0.996, rx 4.3 Ohm, X common mode 5.5 mV above Y; follower_loop
  common-mode margin 71.6 deg worst (ff, 85 C).

## The logic at transistor level: a time step across a clock edge (closed)

- Seen: `signoff run signoff/shoal-trim.toml` of the first cut, calibration at ff: sample 9
  gave DONE at cycle 29.3, sample 8 DONE two cycles early (15.3); a count ending in 01 stepped
  by 3. Scratch reruns of the same ten ff samples moved the failures to samples 4 and 8 with KLU,
  and cleared them all with a largest step of 0.5 ns: the simulation decided it.
- Cause: a 1 ns time step that straddled a clock edge failed to converge and was retried from its
  last iterate, which left a flip-flop's master latch flipped with its clock still high (found
  with the logic alone at ff over mismatch samples, bench logic_tran). The binary count made it
  worse: its one set flip-flop (count reset to 2) and its two-bit steps turned one late bit into a
  wrong count.
- Fix, in two parts. The sequence: a Gray-code count reset to zero, TRIM[5] and CAL stored
  inverted, so every flip-flop resets to 0 (17 dfrtp and one dfrtn, no set flip-flop) and each
  step changes one bit. The transient: Gear, KLU, and a 0 V PWL source whose breakpoints crowd
  every clock edge (every 50 ps from 0.6 to 3.4 ns after it), so no step crosses an edge, with a
  largest step of 5 ns elsewhere (calibration, logic_tran). logic_tran counts right at ff,
  nominal and samples 1 to 10; the calibration bench at ff without mismatch (`signoff sim
  signoff/shoal-trim.toml calibration --corner ff --samples 0`) counts 17.3 cycles and ends at
  +0.24 mV, in 357 s of CPU with the extracted core. The own row cal_count holds every run to
  17.3 cycles within a quarter cycle.

## fdccii_follower: gain spread over mismatch from the pair tails

- Seen: a DC differential gain deck on shoal_analog (±1 mV at 0.9 V, code 100000) through
  `signoff sim ... --corner ss --samples 20`: 19.64 to 20.32 dB, sigma 0.172 dB (2.0 %). The
  cmrr bench's gains of the last `signoff run` spread the same way.
- Cause: not the X-stage PMOS against its Z copy, as the later review supposed. The same run with
  the four X and Z PMOS at W=40 L=2, W=80 L=2 or W=60 L=1.5 gave sigma 0.167 to 0.169 dB. The Y
  and X pairs run in weak inversion, where each pair's gm follows its tail current, so Vx/Vy is
  the ratio of the two tails; each tail was two W=2 L=2 devices at VBN.
- Fix: every tail and CMFF tail unit as four W=2 L=8 devices in parallel (the same current, 16
  times the area a unit). The same deck: 19.86 to 20.14 dB, sigma 0.070 dB (0.8 %).

## z_mirror: the X-to-Z copy over mismatch (three attempts, out of reach here)

- Seen: bench z_mirror, `signoff sim ... z_mirror --corner ss --samples 20`: copy error -1.74 to
  +0.92 %, sigma 0.66 %, so 3 sigma is 2.0 % against the 1 % of the gain budget.
- Cause: the Vth and beta mismatch of MXP against MZP (and MXN against MZN), lvt W=40 L=1.
- Attempts, all at ss with 20 samples, bandwidth from bench bandwidth at ss (worst of -40/27/85 C
  and CM 0.8/1.0 V) on the schematic without wire loads:
  1. W=40 L=1 (drawn): copy sigma 0.66 %, 3 sigma 2.0 %; bandwidth 4.84 MHz (4.55 MHz on the
     extracted core).
  2. W=56 L=1.4, twice the area at the same W/L: sigma 0.53 %, 3 sigma 1.6 %; bandwidth 4.30 MHz.
  3. W=80 L=2, four times the area: sigma 0.33 %, 3 sigma 0.98 %; bandwidth 2.83 MHz, which misses
     the specification's 4 MHz.
- The four X and Z gates load GX, where the follower's loop sets the bandwidth, so at the present
  pair current the copy's 3 sigma and the bandwidth cannot both be met. A follower with about four
  times the pair current could drive the larger gates; it was not tried. The X stages stay at
  W=40 L=1. The gain over 20 samples at every corner (row gain_mismatch) carries the copy's spread
  with margin, and the own row z_copy_3sigma stays unmet and listed.

## fdccii_follower: bandwidth margin before drawing

- Seen: bench bandwidth with 80 fF more on each GX node and 100 fF more on each Z output (a scratch
  copy of the deck), ss: 4.21 MHz at 85 C and CM 0.8 V, 5 % over the limit.
- Cause: the follower's differential loop sets the bandwidth when hot, and it was overcompensated
  (bench follower_loop, ff: 88 to 90 deg).
- Fix: Miller capacitors 12x12 um in place of 14x14: the same scratch bench gives 4.42 MHz, and
  the common-mode loop keeps 63.9 deg worst (ff, 85 C). 10x10 gave 4.60 MHz but 48.2 deg.
  On the extracted core (bench bandwidth, ss): 4.55 MHz worst.

## trim_dac: the DAC gates settled in 3 us after EN

- Seen: bench startup, tt, 85 C: ZP and ZN within 2 mV only 4.01 us after EN (limit 4); the DAC's
  gate node rose to 0.55 V in 1.5 us and to its final 0.73 V in 4 us, and Z sat at 0.2 V until
  the DAC current came up (the Z removers are sized for the DAC's common-mode current).
- Cause: the reference diode charges the 64 unit gates (about 12 pF) from IREFD alone, 2.5 uA.
- Fix: IREFD 10 uA (bias_gen: four copies of MPM), 32 reference devices and RCB at a quarter of
  its length (the same 0.37 V): the same bench gives 2.64 us at tt, 85 C. Supply +7.5 uA.

## bias_gen: VBPC settled in 2.0 us with its real loads

- Seen: bench bias_gen, now loaded by the blocks it feeds, ss, 85 C: every bias within 1 % after
  2.0007 us (row bias_settle, limit 2 us); VBPC was the last.
- Cause: VBPC drives 160 um of cascode gates from 1.25 uA.
- Fix: MNP and MPD as four devices each, 5 uA: 1.27 us at ss, 85 C.

## Benches: faults of the benches themselves

- The latch bench found its trip point where COMP crossed 0.9 V, half the supply at tt only.
- bias_gen and cmfb_amp carried `.param vdd=1.8` beside the supply that signoff gives.
- The bias_gen bench stopped on a too small time step at ss, 85 C just after EN rose (node of
  the latch's clock source): Gear integration.
- tests/layout_summary.test did not source (a brace inside a quoted string in a braced body), and
  tests/all.tcl still reported every test passed: all.tcl now counts such files as failures.
- The cmfb_loop bench printed no figure when the loop gain never crossed 0 dB: it now prints the
  loop gain and Z common mode first, and says why there is no margin.

## Benches: z_mirror and cmfb_amp on the IP's own blocks

- Seen: both benches took their biases from bench diodes, and stood ideal sinks and sources in
  for the trim_dac, the CMFB and the Z loads. ngspice 45's DC sweep then re-solved points from
  scratch on the whole IP: the second and third points of a z_mirror sweep, and every point of a
  VCTLPROBE sweep in the cmfb_amp bench, each with dynamic gmin stepping (about 1500 iterations,
  where one continued point takes about 30).
- Fix: both decks run shoal_analog's blocks (bias_gen, trim_dac at 100000 with CAL = 0, cmfb_amp,
  latch, gain_res, 2 pF a Z side, inputs through 1 kOhm). The Z copy reads the Z current into a
  0 V differential short with the common mode left to the CMFB loop, and the Z output resistance
  is each side's with ZP and ZN moved 0.3 V in antiphase, so VCTL stays where the loop put it.
  The cmfb_amp balance point is read in the closed loop: VCTLPROBE moves the current that the
  z_mirror asks of VCTL, and the Z common mode where the VCTL diode carries 5 uA is the figure.
  Both sweeps are one transient on a scale of seconds (every capacitance settled), which continues
  from each step: copy error -0.0326931 % against -0.0326934 % from the DC sweep, Z output
  resistance equal to six figures (tt, 27 C).
- Runs: `signoff sim signoff/shoal-trim.toml z_mirror --corner C --samples 20 -j 1` and
  `... cmfb_amp --corner C --samples 0 -j 1` at tt, ss and ff, on the parent commit (before)
  and on these decks (after), signoff's fixed seeds, worst of -40, 27 and 85 C:

  | row | tt before / after | ss before / after | ff before / after |
  |---|---|---|---|
  | z_copy (%) | -0.0375 / -0.0341 | -0.1096 / -0.1538 | +0.0205 / +0.0210 |
  | z_rout (MOhm) | 3.91 / 3.90 | 3.81 / 2.82 | 3.88 / 4.06 |
  | z_copy_3sigma (%, 20 samples) | 1.61 / 1.39 | 1.98 / 1.35 | 1.39 / 1.20 |
  | cmfb_amp_balance (mV) | 3.39 / 3.38 | 7.86 / 7.85 | -5.63 / -5.65 |

- z_rout moved at ss, -40 C, from 3.81 to 2.82 MOhm (limit 2, met): the real bias_gen gives
  VBPC = 88.6 mV there against the 19.9 mV of the interface's bench diode (VBNC 0.998 V against
  1.012 V; an op of each deck at ss, -40 C). The likely path is less headroom for the Z PMOS
  cascodes at the top of the 0.3 V swing; it was not checked device by device, nor was the
  copy error's move at ss (-0.110 to -0.154 %, limit 1 %). The figures are the product's.
- z_copy_3sigma moved with the biases and with the draws (the deck's instance order sets the
  kit's mismatch draws); 20 samples estimate sigma to about 15 %, and the row is still over 1 %
  as listed.
- CPU time, `/usr/bin/time signoff sim signoff/shoal-trim.toml z_mirror --corner tt --samples 0
  -j 1` (three temperatures), one after the other on the shared machine: 43.9 s before, 12.3 s
  after (about 14.6 and 4.1 s a run); the 20-sample tt run took 391 s before and 70 s after.

## strongarm_latch: offset sigma above its budget with the real strobe driver

- Seen: bench latch with LCLK from a kit xor2_1 (the cell that drives LCLK in the logic),
  `signoff sim signoff/shoal-trim.toml latch --corner tt` (20 samples): sigma 1.27 mV; 40 samples
  1.06 mV; ff 1.18 mV (with a clkbuf_2 driver); limit 0.8 mV (the architecture, Budgets, offset
  and trim).
- Cause: not the driver. A deck with the driver's instance placed after the latches gives 0.787 mV
  on 20 samples, the first cut's figure exactly, and an ideal strobe with 0.1 ns edges 0.74 mV:
  the driver's devices shift the kit's mismatch draws, and 20 samples estimate sigma only to
  about 15 %. The latch's own sigma is about 0.9 mV. Twice the input-pair area gave 1.03 mV and
  four times the cross-coupled pairs' 1.47 mV (with the driver first, 20 samples, tt), so the
  dominant mismatch is elsewhere (reset devices or the SR stage's W=0.5 inverters on the latch's
  outputs are next to try).
- Left open and listed at first; the offset after calibration (whole circuit, every corner, 10
  samples) carried it: 0.09 mV at Z in 3 sigma referred to the input becomes 0.33 mV against
  0.25 mV in the residual budget.
- Cause found: the reset switches on pm, pn and the weak integration gain. Method: a copy of the
  bench deck that finds the trip point by bisection on DC inputs, in which every device outside
  one group has mult=1e8 (mult only scales the kit's mismatch term, 1/sqrt(l*w*mult), so the
  circuit is unchanged and that group alone keeps its draw); sigma here divides by n, signoff's by
  n - 1. Offset sigma of the first design, tt, seeds 1 to 10: all devices 1.24 mV; input pair
  0.74; pm/pn reset switches (W 1 L 0.15) 0.53; cross-coupled NMOS 0.43; om/op inverters 0.10;
  cross-coupled PMOS 0.05; om/op reset switches 0.03; tail, SR latch and buffers 0.004. The groups
  add sample by sample. ff models at 1.8 V and 27 C, seeds 1 to 20: all 1.29, input pair 0.65,
  pm/pn reset 0.61, cross-coupled NMOS 0.48. The pm/pn switches act while they still conduct on
  the strobe's rising edge with the tail already on (an ideal strobe with 0.1 ns edges gave less,
  above), and the input pair (W 8 L 10 behind a strong tail, gm/Id low) integrates too little to
  bury that or the cross-coupled pair.
- Not the bench: on sample 1 at tt the ramp gave -0.930 mV and the bisection -0.957 mV (first
  decision), -0.863 after a 0 decision and -1.059 after a 1: the 10 kOhm/2 pF sources keep about
  +-0.1 mV of memory of the last decision (none with ideal sources), and the ramp, always after a
  0, reads that side within its 0.1 mV step. Ideal sources move a sample by up to 0.15 mV
  (sample 2: -1.85 against -1.70). The new bench on the first design, `signoff sim
  signoff/shoal-trim.toml latch --corner tt --samples 20`: 1.27 mV (ff: 1.59 mV, the ramp 1.68).
- Fix: tail MT W 1 L 0.5 in place of W 8 L 0.15 (the pair near weak inversion: higher gm/Id),
  input pair W 40 L 2 (80 um2 as before), cross-coupled NMOS W 8 L 1, pm/pn reset switches W 1
  L 1. Same groups, ff models at 1.8 V and 27 C, seeds 1 to 20: all 0.66, input pair 0.63,
  cross-coupled NMOS 0.10, each other group 0.015 or less: the pair's own Vth mismatch is now the
  offset. With the strong tail, larger or longer cross-coupled NMOS (W 32 L 1, W 16 L 2) took
  their part from 0.23 to 0.12 and 0.16 mV (tt, seeds 1 to 10) but slowed the decision at ss,
  1.62 V, -40 C to 19 and 34 ns; the weak tail takes it to 0.09 mV at 9 ns. A larger input pair
  would exceed the latch's 0.15 pF in the Z budget (the architecture, Bandwidth): W 40 L 4 gave
  256 to 264 fF at ss.
- `signoff sim signoff/shoal-trim.toml latch --corner C --samples 20 -j 2` (seeds 1 to 20):
  latch_offset 0.681 mV at tt, 0.667 at ss, 0.689 at ff (limit 0.8); latch_decision at -40, 27,
  85 C: tt 4.70 to 5.85 ns, ss 8.51 to 8.97, ff 3.16 to 4.23 (limit 25; 17.2 ns worst before);
  cin in reset 130 to 139 fF (122 to 131 before). Power, `signoff sim signoff/shoal-trim.toml
  power --corner tt --schematic`: 0.5181 mW (0.5175 before). With ideal sources the trip of samples
  1 and 2 moves by 0.008 mV or less, and the memory is +-0.06 mV.
- Bench: the trip point now comes from 8 bisection trials of one strobe each from the reset
  operating point (0.05 mV bracket), in place of a 100-cycle ramp. `/usr/bin/time signoff sim
  signoff/shoal-trim.toml latch --corner tt --samples 0 -j 1` (3 runs): 78.6 CPU-s before, 15.4
  after. At reltol 1e-6 and a 0.1 ns step it gives the same trips (samples 1 and 5 at tt: -0.725,
  1.175 mV); the old ramp bench on the new latch gives -0.729 and 1.181.

## The drawn core

- layout/fdccii_follower.tcl and layout/z_mirror.tcl (make layout): the Y and X pairs in one
  common-centroid row M1 M2 M3 M4 M4 M3 M2 M1 with dummies, the CMFF devices the same way, the 32
  tail devices interdigitated in pairs symmetric about the array's centre, each X stage and its Z
  copy as a cross-quad (halves W=20), their cascodes beside them in the same order, each X sink
  beside its Z remover, guard rings and dummies. `signoff run signoff/fdccii_follower.toml` and
  `signoff run signoff/z_mirror.toml`: DRC zero in KLayout's and Magic's rules, LVS matched,
  25,840 um2 and 1,890 fF of wiring (follower), 2,314 um2 and 412 fF (z_mirror).
- The extracted follower carries 86 to 165 fF on its inner nets (PC 165, PL 113, GXP 99) against
  the 20 fF wire loads of the schematic; bench bandwidth on the extracted core at ss: 4.55 MHz at
  85 C and CM 0.8 V, against 4.84 MHz on the schematic without wire loads.

## The crossings of the ranges

`signoff sim build/crossings/crossings.toml BENCH --corner C --samples 0` (a scratch
configuration under build/ that includes signoff/shoal-trim.toml and adds four corners), for
follower, follower_loop, z_mirror, trim_dac, cmfb_amp, cmfb_loop, bias_gen, gain_res, startup,
latch, gain, bandwidth and cmrr, with each row's own temperature sweep:

| crossing | corner | misses |
|---|---|---|
| slow and cold at high supply | ss, 1.98 V, -40 C, R and C high | trim step 0.6606 mV at 85 C (limit 0.66) before the reference was shortened to L 18.4; 0.647 mV after |
| fast and hot at low supply | ff, 1.62 V, 85 C, R and C low | trim range 14.99 mV at -40 C (limit 15) |
| slow transistors, low passives | ss, 1.62 V, -40 C, R and C low | trim range 14.25 mV at -40 C |
| fast transistors, high passives | ff, 1.98 V, 85 C, R and C high | trim step 0.674 mV at 85 C |

Every other row held at all four. The trim range and step miss because the unit current follows
the transistors (through IBIAS's mirrors) while the step is that current times Rx, which follows
the poly: over the crossings the step spans 0.45 to 0.67 mV, a ratio of 1.43, wider than the 1.39
that a 15 mV range and a 0.66 mV step allow together. A unit current set by a voltage across a
res_high_po resistor would track Rx; it is not built, and the two cases are listed. The
trim_dac runs at the other three crossings were made with the reference at L 18.4.

## sar_trim's flow: LCLK lost its falling-edge output budget

- Seen: the SDC of the first ORFS run (flow/sar_trim.sdc) gave LCLK a 40 % output delay against
  both clock edges, but the flow's written constraints (6_final.sdc) kept only the rising-edge one.
- Cause: a set_output_delay without -add_delay replaces the port's delays for other edges: the
  plain `-min 0` line after the `-clock_fall -max` line removed the latter.
- Fix: -add_delay on every LCLK line after the first. `make flow` (slow ss_100C_1v60 and fast
  ff_n40C_1v95, derate 0.95/1.05): the worst setup path is now the falling-edge lk_n flip-flop to
  LCLK, 47.457 ns of slack at slow within its 50 ns budget.

## Model benches: the first calibration unknown without an EN falling edge

- Seen: make cal-stats, first draw at tt: code x and an offset of -20.7 mV after calibration,
  counted as the one draw outside +-1.5 mV.
- Cause: the bench held EN low from time 0 without a falling edge; in simulation the RTL's
  asynchronous reset acts on EN's falling edge, so lk_n stayed x and with it LCLK. The circuit
  is not at fault: EN is low while VDD ramps, and the cells' reset is a level.
- Fix: tests/cal_stats_tb.sv starts with EN high and drops it at 1 ns; the model's header says
  that EN must fall once before the first calibration. The logic bench's reset test does the same
  on purpose and fails on any unknown output.
- Workaround in tests/sar_trim_tb.sv: $isunknown of a concatenation returned 1 on known values
  in Icarus Verilog 13; the bench tests the XOR reduction against x instead.

## The calibration's count against the numerics (F1 reruns)

- Run: `signoff sim build/scratch/f1.toml calibration cal_half cal_sparse --corner ff --samples 9
  -j 4` (2026-12-24; a scratch configuration that includes signoff/shoal-trim.toml and adds two
  copies of the calibration deck: cal_half with the largest step 5 ns in place of 10 ns, cal_sparse
  with Sparse in place of KLU), the logic under d_cosim, the core extracted and merged, ff samples
  1 to 9 (4, 8 and 9 are the numbers of the samples that miscounted in the first cut, on other
  draws now that the core's instances changed).
- Every run counted 17.306 cycles; the nine codes were the same in all three (27, 36, 47, 48, 29,
  15, 34, 21, 20), and the offsets after calibration agreed within 0.00001 mV (-0.180 to +0.315 mV).
- The cells at transistor level: `signoff sim build/scratch/f1.toml logic_tran lt_half lt_sparse
  --corner ff --samples 3 -j 4` (lt_half: largest step 2.5 ns in place of 5 ns; lt_sparse: Sparse
  in place of KLU; the breakpoints at the clock edges kept): every run gave DONE at the 18th edge,
  code 19 and vector_ok 1, as logic_tran does at ff without mismatch.

## CI's CPU time: the whole-IP transients and the extracted core

- Seen: `time bash .ci/run` on a clean clone of d1d06e8: 391 CPU-minutes (user) against about
  180. Per-run CPU at tt, one bench at a time (`/usr/bin/time signoff sim signoff/shoal-trim.toml
  BENCH --corner tt --samples 0 -j 1`, machine shared with other runs): calibration about 415 s,
  cmrr 32 s, latch 28 s, gain 23 s, z_mirror 15 s, with 30, 60, 69, 78 and 69 runs in CI.
- Not the cause: the logic's cells. With the logic as its gate netlist under d_cosim
  (bench/sar_trim_cosim.spice) the calibration at ff still took 415 s a run: the analog core took
  the time, 13 Newton iterations a time point. XSPICE also sets trtol to 1 (ngspice says so in
  the log).
- Causes: (1) signoff's extraction writes every finger of the drawn cells as its own device: 313
  devices in the core against 95 in the schematic; (2) benches that solve many operating points
  from scratch, each with gmin stepping here (every DC point, even in a sweep, re-solves: about
  1500 iterations); (3) transients longer than their figures need.
- Fixes: (1) scripts/extract_merged.tcl (make extract): Magic's extraction with each finger set
  merged into one device of the summed width, nf = the finger count (the kit draws one mismatch
  sample per instance and does not scale it by M), given to signoff by the cells' extracted key;
  cmrr at tt went from 33 to 15 s with the same figures to five digits. (2) cmrr reads its 15 DC
  points from 1-point and 2-point DC sweeps, with no reset between codes (alter on the code's
  sources). Plateaus of one transient on a scale of seconds, as the z_mirror bench reads its
  points, were tried next: `time bash .ci/run` on 6a588bb stopped 6 of 60 cmrr runs on a time
  step too small in the latch (its tail node, in reset) while the code's sources ramped (tt
  samples 3, 10, 18; ss 15; ff 3, 9), so the sweeps came back; they give those samples 67.5 to
  78.4 dB (`signoff sim signoff/shoal-trim.toml cmrr --corner C --samples N`).
  (3) the gain bench measures over one period after one period of settling, at 200 points a
  period (23 to 8 s a run, gain_db equal to 0.0001 dB); the calibration bench raises EN at 0.1 us
  and reads the offset over DONE + 0.5 to 2.5 us and the gain step at 12 us (15 us in all,
  not 18.5): 124 s a run at ff, offsets equal to 0.00002 mV. The whole-IP calibration keeps the
  logic under d_cosim, so no flip-flop's capture rests on the time step; logic_tran and power keep
  the cells at transistor level. `time bash .ci/run` on a clean clone of 006f23d: 123
  CPU-minutes, 24.6 minutes on 8 cores (two other workers running); on 6a588bb, with the latch
  bench by bisection and the real-block z_mirror bench: 103 CPU-minutes, 16.5 minutes.
- Met on the way: the merged netlist first kept Magic's junction areas of one finger and
  perimeters shorter than the merged width; bias_gen's start-up at tt and ss, 85 C then stopped
  on a time step too small 0.34 us after EN, with XP and XN pulled to -0.27 V by the enable's
  edge. Summing the areas and perimeters over the fingers, as M means them, and reltol 1e-4 in
  bias_gen's bench cleared it at every corner; the larger junction capacitance takes bandwidth at
  ss, 85 C from 4.54 to 4.36 MHz (`signoff sim signoff/shoal-trim.toml bandwidth --corner ss`).
  X below ground at start-up is not designed out yet: the sinks come up before the X stages
  source.

## The model check

- Bench model_check (`make model-check CORNER=C`, scripts/model_check.tcl) sets the model's
  parameters from four short decks at the corner: shoal_analog with Z in a differential short
  (follower Vx/Vy, X-to-Z copy, pre-trim offset and CMRR at code 100000, one quasi-static
  transient as in bench z_mirror), trim_dac with bias_gen and gain_res (one DC sweep over the
  codes 0, 31, 32, 63 and 63 with CAL = 1), and the latch's trip point over 50 strobes. It then
  runs the model in Icarus and bench gain's 1 kHz point on the transistors.
- Seen: the model's first bench gave no DONE. EN started low, so it never fell, and the logic's
  asynchronous reset never acted: every flip-flop stayed unknown.
- Fix: the bench starts EN unknown and takes it low, as a power-up does.
- Runs: `make model-check CORNER=C` at tt, ss and ff, no mismatch. The model reads 0.02 to 0.04 dB
  above the transistors, about what the Z output resistance takes from Rz (Rz/2 against 3 to
  4 MOhm a side), which the model leaves out:

  | corner | gain_model_db | gain_transistors_db | gain_err_db | offset_after_cal_model_mv | CPU s |
  |---|---|---|---|---|---|
  | tt | 19.967 | 19.945 | +0.021 | +0.274 (code 32) | 20.7 |
  | ss | 19.979 | 19.943 | +0.036 | +0.294 (code 32) | 17.9 |
  | ff | 19.941 | 19.922 | +0.019 | +0.244 (code 32) | 13.5 |
- The planted fault dac_reference (tests/faults/dac_reference.patch: the trim_dac reference at
  L 14.8 in place of 18.4) moves the model's IUNIT_UA from 0.281 to 0.227 uA at tt (`make
  model-check CORNER=tt` in a patched copy). `signoff run signoff/shoal-trim.toml --only =spec
  --items=dac_range -j 1`, the run that the fault check makes, gives the row dac_range 15.43 mV
  worst on the clean tree (ff, -40 C) and 12.44 mV with the fault (6 of 9 points under 15).

## flow: the routed netlist's logic bench lost the model

- Seen: `time bash .ci/run` on 6a588bb: bench flow exited 2, "the routed netlist does not
  compile with the logic bench": tests/sar_trim_tb.sv now runs sar_trim around
  shoal_analog_model, and flow/flow.sh compiled it without model/shoal_trim_model.sv.
- Fix: flow.sh compiles the model too, with sar_trim_tb as the top. `make flow` on that run's
  ORFS output: routed_failures 0, setup 47.457 ns, hold 0.107 ns, violations 0, LVS 0 mismatches.

## The logic under d_cosim: outputs unknown at time 0, and a step too small

- Seen: the first whole-IP calibration with the logic under d_cosim (`signoff sim
  signoff/shoal-trim.toml calibration --corner ff --samples 2 --seed 8`) stopped at 2.4 ns on a
  time step too small; the operating point had TRIM5 and CAL at 0, not their reset level 1. With
  the input bridges' band between in_low and in_high, the flip-flops also stored unknowns on
  the clock's edges.
- Cause: Icarus starts every net unknown and the reset reaches the outputs a few ns later, so the
  operating point saw the outputs at the bridges' start value and the analog then took TRIM5 and
  CAL's step with EN low. The band read as unknown, which the cell models store.
- Fix: bench/sar_trim_cosim.v gives TRIM5 and CAL out inverted and the bench's kit inv_2 turns
  them back, so every bridge output is 0 from time 0 and the operating point is the reset state;
  the input bridges read at one threshold, VDD/2. The same calibration then counted 17.3 cycles
  and trimmed to -0.075 and +0.098 mV (signoff's own extraction of the core).
