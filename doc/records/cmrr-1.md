# cmrr, attempt 1: which mismatch moves X's common mode, and a trial on the loads' mirror

The row: DC CMRR over input CM 0.8 to 1.0 V, at least 60 dB on each of 20 mismatch samples.
`bash .ci/run` on a clean clone of 61f2b05 (2026-12-25) gave 55.80 dB at ss sample 7 and 58.18 dB
at ss sample 2 (design notes, "fdccii_follower: CMRR over new mismatch draws").

## How it was run

- Decks: that run's folders `build/signoff/shoal-trim/spec/cmrr/ss_sample_7` and `ss_sample_2`
  (ss, 1.62 V, -40 C, R and C high; seeds 7 and 2; fdccii_follower and z_mirror as their
  extracted layouts), copied and run again with `SPICE_USERINIT_DIR=<that run>/spice ngspice -b`,
  one process at a time. The copies reproduce the CI figures: 55.799 and 58.1815 dB.
- Probe deck: the bench's own deck with the control part replaced: DAC code 63 (the bench's worst
  code, 55.80 dB against 58.11 at code 0 and 56.85 at code 32), then the bench's two DC sweeps,
  then operating points at CM 0.8, 0.9 and 1.0 V (node voltages, each device's id, vds, vdsat,
  gm and delvto through `@m.xa.xcore.xf.xN.msky130_fd_pr__...[...]`). A device's draw is its
  delvto with `MC_MM_SWITCH=1` less its delvto with 0.
- One group without mismatch: copies of the kit's subcircuits sky130_fd_pr__nfet_01v8_lvt,
  nfet_01v8 and pfet_01v8_lvt (models_fet.spice) under the names `..._nomm`, with
  `MC_MM_SWITCH*AGAUSS(0,1.0,1)` replaced by `0*AGAUSS(0,1.0,1)`, included before cells.spice; the
  group's instances in the copy of cells.spice renamed to them. The AGAUSS call stays, so every
  later draw is the one it was: the delvto of z_mirror's X15, trim_dac's XMREF1 and the
  follower's X68 and X99 (when outside the group) read the same in every run, to all digits.
- Extracted names against the schematic (xschem/fdccii_follower.sch): X125 = MD1 (the loads'
  diode at PL, W 40 L 1), X68 = ML1 and X78 = ML2 (the GXP and GXN loads, W 36 L 1), X146, X50,
  X59 = MDC1, MLC1, MLC2 (their cascodes at PC), X34, X14 = MC1, MC3 (CMFF, X side, into PL),
  X21, X5 = MC2, MC4 (CMFF, Y side, into PC), X2 = the X tail MT2 (W 16 L 8 merged), X23 = the
  Y tail, X28, X46 = the CMFF X-side tails, X160 = MPC, X38, X44 = MPB1, MPB2.

## What moves X's common mode (ss sample 7, code 63)

| run (ss, seed 7, code 63) | X CM less Y CM at CM 0.8 / 0.9 / 1.0 V (mV) | X differential at 0.8 / 0.9 V (mV) | TX at CM 0.8 V (V) | CMRR 0.8-0.9 / 0.9-1.0 (dB) |
|---|---|---|---|---|
| as drawn | -69.7 / -84.8 / -87.5 | -8.879 / -8.728 | 0.156 | 55.80 / 67.43 |
| no mismatch (`MC_MM_SWITCH=0`) | +9.7 / +12.3 / +12.9 | -0.054 / -0.057 | 0.222 | 72.55 / 72.17 |
| no mismatch in the follower (all its FETs) | +9.6 / +12.4 / +13.0 | -0.058 / -0.061 | 0.221 | 72.03 / 71.78 |
| PL mirror X125, X68, X78 without | +10.9 / +13.8 / +14.5 | -6.071 / -6.084 | 0.223 | 84.34 / 78.80 |
| X68, X78 without | -12.9 / -12.7 / -12.5 | -6.093 / -6.092 | 0.203 | 74.50 / 77.67 |
| X68 without | -34.3 / -37.8 / -38.2 | -3.371 / -3.382 | 0.185 | 80.21 / 84.79 |
| X125 without | -51.4 / -59.7 / -60.9 | -8.782 / -8.692 | 0.171 | 59.72 / 70.18 |
| Y and X pairs without (X111, X107, X99, X95) | -70.7 / -85.1 / -87.5 | -2.537 / -2.470 | 0.155 | 61.44 / 68.11 |
| CMFF pairs without (X21, X34, X5, X14) | -68.3 / -83.3 / -86.0 | -8.871 / -8.726 | 0.158 | 56.13 / 67.63 |
| CMFF tails without (X28, X105, X173, X46) | -71.4 / -87.6 / -90.6 | -8.887 / -8.729 | 0.155 | 55.49 / 67.10 |
| pair tails without (X2, X23) | -70.6 / -86.5 / -89.4 | -8.912 / -8.759 | 0.156 | 55.81 / 67.36 |
| pair cascodes without (X87, X89, X93, X97) | -69.7 / -84.8 / -87.5 | -9.035 / -8.882 | 0.157 | 55.70 / 67.60 |
| load cascodes without (X146, X50, X59) | -70.7 / -86.3 / -89.0 | -8.916 / -8.760 | 0.156 | 55.56 / 67.22 |
| cascode bias without (X141, X157, X160, X38, X44, X30, X39) | -66.8 / -80.4 / -82.7 | -8.847 / -8.707 | 0.159 | 56.38 / 67.95 |

