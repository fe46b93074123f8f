# z_mirror for x20: the second copy, its switch and remover share, and the redraw

Design notes: doc/design-notes.md, "z_mirror: the x20 copy under the shared cascode", "z_mirror:
the x20 copy's switch at ss cold and at ff hot", "z_mirror: GX's load in x20", "z_mirror: Z's
common mode in x20" and "z_mirror: the Z cascode figure on the extracted cell".

Runs are `signoff sim signoff/shoal-trim.toml BENCH --corner C --samples 0 --schematic -j 2`
(no mismatch) unless a line says otherwise. A "scratch" run is a copy of one of that command's
run folders (run.sp and cells.spice) with one edit to the cells' netlist, run by ngspice with
SPICE_USERINIT_DIR at the run's spice folder, as the notes' other sensitivity runs; the edit is
named in the line. ss is 1.62 V, R and C high; bandwidth at CM 0.8 V, where it is least.

## Start: the plain x20 parts (ad6a4d1, merged into zm-x20)

Bench bandwidth at ss (f3db_mhz; gain_lf_db at 1 kHz):

| temp | x10 | x20 |
|---|---|---|
| -40 C | 5.827 MHz, 19.930 dB | 4.194 MHz, 25.076 dB |
| 27 C | 5.289 MHz, 19.934 dB | 4.150 MHz, 25.227 dB |
| 85 C | 4.827 MHz, 19.934 dB | 4.342 MHz, 25.318 dB |

Operating point of the x20 run at ss, -40 C (scratch, `op`): ZP 0.719 V, ZN 0.714 V (VDD/2 is
0.81 V), the VCTL sink MQP at 0.39 uA (5 uA at balance), MZP and MZP2 48.35 uA each at VSD 0.220 V
(VSDsat 0.165 V) against MXP's 50.16 uA at 0.262 V; the shared cascode MZPC at 96.7 uA. The X
stage's gm is 489 uS, the two copies' 927 uS (0.948 of two). X follows Y within 0.04 dB, so the
loss is in the copy: each copy's current splits between its own output conductance and the
cascode's input, whose share grows as the cascode's current doubles and the copies' VSD falls.

## The second copy's own cascode and the TG (scratch runs at ss, x20)

| edit | -40 C | 27 C | 85 C |
|---|---|---|---|
| G2P joined to GXP (no TG) | 5.518 | 4.903 | 4.404 MHz |
| and the second copy under a cascode of its own (MZPC2) | 5.491 | 4.882 | 4.387 MHz; 25.904 dB |
| own cascode, the std TG (PMOS W 2, NMOS W 1, L 0.15) | 4.184 | 4.138 | 4.325 MHz |
| own cascode, lvt TG (PMOS W 4 L 0.35, NMOS W 2 L 0.15) | 5.458 | 4.838 | 4.347 MHz |
| own cascode, lvt TG W 2 / 1 | 5.412 | 4.820 | 4.345 MHz |
| own cascode, lvt TG W 8 / 4 | 5.465 | 4.823 | 4.320 MHz |
| own cascode, lvt TG W 16 / 8 | 5.448 | 4.770 | 4.255 MHz |
| own cascode, std TG W 8 / 4 | 5.388 | 4.713 | 4.345 MHz |

The TG at GX (0.76 V at ss, -40 C) is the cold corner's loss; a wide TG's own capacitance on GX
costs the hot one.

## The X stage and copies' size (scratch runs, own cascode, lvt TG W 4 / 2)

Every X stage and copy at the same W and L, nf 8; bandwidth at ss in x20 and x10:

| W / L | x20 -40 C | x20 27 C | x20 85 C | x10 85 C |
|---|---|---|---|---|
| 40 / 1 | 5.458 | 4.838 | 4.347 | 4.781 MHz |
| 36 / 0.9 | 5.623 | 5.048 | 4.576 | 4.937 MHz |
| 32 / 0.8 | 5.755 | 5.226 | 4.776 | 5.067 MHz |
| 28 / 0.7 | 5.859 | 5.375 | 4.949 | 5.173 MHz |
| 24 / 0.6 | 5.932 | 5.487 | 5.086 | 5.252 MHz |

