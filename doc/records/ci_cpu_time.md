# CI's CPU time: the whole-IP transients and the extracted core

Runs of 2026-12-24, on the commits named. Design notes: doc/design-notes.md, "CI's CPU time:
fingers, re-solved operating points and long transients" and "Extraction: junction areas of one
finger on a merged device".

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
  X below ground at start-up was designed out later (design notes, z_mirror: XP and XN below
  VSS when EN rises).

## 2026-12-25: the distortion rows, the X clamps, the force-line and model rows

`bash .ci/run` on a clean clone of 73a0b30 with an empty HOME, 8 cores, nothing else running
(run as `HOME= /usr/bin/time -v bash .ci/run`): the script printed 18 min 26 s of wall time and
123.7 CPU-minutes (user 7259 s, system 161 s in /usr/bin/time); signoff's spec check took 994 s
of it. New runs against 6a588bb: bench distortion, 30 runs of about 20 s each (10 samples a
corner); gain with the force-line case (about 10 s a run where a row asks for it); the start-up
rows and model_check's temperatures.

The same on a clean clone of 09fe8cc, whose merged extraction sums each finger's junction areas
(design notes, Extraction: junction areas of a merged device): 14 min 35 s of wall time and 99.5
CPU-minutes (user 5825 s, system 142 s); signoff's spec check took 776 s.

## 2026-12-25: the x20 setting and SAT

`HOME= CI=true bash .ci/run` on clean clones, 8 cores, the times that .ci/run printed:

| commit | wall | CPU (user and system, every child) | signoff's spec check | verdict |
|---|---|---|---|---|
| 4e5230a (issue 11's work) | 15 min 16 s | 104.4 min | 813 s | SIGNOFF OPEN |
| 61f2b05 (x20, SAT, the new z_mirror) | 25 min 17 s | 165.9 min | 1388 s | FAIL: cmrr and cmrr_x20 at ss sample 7, bias_settle |
| 94ecff7 (bias_gen for the x20 loads) | 26 min 42 s | 168.1 min | 1450 s | FAIL only on two pending rows that no longer failed (cmrr, cmrr_x20 on the new draws) |
| d6a7ce1 (those two rows removed; docs and plots) | 25 min 43 s | 167.8 min | 1415 s | SIGNOFF OPEN: 87 of 89 spec items, faults 4 of 4; fdccii_follower and z_mirror SIGNOFF PASS |

New runs against 4e5230a: the x20 rows on the same benches (gain and bandwidth 18 runs each,
cmrr 60, calibration 30 whole-IP runs of about 80 s, cmfb_loop and follower_loop 9 each,
z_mirror 9, power and powerdown 1 and 3), bench gain_switch (3 runs, 42.6 us of whole IP each)
and bench sat (4 runs at tt). The calibration transient went from 15 to 12.5 us, and the
whole-IP decks under d_cosim gained time-step breakpoints after each clock edge (design notes,
The logic under d_cosim: a rejected step after the logic's edge), which cost about nothing.
The budget's 180 CPU-minutes leave about 12 for the next issues' whole-IP runs, which the plan
already asks to keep short (design review M5).

## 2026-12-25: cmfb_loop by double injection (3c4f8a7)

`HOME= CI=true bash .ci/run` on a clean clone of 3c4f8a7, 8 cores, nothing else running: SIGNOFF
OPEN (87 of 89 spec items, faults 4 of 4), fdccii_follower and z_mirror SIGNOFF PASS; .ci/run
printed wall 38 min 22 s, CPU 258.9 min; signoff's spec check took 2137 s. Both are over the
budget (30 minutes, about 180 CPU-minutes), and 258.9 CPU-minutes would pass 120 minutes on 2
cores.

The change adds one AC sweep to each cmfb_loop run: the bench's 18 runs (tt, ss, ff; -40, 27,
85 C; x10 and x20) took 72.2 s of user time with the new deck against 63.8 s with d6a7ce1's
(`/usr/bin/time signoff sim signoff/shoal-trim.toml cmfb_loop --corner C --samples 0 -j 1`, one
corner at a time, on this machine). No other deck or cell changed since d6a7ce1 (167.8 CPU-minutes
on the previous session's machine), so the rest of the rise is this machine's; d6a7ce1's CI was
not run here. One logic_tran run at tt alone took 347 s of user time here.

Run time a bench in this CI (run.log's time less run.sp's, summed over the runs, 8 at once):

| bench | runs | s | bench | runs | s |
|---|---|---|---|---|---|
| calibration | 60 | 4265 | logic_tran | 3 | 1274 |
| cmrr | 120 | 1624 | gain | 114 | 1252 |
| powerdown | 6 | 1173 | distortion | 30 | 1059 |
| power | 2 | 988 | gain_switch | 3 | 861 |
| latch | 69 | 466 | sat | 4 | 311 |
| follower | 9 | 302 | bias_gen | 9 | 264 |
| follower_loop | 18 | 257 | trim_dac | 72 | 250 |
| z_mirror | 78 | 199 | startup | 9 | 106 |
| bandwidth | 36 | 79 | cmfb_loop | 18 | 57 |
| cmfb_amp | 9 | 22 | gain_res | 60 | 16 |
| noise | 3 | 6 | | | |