- The group is the loads' mirror at PL. Its draws in this sample (delvto, with its sigma
  10.89 mV/sqrt(W L)): X68 (ML1) +5.36 mV (+2.95 sigma), X78 (ML2) +2.76 mV (+1.52 sigma), X125
  (MD1) -1.45 mV (-0.84 sigma); positive makes these PMOS stronger. At CM 0.8 V the loads carry
  10.39 and 10.05 uA against 10.51 uA in MD1 (ratios 0.988 and 0.957; 0.909 without mismatch,
  10.41 uA against 11.45), with gm/Id 15 /V at ss, -40 C. The rest of the IP's mismatch moves
  CMRR by 0.5 dB (72.03 against 72.55 dB).
- Sample 2 is the same: ML1 +5.46 mV (+3.01 sigma), ML2 +0.42, MD1 -0.25 mV; X CM 47.7 mV below Y
  at CM 0.8 V, TX 0.176 V; without mismatch on X125, X68, X78 its CMRR goes from 58.18 to 80.17 dB
  (code 63) and X CM to +1.7 mV.

## The mechanism

1. In common mode the GX nodes take the two pair tails less the 1 uA in each of MB1 and MB2
   (20.4 uA here at CM 0.8 V). ML1 and ML2 give 5 to 9 % more current for MD1's current than
   they are sized for, so the common-mode loop balances GX only by taking current out of PL: 0.94 uA
   less in MC1 plus MC3 (10.51 against 11.45 uA).
2. That current enters at GX/PL, after the loop's error amplifier (the CMFF pairs), so the loop's
   gain does nothing to it: it is referred to the CMFF inputs through their transconductance.
   Each pair is degenerated by RDA (about 170 kOhm; it holds the common-mode loop's phase
   margin), so the two together give 0.94 uA per 79 mV, about 12 uA/V (85 kOhm); undegenerated,
   MC1 to MC4 (gm 0.13 to 0.15 mS each) would give the same 0.94 uA for about 7 mV. Hence X's
   common mode 80 mV below its place: -69.7 mV against +9.7 mV at CM 0.8 V.
3. With X 70 mV below Y at CM 0.8 V, the X pair's tail node TX falls to 0.156 V against a vdsat
   of 0.164 V (0.222 V without mismatch), and the X-side CMFF tails to 0.158 and 0.165 V: the
   X tail leaves saturation. Its current goes 11.05, 11.62, 11.75 uA at CM 0.8, 0.9, 1.0 V (+5.1 %
   from 0.8 to 0.9 V; 11.37 and 11.51 uA, +1.2 %, without mismatch).
4. The same draws put 0.33 uA more into GXP than into GXN (ML1 against ML2); the loop refers it to
   X as a differential offset through the X pair's gm: 2.81 mV of the -8.88 mV at X (-6.07 mV
   with the mirror's draws taken out). In weak inversion the X pair's gm follows its tail, so that
   part grows as the tail loses its 5 %: X's differential voltage moves 0.151 mV from CM 0.8 to
   0.9 V (0.013 mV with the mirror's draws out), which is the 1.64 mV at Z (Adm 10.08): 55.80 dB.
   From 0.9 to 1.0 V the tail is saturated again: 0.028 mV, 67.43 dB.
- Both failing samples need both parts: a common-mode error that brings TX to the edge of
  saturation and a differential error between ML1 and ML2. Over the 20 ss samples (delvto read in
  each CI folder, same probe), the mirror's common-mode error (mean of ML1 and ML2 less MD1,
  sigma 2.15 mV) and differential error (ML1 less ML2, sigma 2.57 mV) are +2.56 and +1.01 sigma
  in sample 7 and +1.48 and +1.96 sigma in sample 2; samples with one of the two near 2 sigma
  and the other small (12, 20; 9, 15) give 65.7 to 71.0 dB in the CI run. The 20 draws' standard
  deviations are 1.90 (MD1), 2.29 (ML1) and 2.46 mV (ML2) against 1.72, 1.82 and 1.82 from the
  kit's formula; 20 samples do not say more than that.