## rx at ff, 85 C and the TG's leakage (bench follower, x10)

The schematic with W 36 L 0.9 and the lvt TG (W 4 L 0.35 / W 2): `signoff sim ... bandwidth gain
cmfb_loop follower_loop z_mirror follower --corner ff --samples 0 --schematic -j 2`: follower_rx
31.13 Ohm at 85 C (13.53 Ohm on ad6a4d1, the same command), X common mode 40 mV under Y.
Scratch runs on its ff, 85 C follower folder (rx; bandwidth at ss, 85 C in x20):

| edit | rx | bandwidth |
|---|---|---|
| X and copies back to W 40 L 1 | 29.75 Ohm | |
| W 40 L 1, no PMOS in the TG | 13.19 Ohm | |
| W 36 L 0.9, no PMOS in the TG | 14.53 Ohm | |
| W 36 L 0.9, std PMOS W 4 L 0.15, lvt NMOS W 4 | 15.04 Ohm | 4.576 MHz |
| W 36 L 0.9, std PMOS W 8 L 0.15, lvt NMOS W 4 | 15.53 Ohm | 4.572 MHz |
| W 36 L 1, std PMOS W 4 L 0.15 | 12.88 Ohm | 4.356 MHz |
| W 32 L 1, std PMOS W 4 L 0.15 | 12.07 Ohm | 4.352 MHz |
| W 34 L 0.95, std PMOS W 4 L 0.15 | 13.33 Ohm | 4.466 MHz |
| W 32 L 0.9, std PMOS W 4 L 0.25 | 13.32 Ohm | 4.540 MHz |
| W 36 L 0.9, std PMOS W 4 L 0.25 | 14.53 Ohm | 4.538 MHz |

A PMOS in the TG sits at Vgs = 0 between G2P (VDD) and GX in x10, and an lvt one, or a std one at
L 0.15, leaks into GX at ff, 85 C. The bandwidth goes with L (the stage's gm over its gate
capacitance), rx with W (a larger Vsg leaves the GX load stack more room).

## Z's common mode in x20 (bench cmfb_loop, zcm_err_mv, x20, -40 / 27 / 85 C)

| x20 remover share | tt | ss | ff |
|---|---|---|---|
| W 19.66, under the shared cascode MRPC | +11.5 / +9.5 / +8.3 | -6.1 / -8.7 / -10.8 | +25.6 / +23.9 / +23.3 |
| W 19.66, own cascode MRPC2 | -22.6 / -25.7 / -30.0 | -41.8 / -44.7 / -49.2 | -7.7 / -11.0 / -15.2 |
| W 19.2 nf 1, own cascode (scratch) | +1.4 / +0.1 / -2.3 | -14.6 / -16.0 / -18.7 | +13.5 / +12.0 / +9.9 |
| W 19.2 nf 4, own cascode (scratch) | +70.1 / +60.0 / +51.5 | +70.3 / +59.0 / +49.5 | +68.2 / +58.9 / +51.1 |
| W 8 + 8 + 3.5, own cascode (scratch) | +15.0 / +10.6 / +6.0 | +10.9 / +5.9 / +0.8 | +17.2 / +13.0 / +8.6 |
| W 8 + 8 + 3.6, own cascode (scratch) | +9.3 / +4.6 / -0.5 | +4.6 / -0.8 / -6.3 | +12.2 / +7.6 / +2.7 |
| W 8 + 8 + 3.66, own cascode (schematic, ca4d2a1) | +6.0 / +1.0 / -4.3 | +0.8 / -4.8 / -10.6 | +9.2 / +4.4 / -0.8 |
| W 8 + 8 + 1.66 and MQP2 at VCTL, own cascode (schematic, 530d22b) | +5.6 / +3.5 / +1.2 | +7.8 / +4.5 / +1.5 | +4.2 / +2.4 / +0.0 |

