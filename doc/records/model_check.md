# The model check: the model's figures against the transistors, and the planted DAC faults

Runs of 2026-12-24, no mismatch. Design notes: doc/design-notes.md, "The model" and "Model
benches: the first calibration unknown without an EN falling edge".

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

## The model's trim range and step

Runs of 2026-12-24 on the tree of 93d592b with the rows model_trim_range and model_trim_step,
no mismatch, fdccii_follower and z_mirror as their extracted layouts.

- The model's bench sweeps shoal_analog_model alone (CAL = 0) over the 64 codes and refers each
  output to the input by the gain at code 100000. The range is half the span from 000000 to
  111111, as bench trim_dac gives it, and the step is the largest between adjacent codes, so an
  MSB group out of weight shows in it. The dac deck takes the unit from code 011111 (the lower
  31 units), so that the MSB group's error stays in DNL_MSB and leaves the other steps alone.
- Runs: `signoff sim signoff/shoal-trim.toml model_check --corner C --samples 0 -j 2 --out
  build/signoff/model-check-C` at tt, ss and ff, each at the corner's own temperature and at
  -40, 27 and 85 C (29 to 33 s wall, 45 to 56 s CPU a corner). Beside them, bench trim_dac's
  range_mv and step_mv (`signoff sim signoff/shoal-trim.toml trim_dac --corner tt,ss,ff
  --samples 0 -j 2`). The model reads 0.5 to 0.9 % above the block bench: it divides by the
  follower's Vx/Vy (0.993 to 0.996), and trim_dac's unit is the full scale over 63.

  | corner | temp C | model range mV | model step mV | DNL_MSB | trim_dac range mV | trim_dac step mV |
  |---|---|---|---|---|---|---|
  | tt | -40 | 17.599 | 0.5589 | -0.020 | 17.506 | 0.5557 |
  | tt | 27 | 17.810 | 0.5657 | -0.027 | 17.711 | 0.5623 |
  | tt | 85 | 18.210 | 0.5784 | -0.035 | 18.095 | 0.5744 |
  | ss | -40 | 19.156 | 0.6084 | -0.029 | 19.057 | 0.6050 |
  | ss | 27 | 19.515 | 0.6199 | -0.037 | 19.411 | 0.6162 |
  | ss | 85 | 20.009 | 0.6357 | -0.046 | 19.894 | 0.6316 |
  | ff | -40 | 15.523 | 0.4929 | -0.017 | 15.431 | 0.4899 |
  | ff | 27 | 15.660 | 0.4973 | -0.024 | 15.556 | 0.4939 |
  | ff | 85 | 15.998 | 0.5081 | -0.032 | 15.859 | 0.5035 |

  Both rows are met at every point: range 15.52 mV least (ff, -40 C) against 15, step 0.636 mV
  largest (ss, 85 C) against 0.66.
- The planted fault dac_msb_length (tests/faults/dac_msb_length.patch: the 32 units of the MSB
  group at L 18.4, the reference's length, in place of 20). `signoff run
  signoff/shoal-trim.toml --only =spec --items=model_trim_step -j 1 --seed 0`, the run that the
  fault check makes, on the clean tree and on a patched copy after `make -s netlist`: clean, the
  row is met (the figures above, 135 s of wall time); with the fault, DNL_MSB is +2.69 to +2.73 and the
  model's step 1.84 mV (ff, -40 C) to 2.34 mV (ss, 85 C), so all 9 points fail (2.10 mV at tt,
  27 C, 3.7 steps). The range rises with the fault (16.20 to 20.88 mV), so only the step row
  catches it. The whole fault check (`signoff run signoff/shoal-trim.toml --only faults`) was
  started and stopped before it reached this fault: its clean pass runs every row on one core.
- CPU: the two rows' temperatures add 9 runs of bench model_check to CI (about 14 s of CPU
  each), and the fault 9 more.
