# X sense: 50 Ohm in each force line

Runs of 2026-12-24 on the tree of commit 078a27b, outside CI, fdccii_follower and z_mirror as
their extracted layouts (make netlist logic extract), no mismatch (ngspice seed 1). Each is
`signoff sim signoff/shoal-trim.toml BENCH --corner C --samples 0 -j 2`, for BENCH = gain and
follower_loop and C = tt, ss and ff, with each row's own sweep (gain: -40, 27 and 85 C, CM 0.8
and 1.0 V, 100 Hz to 100 kHz; follower_loop: -40, 27 and 85 C, wiring 0, 0.5 and 1 pF a side).

The gain bench puts a plain resistor in each force line, between the IP's XP or XN and Rx's
terminal, where XSP or XSN joins. The row gain_force50 runs each frequency twice in one run, at
1 mOhm (no wire) and at 50 Ohm, and prints the difference. The follower_loop bench reads both
loops again with 50 Ohm in each force line, once with the wiring capacitance at Rx's end and once
at the IP's pins.

| corner | gain_force50 (dB) | worst at | follower_loop_cm_force50 (deg) | follower_loop_dm_force50 (deg) |
|---|---|---|---|---|
| tt | +0.00012 to +0.00015 | -40 C, CM 1.0 V | 70.67 (85 C) | 81.98 (-40 C) |
| ss | +0.00015 to +0.00027 | 85 C, CM 1.0 V | 76.98 (85 C) | 79.93 (-40 C) |
| ff | +0.00012 to +0.00015 | -40 C, CM 0.8 V | 60.37 (85 C) | 84.40 (-40 C) |

The limits are +-0.02 dB and 55 deg. Without the resistance the same runs give follower_loop_cm
70.74, 77.03 and 60.44 deg and follower_loop_dm 82.58, 80.68 and 84.82 deg (tt, ss, ff), so
50 Ohm costs at most 0.07 deg in common mode and 0.75 deg differentially.

The rows that were there before (gain, follower_loop_cm, follower_loop_dm) print the same
values.csv as the decks of 0c6cba1 run the same way from a scratch configuration under build/:
gain 19.9291, 19.9167 and 19.917 dB worst (tt, ss, ff), and the margins above.

The bench sees a missing Kelvin connection. A scratch copy of bench/gain.sp with XSP and XSN
joined at the IP's pins instead of at Rx (`xa vdd 0 inp inn xp xn xp xn zp zn ...`) gives
gain_force50 of -0.409 to -0.434 dB at tt, worst at -40 C, CM 0.8 V, a miss by more than twenty
times the limit: 2 x 50 Ohm against Rx's 2.0 kOhm is 5 %, 0.42 dB.

CPU time: the gain bench's 18 runs at force50 = 1 take about 10 s each (the 78 plain runs of the
gain and gain_mismatch rows are unchanged, about 6 s each), and follower_loop takes about 5 s
more a run, about 4 CPU-minutes more for CI in all (user time of the runs above).
