# Design notes

These notes give the design of shoal-trim block by block, with the reasons for its sizes, and one
short note on each design failure met while building it: what was seen, its cause and its fix.
The runs behind them, with their tables and the attempts one by one, are kept in doc/records/,
one file a subject (listed at the end). A bench named with a corner is `signoff sim
signoff/shoal-trim.toml BENCH --corner C` on the schematic, on signoff's fixed seeds where it
has mismatch samples; "tt", "ss" and "ff" are the corners of the locked limits.

## The design

The input voltage is copied onto the X terminals by a follower, so the differential input sits
across Rx. The X stages carry that current, z_mirror copies it to the Z outputs, and Rz turns it
back into a voltage, ten times larger. Rx carries no common-mode current, and a CMFB loop holds
Z at VDD/2. A 6-bit current DAC at X trims the offset, a StrongARM latch reads Z, and sar_trim
runs the search at every enable. Every current is a copy of IBIAS, 10 uA from outside.

### fdccii_follower

Two nfet_01v8_lvt pairs, the Y pair and the X pair (W 20 L 1), work into shared lvt PMOS loads
and drive GXP and GXN, the gates of the X stages. They run 4.5 uA a side in weak inversion, so
each pair's gm follows its tail and Vx/Vy is the ratio of the Y and X tails. Every tail and CMFF
tail is therefore the same unit, four W=2 L=8 devices in parallel. W=2 makes the kit's width
bins scale them alike, which holds X's common mode on Y, and the area holds the gain's sigma to
0.8 %. lvt cascodes (W 10 L 0.5) on the pair drains keep the GX nodes' resistance, biased from a
narrow, long diode on each tail so that they follow the input common mode. The loads' lvt
cascodes (L 2) are biased from their own diode PC, which leaves the loads 0.2 to 0.25 V and
holds rx within 15 Ohm on the weak branch at ff.

The CMFF pairs (W 20 L 1, 5 uA a side) hold the common mode of the loads and of X. Their 170 kOhm
of degeneration puts the common-mode loop's unity gain at 3 to 5 MHz, below the X node's pole
with 1 pF of wiring. The 12x12 um Miller capacitors are cross-coupled (GXP to XN, GXN to XP)
with 9 kOhm nulling resistors, so they act as Miller capacitors in common mode while the
differential loop stays fast. The input transmission gates are lvt (n W 10 L 0.15, p W 20
L 0.35), since standard devices would both be in weak inversion at ss, 1.62 V, -40 C. The X
pair's and the CMFF's X-side gates are the sense ports XSP and XSN.

### z_mirror

Each side has a class-A X stage, pfet_01v8_lvt W 34 L 0.9 (eight fingers), on a 40 uA sink at VBN
(two W=8 L=2, 0.4 um per uA) with its cascode at VBNC. lvt gives the main device about 0.2 V of
saturation voltage under the 0.3 to 0.4 V that its standard cascode (W 40 L 0.5 at VBPC) leaves
it. L 0.9 rather than 1 is for the follower's loop, which the X stage and its copies load at GX
(their gm over gate capacitance goes as 1/L^2), and W 34 keeps the Vsg at the least branch
current above the GX load stack at ff hot (rx 13.9 Ohm there; see "z_mirror: GX's load in x20").
The Z copy has the same size and fingers, so the copy error stays within -0.17 to +0.03 %
without mismatch. Over mismatch its 3 sigma reached 1.71 % at W 40 L 1 (ss, make test of 09fe8cc),
above the budget's 1 %, because larger gates would load GX (see "z_mirror: the X-to-Z copy over
mismatch"). The common-mode remover takes a fixed 44.15 uA (the X-branch 40 uA plus the DAC's
9.15 uA less the 5 uA left to the CMFB) and a control sink the size of the cmfb_amp's VCTL
diode, both under one cascode, so the Z output resistance stays above 2 MOhm.

For x20 (G20 = 1) each side has a second copy, MZP2/MZN2, the first again under a cascode of its
own, with its gate switched to GX by a transmission gate (lvt NMOS W 4 L 0.15, std PMOS W 4
L 0.25, about 1.8 kOhm) or held at VDD, and a second remover share, the first again (W 8 + 8 +
1.66 at VBN and a control sink W 2 at VCTL, each gate switched to VSS in x10) under a cascode of
its own, so that Z's common mode in x20 sits where it sits in x10 and the CMFB loop's
transconductance doubles as Z's common-mode resistance halves. The X stage and both copies of a side stand in one
common-centroid row, Z2 Z X X Z Z2. The Z cascodes then carry one copy's current each, and the
least VSD - VSDsat of the copies and the cascodes is 89 mV (ss, -40 C, Z at VDD/2 -+150 mV; row
z_cascode_x20, extracted core).

### trim_dac

63 unit nfet_01v8 sinks of W 1.2 L 20 in binary groups 1 to 32, each group steered to XP (bit 1)
or XN (bit 0), with a cascode (W 8 L 0.5) on each X line for an output resistance above 20 MOhm.
The reference is 32 devices of W 1.2 L 18.4 fed by IREFD, 10 uA. The ratio is set by length
because the kit's width bins break a W ratio, and the kit has no nfet_01v8 model above L 20.
The unit is 10 uA x (1/20)/(32/18.4), 0.29 uA (0.281 uA measured at tt by the model check),
which gives a step of about 0.56 mV at the input with Rx at 2.0 kOhm and a range of about
+-17.7 mV at tt. L 18.4 rather than 18.8 keeps the step under 0.66 mV at ss, 1.98 V, 85 C with
the resistors high. Thirty-two reference devices and 10 uA charge the 64 unit gates (about
12 pF) within the start-up budget. The half-step cell is one whole unit, sunk from XN while
CAL = 1. A code step moves one unit from XN to XP, which changes I(XP) - I(XN) by two units, so
one unit on one side is half a step. The code inverters are at L 0.5 for low leakage with the
reference off.

### cmfb_amp

Two lvt pairs (W 10 L 0.5, weak inversion) sense ZP and ZN on their gates against VREF, the
midpoint of eight identical res_high_po units (75 kOhm each, 3 uA). Nothing resistive loads Z.
Each pair is degenerated by 140 kOhm (7.7 uS, linear over +-0.15 V). The split tails come from a
local moderate-inversion diode and need about 0.1 V, so the pairs keep working with Z down to
0.66 V at ss. The loads are lvt, and a cascoded x4 copy feeds the VCTL diode (W 2 L 2, 5 uA at
balance), which z_mirror's control sinks copy. It draws 11.6 uA plus 3.0 uA for the divider.

### strongarm_latch

The input pair is nfet_01v8 W 40 L 2 (80 um2) behind a weak tail (W 1 L 0.5), so the pair sits
near weak inversion and integrates with a high gm/Id. Its own threshold mismatch is then the
offset: 0.67 to 0.69 mV sigma against the budget's 0.8. The cross-coupled NMOS are W 8 L 1 and
the PMOS W 4 L 1. The reset switches on pm and pn are W 1 L 1, since they still conduct on the
strobe's rising edge, and at L 0.15 their mismatch gave 0.53 mV of offset sigma. Equal inverters
on both outputs feed a NOR SR latch, so neither output is loaded by the latch's state. A larger
input pair would exceed the 0.15 pF that the latch may put on Z.

### bias_gen