With W 8 + 8 + 3.66 the extracted core (6464000) held -10.0 to +10.0 mV, but the loop's gain at
1 kHz in x20 was 35.1 / 36.1 / 36.2 dB at ss, 38.8 / 39.1 / 38.7 at tt, 40.0 / 40.3 / 39.9 at ff
(row cmfb_dc_gain_x20, 40 dB, added by the review of the change, Z4). A scratch copy of those
extracted cmfb_loop runs with MRP6 at W 1.66 and a W 2 L 2 sink at VCTL on NZP2 (the switch left
out) gave 41.1 to 46.3 dB, unity gain 4.7 to 6.7 MHz and 74.1 to 80.5 deg; 530d22b draws it
with its switch.

The first two lines are the schematic (the first on W 36 L 0.9 with the lvt TG, the second with
W 34 L 0.9 and the std/lvt TG). x10 (cmfb_zcm) on ca4d2a1: +1.4 to +5.6 (tt), +1.6 to +7.8 (ss),
+1.2 to +4.2 mV (ff). The kit bins nfet_01v8 by finger width: a W 19.2 device in four fingers
of 4.8 passes a fifth less than in one.

## ca4d2a1 on the schematic

`signoff sim signoff/shoal-trim.toml bandwidth gain cmfb_loop follower_loop z_mirror follower
startup --corner C --samples 0 --schematic -j 2`; `... power --corner tt ...`: the figures are
in the commit message of ca4d2a1. The extracted core of 6464000 (the share at W 8 + 8 + 3.66)
met every row of the table below except cmfb_dc_gain_x20, which did not exist yet, with
bandwidth_x20 4.270 / 4.176 / 4.134 MHz, cmfb_zcm_x20 +6.7 / -10.0 / +10.0 mV, power_x20 0.696 mW.

## 530d22b and its redraw: the schematic and the extracted core

`signoff sim signoff/shoal-trim.toml bandwidth gain cmfb_loop follower_loop z_mirror follower
startup --corner C --samples 0 -j 2`, with --schematic (530d22b) and without, the drawn core
extracted (make layout extract on the redraw), no mismatch. Each row's worst over its conditions
(temperature -40, 27, 85 C; CM 0.8 and 1.0 V where the row has them; g20 = 1 for the _x20 rows):

