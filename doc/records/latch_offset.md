# strongarm_latch: the offset sigma, from the first cut to the bisection bench

Runs of 2026-12-24. A bench named with a corner is `signoff sim signoff/shoal-trim.toml BENCH
--corner C` on the schematic, signoff's fixed seeds unless samples or seeds are named. Design
note: doc/design-notes.md, "strongarm_latch: systematic offset and offset sigma".

## The first cut

- Seen: bench latch, tt: 3.2 mV systematic offset; then 0.89 mV sigma over 20 samples.
- Cause: the NAND SR latch loaded the two outputs differently with its state; small
  cross-coupled devices.
- Fix: equal inverters on both outputs into a NOR SR latch (0.075 mV systematic); input devices
  of 80 um2 and L 1 in the cross-coupled pair: 0.788 mV sigma (limit 0.8).
- The latch bench runs at reltol 1e-5: at the default the solver's own error decided inputs
  within about 1 mV.

## With the real strobe driver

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
  power --corner tt --schematic`: 0.5181 mW (0.5175 before). With ideal sources the trip of
  samples 1 and 2 moves by 0.008 mV or less, and the memory is +-0.06 mV.
- Bench: the trip point now comes from 8 bisection trials of one strobe each from the reset
  operating point (0.05 mV bracket), in place of a 100-cycle ramp. `/usr/bin/time signoff sim
  signoff/shoal-trim.toml latch --corner tt --samples 0 -j 1` (3 runs): 78.6 CPU-s before, 15.4
  after. At reltol 1e-6 and a 0.1 ns step it gives the same trips (samples 1 and 5 at tt: -0.725,
  1.175 mV); the old ramp bench on the new latch gives -0.729 and 1.181.
