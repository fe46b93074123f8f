# The whole-IP calibration's cycle count against the simulator's numerics

Runs of 2026-12-24. A bench named with a corner is `signoff sim signoff/shoal-trim.toml BENCH
--corner C` on the schematic (cells at transistor level unless d_cosim is named), signoff's fixed
seeds unless samples or a seed are named. Design notes: doc/design-notes.md, "The logic at
transistor level: flip-flop captures decided by the time step" and "The logic under d_cosim:
outputs unknown at time 0, and a step too small".

## Missed flip-flop captures at the default tolerances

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

## A time step across a clock edge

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

## F1 reruns: the count at half the step and with Sparse

- Run: `signoff sim build/scratch/f1.toml calibration cal_half cal_sparse --corner ff --samples
  9 -j 4` (2026-12-24; a scratch configuration that includes signoff/shoal-trim.toml and adds
  two copies of the calibration deck: cal_half with the largest step 5 ns in place of 10 ns,
  cal_sparse with Sparse in place of KLU), the logic under d_cosim, the core extracted and
  merged, ff samples 1 to 9 (4, 8 and 9 are the numbers of the samples that miscounted in the
  first cut, on other draws now that the core's instances changed).
- Every run counted 17.306 cycles; the nine codes were the same in all three (27, 36, 47, 48,
  29, 15, 34, 21, 20), and the offsets after calibration agreed within 0.00001 mV (-0.180 to
  +0.315 mV).
- The cells at transistor level: `signoff sim build/scratch/f1.toml logic_tran lt_half lt_sparse
  --corner ff --samples 3 -j 4` (lt_half: largest step 2.5 ns in place of 5 ns; lt_sparse: Sparse
  in place of KLU; the breakpoints at the clock edges kept): every run gave DONE at the 18th edge,
  code 19 and vector_ok 1, as logic_tran does at ff without mismatch.

## The logic under d_cosim at time 0

- Seen: the first whole-IP calibration with the logic under d_cosim (`signoff sim
  signoff/shoal-trim.toml calibration --corner ff --samples 2 --seed 8`) stopped at 2.4 ns on a
  time step too small; the operating point had TRIM5 and CAL at 0, not their reset level 1. With
  the input bridges' band between in_low and in_high, the flip-flops also stored unknowns on
  the clock's edges.
- After the fix (bench/sar_trim_cosim.v gives TRIM5 and CAL out inverted, the bench's kit inv_2
  turns them back, the input bridges read at one threshold, VDD/2), the same command counted
  17.3 cycles and trimmed to -0.075 and +0.098 mV (signoff's own extraction of the core).