| row | unit | schematic tt / ss / ff | extracted tt / ss / ff |
|---|---|---|---|
| gain | dB | 19.926 / 19.921 / 19.910 | 19.926 / 19.913 / 19.913 |
| gain_x20 | dB | 25.926 / 25.907 / 25.915 | 25.926 / 25.899 / 25.918 |
| bandwidth | MHz | 5.211 / 4.867 / 5.374 | 4.787 / 4.566 / 4.793 |
| bandwidth_x20 | MHz | 4.692 / 4.502 / 4.673 | 4.263 / 4.171 / 4.126 |
| cmfb_zcm | mV | 5.56 / 7.84 / 4.22 | 5.93 / 8.16 / 4.64 |
| cmfb_zcm_x20 | mV | 5.56 / 7.84 / 4.22 | 5.93 / 8.16 / 4.64 |
| cmfb_pm | deg | 83.2 / 84.5 / 82.1 | 83.4 / 84.6 / 82.3 |
| cmfb_pm_x20 | deg | 76.2 / 78.0 / 74.1 | 76.8 / 79.1 / 74.6 |
| cmfb_dc_gain | dB | 44.67 / 41.17 / 45.89 | 44.65 / 41.09 / 45.90 |
| cmfb_dc_gain_x20 | dB | 44.69 / 41.17 / 45.93 | 44.67 / 41.09 / 45.94 |
| CMFB unity gain, x20 | MHz | 4.75 to 6.78 | 4.47 to 6.38 |
| follower_loop_cm | deg | 74.8 / 79.7 / 66.4 | 73.8 / 79.0 / 65.1 |
| follower_loop_dm | deg | 83.9 / 82.7 / 85.6 | 83.3 / 81.9 / 85.2 |
| follower_loop_cm_x20 | deg | 71.8 / 77.7 / 62.5 | 70.5 / 76.7 / 60.9 |
| follower_loop_dm_x20 | deg | 85.6 / 84.1 / 86.8 | 85.3 / 83.7 / 86.7 |
| follower_loop_cm_force50 | deg | 74.7 / 79.6 / 66.3 | 73.7 / 79.0 / 65.0 |
| follower_loop_dm_force50 | deg | 83.1 / 81.7 / 85.0 | 82.6 / 81.0 / 84.7 |
| follower_rx | Ohm | 5.74 / 4.57 / 13.92 | 5.75 / 4.57 / 13.94 |
| follower_branch | uA | 25.5 / 27.9 / 22.3 | 25.4 / 27.9 / 22.1 |
| follower_tg | kOhm | 0.341 / 1.146 / 0.136 | 0.351 / 1.165 / 0.144 |
| gain_force50 | dB | 0.00016 / 0.00029 / 0.00016 | 0.00016 / 0.00030 / 0.00016 |
| z_copy | % | -0.037 / -0.170 / +0.026 | -0.037 / -0.176 / +0.028 |
| z_copy_x20 | % | -0.037 / -0.170 / +0.025 | -0.037 / -0.176 / +0.027 |
| z_rout | MOhm | 3.57 / 2.57 / 3.71 | 3.58 / 2.56 / 3.73 |
| z_cascode_x20 | mV | 143.7 / 89.6 / 143.4 | 143.4 / 89.0 / 143.4 |
| startup | us | 2.65 / 2.81 / 2.57 | 2.68 / 2.83 / 2.59 |
| startup, least X | V | -0.008 / -0.008 / -0.008 | -0.007 / -0.006 / -0.007 |
| startup, least Z | V | +0.006 / +0.011 / +0.006 | +0.009 / +0.013 / +0.005 |
| startup, greatest less VDD | V | -0.078 (X, ff) | -0.220 (Z, ss) |

Power and power-down, `signoff sim signoff/shoal-trim.toml power powerdown --corner tt
--samples 0 -j 2` (whole IP with the logic of main's logic-x20 merge), extracted: power 0.518 mW, power_x20 0.696 mW;
powerdown_idd 0.58 uA, powerdown_idd_x20 0.60 uA (GAIN high), the other powerdown rows met; ss
and ff not run.
On ca4d2a1's schematic: power 0.518 mW, power_x20 0.697 mW.

The copy over mismatch, `signoff sim signoff/shoal-trim.toml z_mirror --corner C --samples 20
-j 2`, extracted, on 6464000 (the copies and their row as now; the later share and switches
add devices, which moves the kit's draws): z_copy_3sigma 1.77 % (tt), 1.70 % (ss), 1.50 % (ff).

Distortion over mismatch, `signoff sim signoff/shoal-trim.toml distortion --corner ss --samples
10 -j 2`, extracted, on 6464000: HD3 -75.3 dB worst (sample 10; distortion_hd3, -60 at most,
met), HD2 -62.7 to -42.3 dB (distortion_hd2, out of reach and pending: -45.4 dB at ss before,
on other draws, since the netlist's new devices move the kit's draws). tt and ff were not run.

The drawn cell, `signoff run signoff/z_mirror.toml` (make layout): DRC zero (Magic; KLayout on one
thread), LVS matched (58 devices, 14 ports), copy_err 0.056 % worst (ss), 4,305 um2 (109.8 x
39.2 um), 794 fF of wiring. On 6464000: 50 devices, 3,884 um2, 727 fF; GXP carried 29 fF of the
cell's wiring, G2P 24 fF.