## Trials (copies of the extracted cells.spice; nothing committed)

| trial (sizes in the copy of the extracted follower; junctions as drawn) | cmrr ss s7 / s2 (dB, whole bench, codes 0, 32, 63) | s7 deck at code 63, no mismatch: Adm, CMRR 0.8-0.9 V, X CM less Y at 0.8 V | CM phase margin at ff, 85 C: x10 / x20 (deg, limit 55) | bandwidth ff x20 85 C CM 0.8 / ss x10 85 C CM 0.8 (MHz, limit 4) |
|---|---|---|---|---|
| as drawn | 55.80 / 58.18 | 9.927, 72.55 dB, +9.7 mV | 65.08 / 60.94 | 4.126 / 4.566 |
| MD1, ML1, ML2 at L 2 (W 40, 36, 36) | 65.29 / 65.54 | 9.925, 72.56 dB, +10.4 mV | 46.04 / 42.46 | 4.130 / not run |
| MD1, ML1, ML2 at L 4 | 72.83 at code 63 (s7) | 9.922, 72.60 dB, +9.6 mV | not run | not run |
| L 2 as above, Miller capacitors 15x15 um (12x12 as drawn) | 65.29 / 65.54 (DC: the capacitors do not enter) | as L 2 | 64.17 / 62.00 | 3.761 / 4.203 |
| RDA at 0.7 of its length (l 25 for 36 a segment) | 58.28 (s7) | not run | 55.96 / not run | not run |
| 10 kOhm (res_high_po_1p41, l 43) in each source of MD1, ML1, ML2; MPC W 1.5; MPB1, MPB2 L 16 | 65.86 (s7) | not run | 48.00 / 44.89 | not run |

- Commands: each a CI run folder's run.sp with `.include cells.spice` pointed at the edited copy,
  `SPICE_USERINIT_DIR=/work/ci-i12/build/signoff/shoal-trim/spice ngspice -b`; the folders
  `spec/cmrr/ss_sample_7`, `ss_sample_2`, `spec/follower_loop/ff_temp_85`, `ff_g20_1_temp_85`,
  `ss_temp_-40`, `spec/bandwidth/ff_g20_1_temp_85_vcm_0.8`, `ss_temp_85_vcm_0.8`. The unedited
  folders give the CI figures again (65.0822 and 60.936 deg, 4.1256 and 4.566 MHz). With the
  same AGAUSS sequence, a longer device keeps its unit draw and its delvto shrinks with
  1/sqrt(L); the trials are the same samples.
- L 2: the loads' mirror error halves (gm/Id 11.8 against 15.3 /V, sigma / sqrt 2): X CM -33.5 mV
  at CM 0.8 V in sample 7, TX 0.186 V. Its cost is PL: MD1 and the loads' gates double PL's
  capacitance, PL's pole falls into the common-mode loop (MD1's comment in the schematic: "small
  W*L so that PL stays a fast node"), and the margin falls by 19 deg. At ss, -40 C, CM 0.8 V the
  loads keep 0.152 V of Vds against a vdsat of 0.125 V (0.157 against 0.089 as drawn); at L 4
  (vdsat 0.17 V) they are in triode.
- Miller 15x15 on top gives the margin back, but the follower's differential loop slows with
  it (ugb 6.97 to 6.07 MHz at ff, 85 C, x10) and the x20 bandwidth falls below 4 MHz.
- Source degeneration needs PC lower (the loads had 0.04 V of Vds with the resistors alone),
  which moved MB1's current to 1.53 uA and X CM further down (-95.7 mV at CM 0.8 V, s7), and it
  cost the margin too. Not pursued.
- Not run for any trial: follower (rx), noise, startup, calibration, the tt and ff cmrr samples,
  the other 18 ss samples; no trial was drawn or extracted.

## Result

- Cause: the loads' mirror at PL (MD1 against ML1, ML2; L 1, gm/Id 15 /V) sets the common-mode
  current at GX, and the degenerated CMFF turns its error into X's common mode at 85 kOhm; at
  ss, -40 C, CM 0.8 V that takes the X tail out of saturation, and the X pair's falling gm turns
  the ML1-ML2 differential error into a CM-dependent differential offset.
- No small change meets the row without losing another: L 2 on the mirror meets 60 dB on both
  samples (65.3, 65.5 dB) but leaves the common-mode margin at 46 and 42 deg; the Miller
  capacitors that restore it take the x20 bandwidth to 3.76 MHz. A fix has to cut the mirror's
  current error without adding capacitance at PL, or give the X tail more room at CM 0.8 V, ss,
  -40 C; neither was tried here.