IBIAS flows into a W=4 L=2 NMOS diode, VBN. IREFD, 10 uA, is four copies of a W 4 L 4 PMOS
mirror. VBNC comes from two W 1 L 8.3 diodes at 2.5 uA each, and VBPC from six W 2 L 15 diodes fed
with 7.5 uA, so that both hold within 1 % while the x20 z_mirror's cascodes kick them at start-up. The 2.5 uA sink is
W=2 L=4.15 because that size gives 2.51 uA at every corner. With EN low a switch shunts the
forced IBIAS to VSS and every bias gate is clamped to its off rail.

### gain_res

Rx is nine res_high_po units (w 5.73 um, L 34 um), three strings of three in parallel, 2.0 kOhm.
Rz is ten such units in series, 20.0 kOhm. All nineteen are alike and interleaved, so Rz/Rx
matches to 0.16 % at 3 sigma against the budget's 0.3 %. The user places gain_res beside the IP.

### sar_trim

SystemVerilog, synthesised by Yosys to sky130_fd_sc_hd and routed by the kit's stock OpenROAD
flow. The cycle count is a Gray code reset to zero, and TRIM[5] and CAL are stored inverted, so
every flip-flop resets to 0 (21 dfrtp and one dfrtn) and each step changes one bit. LCLK is the
XOR of two flip-flops clocked on opposite edges, so it has no glitch. The sequence is 19
cycles: after the six bit cycles, cycle 17 is the clamp test, used only at 000000 (strobe again)
and 111111 (HALFP = 1, the half-step cell to XP, which stands for code 64, and strobe), and the
edge that ends it sets SAT when the null lies beyond that end. GAIN passes two flip-flops, gs1
and G20. A change of the synchronised GAIN clears the EN synchroniser too, so that the whole
19-cycle sequence runs again and DONE returns at the 21st rising edge after the GAIN edge.
G20 takes gs1 only on an edge that finds the DONE register low, one cycle after a restart
cleared it, so the DONE pin, the register gated by GAIN = G20, cannot pulse high at the restart:
the gate that makes it sees G20 move only while its other input is already low. The pin's path
from GAIN is combinational, so DONE falls within a gate delay of a GAIN edge with the clock
stopped (design review M4), and the flow declares it unclocked.

### The levels above

fdccii_core is the follower and z_mirror, the drawn core. shoal_analog adds bias_gen, cmfb_amp,
trim_dac and the latch, with CAL, D[5:0], LCLK and COMP as pins, so that DC, AC and noise
benches set CAL = 0, LCLK = 0 and a code directly. It brings out both ends of the CMFB loop,
VCTL (the cmfb_amp's output) and VCTLZ (the core's control input). shoal_trim joins them, and so
does every bench but cmfb_loop, which breaks the loop there, so no source stands inside the IP.
XSP and XSN are the follower's sense inputs. The user joins each to its force pin, XP or XN, at
the Rx terminal of gain_res, so the wiring between the X stages and Rx sits inside the
follower's loop and adds nothing to Rx. With 50 Ohm in each force line the gain moves by at most
0.0003 dB (row gain_force50), where the same wire with the sense at the IP's pins takes 0.41 to
0.43 dB off it at tt, and the follower's differential margin loses at most 0.75 deg
(doc/records/force50.md). shoal_trim is shoal_analog with sar_trim and a kit clock buffer.

### The drawn core

- layout/fdccii_follower.tcl and layout/z_mirror.tcl (make layout): the Y and X pairs in one
  common-centroid row M1 M2 M3 M4 M4 M3 M2 M1 with dummies, the CMFF devices the same way, the 32
  tail devices interdigitated in pairs symmetric about the array's centre, each X stage and its
  two Z copies in one common-centroid row (halves of four fingers, Z2 Z X X Z Z2), their cascodes
  in the same order in the row under it, each X sink beside its Z remover with the x20 remover
  share beyond, the x20 switches beyond the rows' ends, guard rings and dummies.
  `signoff run signoff/fdccii_follower.toml` and `signoff run signoff/z_mirror.toml` (make
  layout): DRC zero in KLayout's and Magic's rules, LVS matched, 25,840 um2 and 1,890 fF of
  wiring (follower), 4,305 um2 and 794 fF (z_mirror, 58 devices; 2,314 um2 and 422 fF before
  the x20 parts were drawn).
- The extracted follower carries 86 to 165 fF on its inner nets (PC 165, PL 113, GXP 99) against
  the 20 fF wire loads of the schematic; bench bandwidth on the extracted core at ss: 4.55 MHz at
  85 C and CM 0.8 V, against 4.84 MHz on the schematic without wire loads.
- The benches simulate the drawn cells as written by scripts/extract_merged.tcl (make extract),
  each finger set merged into one device.

### The model

model/shoal_trim_model.sv is a real-number model of shoal_analog, run with the RTL search. Bench
model_check (`make model-check CORNER=C`) sets its parameters at the corner from four short decks
on the blocks, then runs the model in Icarus beside bench gain's 1 kHz point on the transistors.
The model reads 0.02 to 0.04 dB high, about what the Z output resistance takes from Rz, which it
leaves out (doc/records/model_check.md).

The same bench sweeps the model over the 64 codes and prints its own trim range and largest step,
which the rows model_trim_range and model_trim_step hold to the DAC's limits. The dac deck takes
the unit from code 011111, the lower 31 units, so that an MSB group out of weight shows in
DNL_MSB and in the model's step at 100000. With `signoff sim signoff/shoal-trim.toml model_check
--corner C` at tt, ss and ff and -40, 27 and 85 C, no mismatch, the model reads 0.5 to 0.9 %
above bench trim_dac: 15.52 mV least range (ff, -40 C) and 0.636 mV largest step (ss, 85 C). The
planted fault dac_msb_length, the MSB group's units drawn at the reference's length, fails the
model's step row at every point (doc/records/model_check.md).

In x20 (G20 = 1) the model's gain is FOL_RATIO x COPY_RATIO_X20 x RZ_RX, with COPY_RATIO_X20
from the same core deck run with G20 = 1, and bench model_check compares it with the
transistors' gain at 1 kHz and 10 mV peak (row model_gain_x20). The DAC acts at X, so the
input-referred trim is the same in both modes, and the latch's trip point, in output volts,
halves at the input by itself. HALFP steers the half-step cell to XP while CAL = 1. The bench
also calibrates the model a tenth of the way inside and beyond either end of its own trim range
(the ends worked out from the model at CAL = 1 and HALFP 0 or 1) and counts the right codes and
SAT (rows model_sat_inside and model_sat_beyond).

## Design failures

### gain_res: one Rx unit matched Rz/Rx to 0.62 % at 3 sigma

- Seen: `signoff sim signoff/shoal-trim.toml gain_res --corner tt --samples 20` gave Rz/Rx
  within 0.62 % at 3 sigma about the mean, against the 0.3 % of the architecture (Budgets, gain),
  with Rx one res_high_po unit (w 5.73 um, L 34 um) and Rz ten such units in series.
- Cause: the single Rx unit carries the ratio's spread (0.17 % sigma per unit in the kit's
  mismatch model; Rz's ten units average theirs down to about 0.05 %).
- Fix: Rx as nine units, three strings of three in parallel (still 2.0 kOhm); the same run gives
  0.16 % at 3 sigma.

### fdccii_follower: differential loop gain of about 13

- Seen: bench follower, tt: Vx/Vy 0.927 with uncascoded pair drains.
- Cause: two pair drains and a load on each GX node gave about 300 kOhm there.
- Fix: lvt cascodes on the pairs, biased from a diode on each tail so that they follow the input
  common mode, and cascoded loads: Vx/Vy 0.9987 at tt.

### fdccii_follower: load cascodes at VBPC in triode on the weak branch

- Seen: bench follower, tt and ss: rx 19 to 45 Ohm.
- Cause: VBPC follows a standard pfet threshold (about 1 V) while GX follows the lvt X stage.
- Fix: a local lvt bias PC for the load cascodes, from the CMFF pairs' Y-side current.

### fdccii_follower: the common-mode loop unstable (second review, case 1)

- Seen: bench follower_loop, tt: common-mode phase margin -6 to -14 deg once the differential
  loop was fast; later 44 deg at ff.
- Cause: in common mode Rx carries no current, so the X node sees only the cascoded stage's
  output resistance, and its pole falls on top of the GX pole, as the second review predicted.
- Fix: degenerate the CMFF pairs (about 170 kOhm between their sources), a larger Miller
  capacitor with a nulling resistor, and the Miller capacitors cross-coupled (GXP to XN, GXN to
  XP), which are ordinary Miller capacitors in common mode but speed the differential loop. Now
  62.5 deg worst (ff, 85 C, 0 to 1 pF of wiring a side) with a real break at the X-pair gates.

### fdccii_follower: X common-mode offset and gain error from unequal tails

- Seen: bench follower, tt and ss: X 47 to 106 mV above Y, 1 - Vx/Vy 1.2 to 2 %.
- Cause: the kit's width bins: W=4 tails and W=2 CMFF tails gave different current per um
  (9.73 uA against 2 x 4.51 uA at tt); the degenerated CMFF turned the shortfall into offset.
- Fix: every tail from the same W=2 L=2 unit; offset -12 to -22 mV, Vx/Vy 0.997 to 0.999.

### fdccii_follower and z_mirror: X stage at the edge of saturation

- Seen: bench z_mirror, ss: Z output resistance 1.95 MOhm (limit 2); bench follower, ff: rx
  17 Ohm on the 23 uA branch.
- Cause: the standard cascode left the main PMOS 0.27 to 0.36 V against a saturation voltage of
  0.23 to 0.33 V; the load cascode had about 0.2 V.
- Fix: X stage and Z copy lvt W=40 L=1 with W=40 cascodes; load cascodes W=80 L=2. Rout 3.8 to
  4.6 MOhm, rx 11.3 Ohm at ff. An X stage at L=0.5 was tried and dropped: at ff hot its Vsg fell
  to 0.36 V and rx rose to 141 Ohm.

### fdccii_follower: a start-up deadlock at ss

- Seen: bench calibration at ss, every one of 10 seeds: after EN rose, XP and XN fell to about
  10 mV and crept up, so the search ran on a dead amplifier. The DC benches at ss were fine,
  since their operating point starts from the solver, not from power-down.
- Cause: the sinks at VBN pull X down before the follower's loop runs. With X low the X-side CMFF
  devices are off, so the load diode PL carries nothing, and the pair cascodes' bias diodes (MB1,
  MB2) were fed from PL too, so the cascodes went off and the pairs lost their hold on GX.
- Fix: MPB1 and MPB2 (W=4 L=8, about 1 uA) mirror PC, the Y-side CMFF diode, which carries
  current whenever the input is there. At balance PL and PC carry the same current, so the
  operating point stays. X now reaches Y within 1 us of EN at ss
  (doc/records/follower_startup.md).

### fdccii_follower: gain spread over mismatch from the pair tails

- Seen: a DC differential gain deck on shoal_analog at ss over 20 samples: 19.64 to 20.32 dB,
  sigma 0.172 dB (2.0 %).
- Cause: the Y and X pairs run in weak inversion, where each pair's gm follows its tail current,
  so Vx/Vy is the ratio of the two tails; each tail was two W=2 L=2 devices at VBN. Larger X and
  Z PMOS did not help (doc/records/gain_spread.md).
- Fix: every tail and CMFF tail unit as four W=2 L=8 devices in parallel: 19.86 to 20.14 dB,
  sigma 0.070 dB (0.8 %).

### fdccii_follower: bandwidth margin before drawing

- Seen: bench bandwidth with 80 fF more on each GX node and 100 fF more on each Z output (a
  scratch copy of the deck), ss: 4.21 MHz at 85 C and CM 0.8 V, 5 % over the limit.
- Cause: the follower's differential loop sets the bandwidth when hot, and it was overcompensated
  (bench follower_loop, ff: 88 to 90 deg).
- Fix: Miller capacitors 12x12 um in place of 14x14: the same scratch bench gives 4.42 MHz, and
  the common-mode loop keeps 63.9 deg worst (ff, 85 C). 10x10 gave 4.60 MHz but 48.2 deg.
  On the extracted core (bench bandwidth, ss): 4.55 MHz worst.

### z_mirror: the X-to-Z copy over mismatch (three attempts, out of reach here)

- Seen: bench z_mirror, `signoff sim ... z_mirror --corner ss --samples 20`: copy error -1.74 to
  +0.92 %, sigma 0.66 %, so 3 sigma is 2.0 % against the 1 % of the gain budget.
- Cause: the Vth and beta mismatch of MXP against MZP (and MXN against MZN), lvt W=40 L=1. The
  four X and Z gates load GX, where the follower's loop sets the bandwidth, so at the present
  pair current the copy's 3 sigma and the bandwidth cannot both be met: four times the area
  meets 1 % and takes the bandwidth to 2.83 MHz.
- Not fixed: the X stages stay at W=40 L=1. A follower with about four times the pair current
  could drive the larger gates; it was not tried. The gain over 20 samples at every corner (row
  gain_mismatch) carries the copy's spread with margin, and the own row z_copy_3sigma stays
  unmet and listed, with its three attempts in doc/records/z_copy_3sigma-1.md, -2.md and -3.md.
- For x20 the X stages and copies went to W 34 L 0.9 (see "z_mirror: GX's load in x20"), 78 % of
  the area, and the three stand in one common-centroid row: 3 sigma 1.77 % (tt), 1.70 % (ss) and
  1.50 % (ff) over 20 samples (`signoff sim signoff/shoal-trim.toml z_mirror --corner C
  --samples 20 -j 2`, core extracted), within the spread of a 20-sample estimate of the 1.71 %
  before (about 16 % on a sigma).

### fdccii_follower: second harmonic over mismatch (three attempts, out of reach here)

- Seen: bench distortion (shoal_analog, 1 kOhm a side, 2 pF loads, 20 mV peak differential at
  10 kHz, CAL = 0 at the code that nulls the sample's offset, found in the deck). Without mismatch
  the schematic reads HD2 -107.7, -104.1 and -101.2 dB and HD3 -82.9, -80.6 and -76.4 dB at tt, ss
  and ff (`signoff sim signoff/shoal-trim.toml distortion --corner C --samples 0 --schematic`): a
  step of one 2000th of a period and reltol 1e-5 are fine enough for figures far below the -60 dB
  of the row. Over 10 samples HD2 is -61.2 to -43.5 dB at ss on the schematic (the same command
  with `--samples 10`, on 93d592b); the extracted
  figures are in the pending list. HD3 stays below -76 dB.
- Cause: `python3 scripts/hd2_sensitivity.py build/signoff/dist-tt-sch/spec/distortion/tt` (3 mV
  on the gates of one group at a time, tt, no mismatch): either load ML1 or ML2 -49.1 dB; the
  load cascodes -71.7, the X stages -70.7, the Z copies -71.0 dB; the X and Z cascodes -86.0 and
  -85.6; the Y pair -92.9 and -96.2, its cascodes -98; the X pair -116.1; every other group
  -99 dB or less. A load mismatch is a current offset at GX, which the Y and X pairs, in weak
  inversion, can only cancel at a point of their curved transfer: with vXd = f^-1(f(vYd) - d), the
  even term is 3 a3 d / a1^2, the pair's curvature times the offset referred to its input. The
  trim acts at X, after the follower, and nulls the offset, not this. The kit gives pfet_01v8_lvt
  10.9 mV um of threshold mismatch, so ML1 and ML2 (W=36 L=1) differ by 2.6 mV at one sigma.
- Not fixed: three attempts (doc/records/distortion-1.md, -2.md, -3.md). Degenerating the pairs
  divides their Gm, and with it the follower's loop gain (follower_rx over 15 Ohm at ff) and its
  crossover (bandwidth 3.5 MHz at ss with 20 kOhm). Larger loads need headroom that the load stack
  does not have at ff (all it has is the lvt X stage's 0.5 V source-gate voltage) and load PL,
  where the common-mode margin falls under 55 degrees. Standard-threshold loads (5.86 mV um) meet
  the row on the schematic but leave the CMFF pairs under PL no headroom at ss, -40 C. Running
  the pairs at more current is what the power left for the x20 setting would have to pay for. The
  row distortion_hd2 stays unmet and listed with its best figures; closing it needs a change to
  the architecture with a review of its own, for example the trim current taken to the folding
  node, where it would null the load mismatch at its source, or a common-mode feed-forward that
  does not hang below the loads' gate.
- The whole IP after its own calibration (`make distortion-ip CORNER=tt SEED=7`, outside CI,
  doc/records/distortion_ip.md): HD2 -47.0 and -56.6 dB, HD3 -84.7 and -91.7 dB on its two
  samples: the same error, which the calibration leaves.

### z_mirror: XP and XN below VSS when EN rises

- Seen: bench startup on the extracted core, with the least and greatest XP, XN, ZP and ZN from
  each EN rise until settled (rows startup_xp_min to startup_zn_max), before the fix: XP and XN
  fell to -0.07 to -0.10 V at the second start of the bench (EN low for 1 us, then high) at every
  corner and temperature, -0.102 V at tt, -40 C, past the rows' -0.1 V. At the first start, after
  the VDD ramp, X starts near 1.1 V (tt) and stays above 0.17 V. bias_gen's bench had shown -0.27
  V with an earlier extraction (Extraction: junction areas of one finger on a merged device).
- Cause: with EN low nothing drives X, and it leaks to VSS. When EN rises, VBN is up within about
  0.2 us and the follower's tails pull GXP and GXN down from VDD. Until GX is a threshold below VDD
  the X stage sources nothing, and the Miller capacitor (GXP to XN, GXN to XP) carries that fall
  into an X that nothing holds, until the n+ drains on X conduct. Reordering the biases does not
  help: a scratch copy of the tt, 27 C deck with VBPC held at VSS in power-down, so that the X
  stages' cascodes were already on at EN, still gave -0.088 V (-0.097 V without), since the dead
  zone is the X stage's own threshold.
- Fix: a clamp on each X node in z_mirror, nfet_01v8 W=4 L=2 (the VBN diode's size) with drain at
  VDD, gate at VBN and source at X. From VBN's rise it sources up to IBIAS into X while X is below
  VBN less a threshold, several times the Miller current. In the same scratch deck W=1, 2 and 4
  gave -0.010, -0.005 and -0.005 V. With X at 0.77 V or above its body effect holds it off: 0.3 aA
  at -40 C, 0.3 fA at 27 C and 16 to 20 fA at 85 C, every corner (the clamps' drain current at the
  operating point of a scratch copy of the startup deck with EN high and the input common mode at
  0.77 V, X at 0.776 to 0.784 V, on the extracted core). Drawn beyond the ends of the cascode row,
  one a side, mirrored: `signoff run signoff/z_mirror.toml` gives DRC zero in KLayout's and
  Magic's rules, LVS matched (26 devices), 2,314 um2 as before and 421.7 fF of wiring (412 fF
  before).
- Runs: `signoff sim signoff/shoal-trim.toml startup --corner C --samples 0` on 31e39a5 (no mismatch), the
  least of each node and its greatest less VDD, over -40, 27 and 85 C and both starts:

  | corner | XP, XN least | before | ZP, ZN least | greatest less VDD (every node) |
  |---|---|---|---|---|
  | tt | -0.007 V | -0.102 V | +0.003 V | -0.221 V (-0.221 before) |
  | ss | -0.004 V | -0.096 V | +0.005 V | -0.213 V (-0.210 before) |
  | ff | -0.007 V | -0.094 V | +0.002 V | -0.215 V (-0.223 before) |

  X now stops where it stood when EN rose. At ff, 85 C X's first start reaches VDD less 0.215 V
  (0.42 V under VDD before): X floats in power-down, and the clamp's leakage from VDD lifts it to
  1.45 V during the VDD ramp. Settling is unchanged (2.68, 2.84 and 2.59 us worst).
- The other benches before and after (gain, bandwidth, noise, follower_loop, powerdown,
  calibration) are in doc/records/startup_clamp.md: none moved beyond its fourth digit, and the
  offsets after calibration moved only as every mismatch sample became a new draw.

### z_mirror: the x20 copy under the shared cascode

- Seen: bench bandwidth on the plain x20 parts (ad6a4d1), ss, -40 C, x20: 25.08 dB at 1 kHz
  (gain_x20 wants 25.52 to 26.52), and Z's common mode 94 mV under VDD/2 with the VCTL sink at
  0.39 uA of its 5 (`op` in a scratch copy of that run).
- Cause: the second copy shared the first one's cascode, which then carried twice the current.
  Its larger Vsg left the copies 40 mV less VSD than the X stage (0.220 V against 0.262 V), so
  each copy carried 48.4 uA against MXP's 50.2 uA at 0.948 of its gm, and the copies' signal
  current split between their own output conductance, doubled, and the cascode's input: 0.90 of
  the gain in all. The fixed remover shares, sized to the X-branch current, then took
  more than the copies gave, and VCTL had nothing left to trim.
- Fix: the second copy under a cascode of its own (MZPC2/MZNC2, as MZPC), so each copy is the X
  branch again: 25.90 dB at ss, -40 C (scratch), 25.908 to 25.951 dB over the gain bench's
  conditions at ss on ca4d2a1. The architecture's text (Modes, Second gain setting) still says
  the second copy's drain joins SZP/SZN under the same cascode. Runs: doc/records/z_mirror_x20.md.

### z_mirror: the x20 copy's switch at ss cold and at ff hot

- Seen: with the own cascode, bench bandwidth at ss in x20 (scratch): 4.18 MHz at -40 C against
  5.49 MHz with the copy's gate tied to GX, through the planned TG of standard devices (PMOS
  W 2, NMOS W 1, L 0.15). An lvt TG restored it (5.46 MHz), but then bench follower at ff, 85 C
  in x10 gave rx 31.1 Ohm (row follower_rx, 15 at most; 13.5 Ohm on ad6a4d1) and X's common mode
  40 mV under Y.
- Cause: at ss, -40 C GX sits at 0.76 V, where a standard NMOS and PMOS are both near off, and the
  second copy's gate then lags GX. In x10 the TG's PMOS sits at Vgs = 0 between G2P (held at VDD)
  and GX, and an lvt one leaks into GX, the follower's high-resistance node, at ff hot; so does a
  standard one at L 0.15, less (rx 15.04 Ohm at W 4).
- Fix: lvt NMOS W 4 L 0.15 for the low end, standard PMOS W 4 at L 0.25, whose leakage no longer
  shows (rx as without a PMOS); about 1.8 kOhm against the copy's 0.15 pF of gate at ss, -40 C
  and at ff, 85 C. The pull-up MOF at L 0.25 too, since it leaks into GX in x20.

### z_mirror: GX's load in x20

- Seen: bench bandwidth at ss, 85 C, CM 0.8 V in x20 with the own cascode and a good TG (scratch):
  4.35 MHz, against 4.78 MHz in x10; the extracted core loses 6 to 12 % against the schematic.
- Cause: in x20 three X and Z gates of W 40 L 1 load each GX, where the follower's loop sets the
  bandwidth when hot. What counts is the stage's gm over its gate capacitance, which goes as
  1/L^2 at a given current: W 36 L 0.9 gave 4.58 MHz, W 32 L 0.8 4.78 MHz, and W alone changed
  little. A smaller W/L raises the stage's Vsg, which the GX load stack needs at ff hot: W 36
  L 0.9 gave rx 14.53 Ohm at ff, 85 C, W 30 L 0.8 16.2 Ohm.
- Fix: X stages and copies W 34 L 0.9 (area 31 um2 against 40): 4.50 MHz at ss and 4.67 MHz at
  ff (85 C, CM 0.8 V) on the schematic, 4.17 and 4.13 MHz on the extracted core; rx 13.9 Ohm at
  ff, 85 C. The copy's sigma grows by the square root of the area ratio, 14 %.

### z_mirror: Z's common mode in x20

- Seen: bench cmfb_loop in x20 on the schematic: Z's common mode 23 to 26 mV above VDD/2 at ff
  (row cmfb_zcm_x20, +-20 mV) with the planned x20 remover share, one W 19.66 L 2 device under
  the shared NMOS cascode; 22 to 49 mV under it once the share had a cascode of its own. With the
  share as W 8 + 8 + 3.66 (the X sinks and the DAC's 9.15 uA) under its own cascode, Z held
  -10.0 to +10.0 mV on the extracted core (6464000), but the loop's gain at 1 kHz was 35.1 dB at
  ss, -40 C and 38.7 to 40.3 dB elsewhere (row cmfb_dc_gain_x20, 40 dB at least, from the
  review of the change, Z4).
- Cause: VCTL trims only the difference between the copies and the fixed shares, and the loop
  holds Z within about 25 mV per uA of that difference's change from its 5 uA. Under the shared
  cascode, at twice the current, the fixed shares lost 0.8 uA at ff to their lower drain
  voltage. Under its own cascode the W 19.66 share stood for the X-branch current, but it did
  not track it over the corners as the W 8 sinks do, and a W 19.2 device spread Z over -19 to
  +14 mV; the kit bins by finger width, so the split into fingers is not free either (the same
  W in four fingers passed a fifth less). And with one control sink a side, x20 halves Z's
  common-mode resistance (two copies and two shares) while the loop's transconductance stays.
- Fix: the x20 share as the x10 remover again, W 8 + 8 + 1.66 at VBN (MRP4..6) and a control
  sink MQP2 at VCTL, each gate switched to VSS in x10, under a cascode of its own (MRPC2): Z's
  common mode in x20 is the x10 one within 0.1 mV (+4.6 to +8.2 mV worst a corner on the
  extracted core), and the loop gain is x10's within 0.1 dB (41.09 dB worst, ss, -40 C). The
  loop's unity gain about doubles, and cmfb_pm_x20 (55 deg at least) is met at every corner
  (the README's Results). Runs: doc/records/z_mirror_x20.md.

### z_mirror: the Z cascode figure on the extracted cell

- Seen: the first run of bench z_mirror on the redrawn, extracted core gave no figure at any
  corner: "singular matrix: check node xa.xcore.xz.szn2", then no operating point.
- Cause: the new figure z_cascode_margin_mv reads the copies' and cascodes' VSDsat on replicas
  driven by ideal sources from the cell's inner nets (an extracted cell's devices are renumbered,
  so the cell's own cannot be read), and the extraction named those nets after Magic's shapes:
  the sources copied floating nodes.
- Fix: the layout labels the probed nets with the schematic's names (SZP, SZP2, NZP, NZP2, G2P and
  the N side), as the follower's layout labels YP and YN.

### bias_gen: IREFD 19 % low, and the bias collapsing at ss

- Seen: bench bias_gen, tt: IREFD 2.02 uA (2.5 wanted); ss: IREFD 1.53 uA, VBNC -97 mV.
- Cause: the kit's width bins break a W-ratio mirror away from W=4; and IREFD and the VBNC feed
  were copies of the VBPC diode, which has no headroom at ss.
- Fix: W=2 L=4.15 for the IREFD copy (2.51 uA at every corner); a separate low-overdrive PMOS
  diode (W=4 L=4) for IREFD and the VBNC feed.

### bias_gen: VBPC as defined cannot be built at ss

- Seen: bench bias_gen, ss: VBPC 0.089 V where its definition (a pfet_01v8 W=2 L=2 diode at
  10 uA) gives 0.021 V: Vsg 1.60 V of a 1.62 V supply, so no current source can feed it.
- Cause: the definition, not the circuit. The core does not rest on VBPC's exact value (the
  follower makes its own lvt cascode bias).
- Left as it is; the row that would bind it does not exist, and the core meets its figures at ss.

### bias_gen: VBPC settled in 2.0 us with its real loads

- Seen: bench bias_gen, now loaded by the blocks it feeds, ss, 85 C: every bias within 1 % after
  2.0007 us (row bias_settle, limit 2 us); VBPC was the last.
- Cause: VBPC drives 160 um of cascode gates from 1.25 uA.
- Fix: MNP and MPD as four devices each, 5 uA: 1.27 us at ss, 85 C.

### bias_gen: VBNC and VBPC kicked past 2 us by the x20 cascodes

- Seen: row bias_settle on 61f2b05 (CI, the core extracted): 2.047 us at ss, 85 C, 2.042 at
  ss, 27 C, 2.013 at tt, 85 C (limit 2; 1.88 before x20). Split by bias in a scratch copy of the
  run folder (`signoff sim signoff/shoal-trim.toml bias_gen --corner ss`, 85 C, with the
  bench's tsn, tsc and tsp printed): VBN 0.62 us, VBNC 2.05 us, VBPC 2.01 us.
- Cause: not the slew of the bias nodes (VBNC is within 2 % of its value 0.9 us after EN) but the core's
  start-up. ZP and ZN ride up to 1.3 V before the cmfb_amp's VCTL wakes (1.7 us after EN at ss,
  85 C), then fall back to 0.82 V. Z couples into VBNC through the four W 40 L 1 remover
  cascodes, in triode while Z is low (VBNC 90 mV high 1.2 us after EN, nine times its 1 %
  band), and into VBPC through the four W 40 L 0.5 Z cascodes as Z falls (21 mV low 1.9 us
  after EN, 1.45 bands). The x20 copies doubled that coupling. The kick is slow against the
  node's time constant, so its size is the diode's 1/gm times the coupled current.
- Fix: twice the VBNC current (MPC2, MND2: 5 uA in two units of the old size, so VBNC keeps its
  value) and 1.5 times the VBPC current (MNP5, MNP6, MPD5, MPD6: six units, 7.5 uA).
  `signoff sim signoff/shoal-trim.toml bias_gen --corner C --samples 0 -j 2` (core extracted,
  no mismatch), worst of -40, 27 and 85 C: 1.955 us at tt (85 C; 1.952 at 27 C), 1.421 at ss
  (85 C), 1.853 at ff (27 C). vbn_v, vbnc_v, vbpc_v and irefd_ua are unchanged to the fourth
  digit. Supply of the block with IBIAS (itot_ua) at tt, 27 C: 34.69 uA, up from 29.76.
- Left: the margin at tt and ff is thin (45 ns). The VBPC kick scales as one over its current
  (ss, 85 C: 1.45 bands at four units, 0.97 at six, 0.74 at eight), and eight units (+7.5 uA
  in all) still gave 1.93 us at tt, 27 C: current buys little, since the kick lands 1.7 to
  1.9 us after EN, when the core's CMFB loop first pulls Z back. A faster CMFB start-up in
  the core, outside bias_gen, would move it. The +4.9 uA at tt takes bias_gen over its 20 uA
  line in the architecture's budget table (about 25 uA with IBIAS, IREFD apart).

### cmfb_amp: inputs in triode and a skewed VCTL current

- Seen: bench cmfb_amp, ss: node A at 0.40 V and the pairs in triode; differential error of the
  VCTL current 8 to 10 % at +-0.3 V; VCTL current at balance +15 % (tt) and +30 % (ff).
- Cause: standard-Vt PMOS loads need 1.23 V at ss; the VBN-mirrored tails went into triode with
  ZN at 0.66 V; channel-length modulation in the x4 copy.
- Fix: lvt loads, wider lvt inputs (W=10 L=0.5), tails from a local moderate-inversion diode, a
  cascode on the x4 copy: 4.77 to 5.01 uA at balance, 0.5 to 0.8 % error.

### trim_dac: unit 27 % low; no model above L 20; leakage with the reference off

- Seen: bench trim_dac, tt: unit 0.212 uA (0.29 wanted); a reference at L 21.1: "could not find a
  valid modelname"; ff: 366 nA with IREFD stopped.
- Cause: one wide reference device against W=1 units (width bins); the kit has no nfet_01v8
  model above L 20; fourteen minimum-length inverters leaking.
- Fix: the reference as eight unit-width devices, the ratio set by length (L 18.8 against 20);
  inverters at L 0.5 (0.11 nA off at ff). The reference later became 32 devices at L 18.4.

### trim_dac: the half-unit cell is half a step only at one unit

- Seen: bench trim_dac, tt: a 0.145 uA cell on XN shifts the search by a quarter step.
- Cause: a code step moves one unit from XN to XP, so it changes I(XP) - I(XN) by two units;
  a sink on one side alone moves the difference by its own current.
- Fix: the cell sinks one whole unit (0.29 uA) from XN while CAL = 1: half_shift_lsb 0.503 at tt.
  The architecture (Blocks and ports) now gives the cell as one unit.

### trim_dac: the DAC gates settled in 3 us after EN

- Seen: bench startup, tt, 85 C: ZP and ZN within 2 mV only 4.01 us after EN (limit 4); the DAC's
  gate node rose to 0.55 V in 1.5 us and to its final 0.73 V in 4 us, and Z sat at 0.2 V until
  the DAC current came up (the Z removers are sized for the DAC's common-mode current).
- Cause: the reference diode charges the 64 unit gates (about 12 pF) from IREFD alone, 2.5 uA.
- Fix: IREFD 10 uA (bias_gen: four copies of MPM), 32 reference devices and RCB at a quarter of
  its length (the same 0.37 V): the same bench gives 2.64 us at tt, 85 C. Supply +7.5 uA.

### The crossings of the ranges: the trim range and step

- Seen: each block's shortest bench at four crossings of process, supply and resistor corner
  (doc/records/crossings.md): trim range 14.25 mV at ss, 1.62 V, -40 C with R and C low, and
  trim step 0.674 mV at ff, 1.98 V, 85 C with R and C high. Every other row held.
- Cause: the unit current follows the transistors (through IBIAS's mirrors) while the step is
  that current times Rx, which follows the poly. Over the crossings the step spans 0.45 to
  0.67 mV, a ratio of 1.43, wider than the 1.39 that a 15 mV range and a 0.66 mV step allow
  together.
- Not fixed: a unit current set by a voltage across a res_high_po resistor would track Rx. It is
  not built, and the two cases are listed (crossing-dac-range, crossing-dac-step).

### strongarm_latch: systematic offset and offset sigma

- Seen: bench latch, tt: 3.2 mV systematic offset, then 0.89 mV sigma over 20 samples, and
  1.27 mV once LCLK came from the logic's kit xor2_1 (limit 0.8 mV).
- Cause: the NAND SR latch loaded the two outputs differently with its state. The sigma came
  from the pm/pn reset switches, which still conduct on the strobe's rising edge, and from an
  input pair (W 8 L 10 behind a strong tail) that integrated too little to bury them.
- Fix: equal inverters on both outputs into a NOR SR latch (0.075 mV systematic). Tail W 1 L 0.5,
  input pair W 40 L 2, cross-coupled NMOS W 8 L 1, pm/pn reset switches W 1 L 1: 0.667 to
  0.689 mV sigma at tt, ss and ff. The bench runs at reltol 1e-5, since at the default the
  solver's own error decided inputs within about 1 mV, and finds the trip point by bisection.
  The runs, the split of the sigma by device group and the sizes tried are in
  doc/records/latch_offset.md.

### The logic at transistor level: flip-flop captures decided by the time step

- Seen: the whole-IP calibration miscounted. At the default tolerances LCLK pulsed only once and
  the search ran to code 7. Later, at ff, some samples gave no DONE or DONE two cycles early,
  and the failing samples moved with the largest step and the solver.
- Cause: ngspice's default reltol (1e-3) steps over the sky130 flip-flops' internal transitions.
  Then a 1 ns step that straddled a clock edge failed to converge and was retried from its last
  iterate, which left a flip-flop's master latch flipped with its clock still high. The binary
  count, with a set flip-flop and two-bit steps, turned one late bit into a wrong count.
- Fix: reltol 1e-4 and vntol 1e-7 where cells are simulated. A Gray-code count reset to zero,
  with TRIM[5] and CAL stored inverted, so that no flip-flop is set. Gear, KLU and breakpoints
  every 50 ps around each clock edge where the cells are transistors, and the whole-IP
  calibration with the logic under d_cosim. The row cal_count holds every run to 17.3 cycles
  within a quarter cycle (doc/records/calibration_count.md); 18.3 since the clamp test added a
  cycle.

### The logic under d_cosim: outputs unknown at time 0, and a step too small

- Seen: the first whole-IP calibration with the logic under d_cosim stopped at 2.4 ns on a time
  step too small, with TRIM5 and CAL at 0 in the operating point, and the flip-flops stored
  unknowns on the clock's edges.
- Cause: Icarus starts every net unknown, so the operating point saw the outputs at the bridges'
  start value and the analog then took TRIM5 and CAL's step. The input bridges' band between
  in_low and in_high read as unknown, which the cell models store.
- Fix: bench/sar_trim_cosim.v gives TRIM5 and CAL out inverted and the bench's kit inv_2 turns
  them back, so every bridge output is 0 from time 0. The input bridges read at one threshold,
  VDD/2 (doc/records/calibration_count.md).

### powerdown: DONE at 0.29 V early in the VDD ramp

- Seen: bench powerdown, tt: the highest DONE over the ramp 0.29 V, at 2.7 us (VDD 0.48 V).
- Cause: below about 1 V the cells are not logic yet; the output is undefined, not a DONE.
- Fix: none to the circuit; the row judges DONE from VDD = 1.0 V on and the bench prints the
  whole-ramp figure (done_ramp_v) beside it.

### sar_trim's flow: LCLK lost its falling-edge output budget

- Seen: the SDC of the first ORFS run (flow/sar_trim.sdc) gave LCLK a 40 % output delay against
  both clock edges, but the flow's written constraints (6_final.sdc) kept only the rising-edge
  one.
- Cause: a set_output_delay without -add_delay replaces the port's delays for other edges: the
  plain `-min 0` line after the `-clock_fall -max` line removed the latter.
- Fix: -add_delay on every LCLK line after the first. `make flow` (slow ss_100C_1v60 and fast
  ff_n40C_1v95, derate 0.95/1.05): the worst setup path is now the falling-edge lk_n flip-flop to
  LCLK, 47.457 ns of slack at slow within its 50 ns budget.

### flow: the routed netlist's logic bench lost the model

- Seen: `time bash .ci/run` on 6a588bb: bench flow exited 2, "the routed netlist does not
  compile with the logic bench": tests/sar_trim_tb.sv now runs sar_trim around
  shoal_analog_model, and flow/flow.sh compiled it without model/shoal_trim_model.sv.
- Fix: flow.sh compiles the model too, with sar_trim_tb as the top. `make flow` on that run's
  ORFS output: routed_failures 0, setup 47.457 ns, hold 0.107 ns, violations 0, LVS 0 mismatches.

### Model benches: the first calibration unknown without an EN falling edge

- Seen: make cal-stats, first draw at tt: code x and an offset of -20.7 mV after calibration,
  counted as the one draw outside +-1.5 mV. The model_check bench's first run gave no DONE.
- Cause: both benches held EN low from time 0, and in simulation the RTL's asynchronous reset
  acts on EN's falling edge, so every flip-flop stayed unknown. The circuit is not at fault: EN
  is low while VDD ramps, and the cells' reset is a level.
- Fix: tests/cal_stats_tb.sv starts with EN high and drops it at 1 ns, and the model_check bench
  starts EN unknown and takes it low, as a power-up does. The model's header says that EN must
  fall once before the first calibration.
- Workaround in tests/sar_trim_tb.sv: $isunknown of a concatenation returned 1 on known values
  in Icarus Verilog 13; the bench tests the XOR reduction against x instead.

### CI's CPU time: fingers, re-solved operating points and long transients

- Seen: `time bash .ci/run` on a clean clone of d1d06e8: 391 CPU-minutes (user) against about
  180, most of it in the whole-IP calibration (about 415 s a run at tt).
- Cause: not the logic's cells (under d_cosim the analog core still took the time). signoff's
  extraction wrote every finger of the drawn cells as its own device (313 devices in the core
  against 95), benches solved many operating points from scratch with gmin stepping, and
  transients ran longer than their figures need.
- Fix: the merged extraction (scripts/extract_merged.tcl), cmrr from short DC sweeps with no reset
  between codes, and shorter gain and calibration transients: 103 CPU-minutes, 16.5 minutes on
  6a588bb. The per-bench figures and the plateau trial that stopped 6 of 60 cmrr runs are in
  doc/records/ci_cpu_time.md.

### Extraction: junction areas of a merged device

- Seen: with the first merged netlist, bias_gen's start-up at tt and ss, 85 C stopped on a time
  step too small 0.34 us after EN, with XP and XN pulled to -0.27 V by the enable's edge. Then,
  with Magic's line multiplied by the finger count, z_mirror's merged netlist carried 52.2 um2 of
  diffusion on XP against 20.9 on XN, and 104 to 128 um2 on internal nodes of about 15.
- Cause: Magic's own merge (ext2spice merge conservative) writes a set's areas as one line, which
  holds one finger's share on some sets and the node's whole diffusion on others, so neither
  keeping it nor scaling it by the count is right.
- Fix: Magic writes every finger as its own device (merge none), each with its own areas, and
  scripts/extract_merged.tcl merges each finger set itself, summing the fingers' areas and
  perimeters (a finger written source-first counts its areas to the set's other side). z_mirror's
  X and Z nodes now carry 11.6 to 13.3 um2, and the widths per device type and length equal the
  schematic's. Bandwidth at ss, 85 C, CM 0.8 V: 4.36 MHz before, 4.57 MHz after (`signoff sim
  signoff/shoal-trim.toml bandwidth --corner ss`); bench startup at tt unchanged in its rows.
  reltol 1e-4 stays in bias_gen's bench. X below ground at start-up was designed out later
  (z_mirror: XP and XN below VSS when EN rises).

### Benches: z_mirror and cmfb_amp on ideal stand-ins

- Seen: both benches took their biases from bench diodes and stood ideal sinks and sources in for
  the trim_dac, the CMFB and the Z loads. ngspice 45's DC sweep then re-solved points from
  scratch on the whole IP, each with dynamic gmin stepping (about 1500 iterations, where one
  continued point takes about 30).
- Fix: both decks run shoal_analog's blocks, and each sweep is one transient on a scale of
  seconds, which continues from each step. On the real biases z_rout at ss, -40 C fell from 3.81
  to 2.82 MOhm (limit 2), with VBPC at 88.6 mV against the bench diode's 19.9 mV. The rows
  before and after and the CPU time are in doc/records/real_block_benches.md.

### Benches: faults of the benches themselves

- The latch bench found its trip point where COMP crossed 0.9 V, half the supply at tt only.
- bias_gen and cmfb_amp carried `.param vdd=1.8` beside the supply that signoff gives.
- The bias_gen bench stopped on a too small time step at ss, 85 C just after EN rose (node of
  the latch's clock source): Gear integration.
- tests/layout_summary.test did not source (a brace inside a quoted string in a braced body), and
  tests/all.tcl still reported every test passed: all.tcl now counts such files as failures.
- The cmfb_loop bench printed no figure when the loop gain never crossed 0 dB: it now prints the
  loop gain and Z common mode first, and says why there is no margin.

### fdccii_follower: CMRR over new mismatch draws

- Seen: `bash .ci/run` on a clean clone of 61f2b05 (make test, 2026-12-25): cmrr 55.80 dB at ss
  sample 7 and 58.18 dB at sample 2 (limit 60; 64.5 dB or more on every other sample and corner),
  and cmrr_x20 55.79 dB on the same sample. Issue 11's run had 67.5 dB worst.
- Read on that run's deck (ss sample 7, code 000000, input CM 0.8 and 0.9 V, operating points):
  X's common mode sits 100 mV below Y's (XP 0.726 and 0.810 V, against 0.810 and 0.912 without
  mismatch), a follower tail node falls to 0.156 V at CM 0.8 V (0.222 V without mismatch), and
  X's differential voltage moves 0.15 mV from CM 0.8 to 0.9 V and 0.04 mV from 0.9 to 1.0 V:
  the conversion is the follower's, at the low end of the input range.
- Not the x20 change: the same deck with issue 11's extracted z_mirror (W 40 L 1, no second copy;
  G20 and G20B left open) put in place of the new one gives 55.96 dB. The follower's and the
  bias's draws come before z_mirror's in the netlist and are the same in both, while the new
  z_mirror's extra devices shift the draws of every block after it, so make test now meets other
  samples than before.
- Cause (attempt 1, doc/records/cmrr-1.md: each group's mismatch switched off in turn on copies
  of the failing decks): the PMOS load mirror MD1/ML1/ML2 at PL. Its loads carry 5 to 9 % more
  than their ratio in sample 7 (ML1 +5.36 mV, 2.95 sigma); the common-mode loop can only take
  that current out of PL, after the CMFF pairs, so it is divided by their degenerated
  transconductance (about 12 uA/V with RDA's 170 kOhm) and puts X's common mode 79 mV low. The X
  tail then sits at its vdsat at CM 0.8 V, its current moves 5 % from CM 0.8 to 0.9 V, and the
  ML1-ML2 difference (2.8 mV of X offset through the X pair's gm) converts that into 0.15 mV of
  X difference: 55.8 dB. Without the mirror's mismatch the sample gives 84.3 dB (sample 2: 80.2).
- Trials on the extracted decks, none kept: the mirror at L 2 gives 65.3/65.5 dB but takes the
  follower's common-mode margin at ff, 85 C to 46/42 deg; with Miller capacitors of 15 x 15 um to
  restore it, bandwidth_x20 falls to 3.76 MHz; RDA at 0.7 of its length gives 58.3 dB; source
  degeneration of the mirror with PC lowered gives 65.9 dB and 48 deg. A fix must cut the
  mirror's current error without adding capacitance at PL, or give the X tail room at CM 0.8 V,
  ss, -40 C.
- On the draws of 94ecff7 (bias_gen's new devices come first in the netlist and shift every
  draw after them) every sample meets the row at every corner, 64.5 dB worst (ss sample 19,
  make test of 94ecff7), so the row left signoff/pending. The mechanism stays: a loss of yield
  of about 2 in 20 samples at ss on one draw set, through the load mirror's mismatch. The next
  attempt is a mirror with less current error and no more capacitance at PL.

### Benches: the clamp test's current

- Seen: bench sat with the whole of its current into pin XP (`signoff sim signoff/shoal-trim.toml
  sat power gain_switch calibration --corner tt --samples 2 --schematic`, ad6a4d1 with the logic
  of 7e1a92e): 17.72 uA (63 units, half a step inside the range) ended at code 63 with SAT = 1,
  and 18.29 uA (65 units) at code 0. The negative side was right (code 0, SAT 0 and 1).
- Cause: a current into XP alone is half common mode: 9 uA a side less in the X stages, so 9 uA
  less in each Z copy, against fixed remover shares and a VCTL sink that trims only its 5 uA
  (the architecture, Blocks and ports, z_mirror). Z's common mode left its range and the search
  read nonsense. No offset of the IP's own has a common-mode part of that size; the DAC's
  common-mode share is constant over the codes.
- Fix: the bench splits the current, IXP/2 into XP and IXP/2 out of XN, the same differential
  current with no common mode. Same run, tt, no mismatch: +-17.72 uA ends at 63 and 0 with
  SAT = 0, +-18.29 uA at 63 and 0 with SAT = 1 (rows sat_inside and sat_beyond). The tracking
  bench's step of three units (issue of background recalibration) carries 0.43 uA of common
  mode a side, inside VCTL's range.

### Benches: the power window after the nineteenth cycle

- Seen: bench power printed no figure at tt (same run): DONE at 9.25 us, one cycle later with the
  clamp test, left less than 5 us of running before the transient's end at 14 us.
- Fix: the transient runs to 14.5 us; power 0.518 mW (x10) and 0.686 mW (x20) at tt on the
  schematic.

### The logic under d_cosim: a rejected step after the logic's edge

- Seen: bench calibration at ss with G20 = 1, sample 2 (`signoff sim signoff/shoal-trim.toml
  cmrr calibration gain_switch sat powerdown --corner ss --samples 2 --schematic`, the z_mirror of
  ca4d2a1): "Error: time reversal (7.53568e-07->7.534814793e-07) in Icarus Shim VPI!", so signoff
  took no value from the run, although the run went on and printed its figures. The same deck
  run again gave the same message at the same time; with a 5 ns time-step limit too.
- Cause: at 0.75 us the clock edge that lets G20 rise (GAIN high from EN) switches the x20 copies
  in; ngspice rejected the analog step across that edge after the Icarus simulation had already
  taken the edge, and a simulation under d_cosim cannot step back (the kit's d_cosim model's
  irreversible parameter at 1 or 2 changed nothing; at 0 DONE never rose).
- Fix: bench/sar_trim_cosim.spice adds time-step breakpoints every 0.5 ns for 6 ns after each
  clock edge, so that no step crosses the logic's edge: no message, the same offset (0.0697 mV)
  and cycle count, 5907 time points against 3893 and about the same CPU time (a 2 ns limit on the
  whole transient also cleared it, at 8410 points and 25 % more time).

### Benches: ngspice control-language traps

- `let` vectors live in the plot of the analysis that was current, so a value is lost at the
  next analysis or `reset`: carry values in `set` strings. `>` in a `let` is an output
  redirection: compare with `gt`.
- A `set` list turns `1m` into `0.001`, which then makes no vector name, and `if $x = word`
  reads the word as a vector. The gain bench loops over plain numbers and keeps each case's gain
  at full precision as a vector of the const plot (`setplot const`), which no analysis, `reset`
  or `destroy` of the analysis plots removes.

## Records

| file | subject |
|---|---|
| doc/records/calibration_count.md | the whole-IP calibration's count against the numerics: tolerances, the time step at clock edges, the F1 reruns, d_cosim at time 0 |
| doc/records/latch_offset.md | the latch's offset sigma: first cut, the real strobe driver, the groups, the bisection bench |
| doc/records/real_block_benches.md | benches z_mirror and cmfb_amp on the IP's own blocks: rows before and after, CPU time |
| doc/records/crossings.md | each block's shortest bench at four crossings of the ranges |
| doc/records/ci_cpu_time.md | CI's CPU time: per-bench figures, the merged extraction, the cmrr plateau trial |
| doc/records/model_check.md | the model's gain, trim range and step against the transistors at tt, ss and ff; the planted faults dac_reference and dac_msb_length |
| doc/records/follower_startup.md | the follower's start-up deadlock at ss, before and after the fix |
| doc/records/gain_spread.md | the follower's gain spread over mismatch and the X and Z sizes tried |
| doc/records/z_copy_3sigma-1.md, -2.md, -3.md | the X-to-Z copy over mismatch, three attempts |
| doc/records/distortion-1.md, -2.md, -3.md | the second harmonic over mismatch, three attempts |
| doc/records/distortion_ip.md | the whole IP's distortion after its own calibration (make distortion-ip) |
| doc/records/startup_clamp.md | the X clamps: the other benches before and after |
| doc/records/force50.md | X sense: the gain and the follower's margins with 50 Ohm in each force line |
| doc/records/logic_x20.md | the logic for x20 and SAT: logic bench and its planted changes, logic_tran at three corners, the model's x20 gain and clamp test, the flow |
| doc/records/z_mirror_x20.md | z_mirror for x20: the plain parts, the second copy's cascode and TG, the X and Z sizes, the remover share, the schematic and the extracted core |
| doc/records/cmrr-1.md | CMRR over new mismatch draws at ss: the load mirror at PL found by switching each group's mismatch off, and the trials of attempt 1 |
