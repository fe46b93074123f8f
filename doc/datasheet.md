# shoal-trim datasheet

shoal-trim is a current-mode instrumentation amplifier for the sensor input of a SKY130 (sky130A)
microcontroller. It gives 20 dB of differential gain, set by the ratio of two resistors that the
user places, Rz/Rx, or 26.02 dB with the GAIN pin high. Its common-mode rejection does not rest on matched resistors, and it trims its
own input offset with a 6-bit current DAC each time it is enabled. It runs from 1.62 to 1.98 V
over -40 to 85 C.

The amplifier is a fully differential second-generation current conveyor (FDCCII). A follower
copies the input voltage onto the X terminals, so the differential input appears across Rx. The
current through Rx is copied to the Z outputs, where it flows through Rz, and the output is
V(ZP) - V(ZN) = (Rz/Rx) (V(INP) - V(INN)). Rx carries no common-mode current, and a common-mode
feedback loop holds ZP and ZN at VDD/2, so the input common mode does not reach the output through
the resistors. A StrongARM latch reads the outputs during calibration, and a successive-approximation
search (rtl/sar_trim.sv) sets the DAC code that nulls them.

![The drawn core: fdccii_follower](fdccii_follower.png) ![The drawn core: z_mirror](z_mirror.png)

*The drawn core, fdccii_follower (left) and z_mirror (right), drawn by layout/\*.tcl and pictured
by `make plots` in KLayout's colours. The other cells are schematics.*

## Pins

| Pin | Direction | What it is | Levels |
|---|---|---|---|
| VDD | supply | analog and logic supply | 1.62 to 1.98 V |
| VSS | supply | ground | 0 V |
| INP, INN | input | differential input, through the input transmission gates | common mode 0.8 to 1.0 V; +-30 mV differential at most |
| XP, XN | analog | the X force terminals: the X stages' outputs, wired to Rx's terminals | at the input common mode; nothing but Rx and at most 1 pF of wiring a side; the force line may carry wire resistance (50 Ohm a side characterised) |
| XSP, XSN | input | the X sense inputs of the follower, each joined to its force line at Rx's own terminal | MOS gates: no current flows in the sense lines |
| ZP, ZN | output | the Z outputs, currents into Rz; the output is V(ZP) - V(ZN) | VDD/2 common mode, +-150 mV a side at +-30 mV input; undriven with EN low |
| IBIAS | input | bias current, sunk by a diode-connected NMOS | 10 uA from a source at VDD; pulled to VSS with EN low |
| CLK | input | calibration clock | VDD logic, 2 MHz, 50 % duty |
| EN | input | enable and reset, active high | VDD logic; low while VDD ramps |
| GAIN | input | gain setting: 0 gives x10 (20 dB), 1 gives x20 (26.02 dB); a change recalibrates | VDD logic, asynchronous (two flip-flops inside) |
| DONE | output | high when the output is calibrated and valid at the present GAIN | VDD logic; falls within a gate delay of a GAIN edge, even with CLK stopped |
| SAT | output | high when the last calibration found the offset beyond the trim range | VDD logic; valid while DONE is high |
| TRIM[5:0] | output | the trim code in use; 100000 is mid-scale | VDD logic |

## Operating conditions

| Condition | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply VDD | 1.62 | 1.8 | 1.98 | V |
| Temperature | -40 | 27 | 85 | C |
| IBIAS, from VDD into the pin | | 10 | | uA |
| CLK frequency (50 % duty) | | 2 | | MHz |
| Input common mode | 0.8 | 0.9 | 1.0 | V |
| Differential input (linear range designed for; the gain is characterised at 20 mV peak) | -30 | | 30 | mV |
| Load on each of ZP and ZN | 2 | 2 | | pF |
| Rx, gain_res between XP and XN | | 2.0 | | kOhm |
| Rz, gain_res between ZP and ZN | | 20.0 | | kOhm |

The corners of the characteristics below are tt (1.8 V, 27 C), ss (1.62 V, -40 C, resistors and
capacitors high) and ff (1.98 V, 85 C, resistors and capacitors low). Rows that move with
temperature are also run at -40, 27 and 85 C at each corner. The benches drive the inputs through
1 kOhm a side, as a bridge sensor would, and feed CLK and EN through kit buffers.

## Electrical characteristics

Min and max are the least and greatest figure over everything that the Conditions column lists.
Typ is the median at tt and 27 C (at tt where the row has no temperature), over its input common
modes and mismatch samples. Limit and Status are signoff's. The Source column says what each bench
simulated: "extracted core" means fdccii_follower and z_mirror as Magic's extraction of their
layouts. signoff's Status says "on the schematic" whenever any cell of a bench is a schematic.
`make datasheet` writes this table from the last `make test`.

<!-- characteristics:begin -->
From `signoff run signoff/shoal-trim.toml` (make test) of 2026-12-25 in `bash .ci/run` on a clean clone of 3c4f8a7, corners tt, ss and ff on signoff's fixed seeds.

| Parameter | Conditions | Min | Typ | Max | Unit | Limit | Source | Status |
|---|---|---|---|---|---|---|---|---|
| Differential gain (Rz/Rx = 10), 100 Hz to 100 kHz, 20 mV peak | tt, ss, ff; -40, 27, 85 C; CM 0.8, 1.0 V | 19.91 | 19.94 | 19.96 | dB | at least 19.5, at most 20.5 | extracted core, other cells schematic | met on the schematic |
| Differential gain over mismatch | tt, ss, ff; 20 mismatch samples a corner, seeds 1 to 20 | 19.83 | 19.94 | 20.11 | dB | at least 19.5, at most 20.5 | extracted core, other cells schematic | met on the schematic |
| Gain change with 50 Ohm in each force line, sense at Rx | tt, ss, ff; -40, 27, 85 C; CM 0.8, 1.0 V | 0.0001271 | 0.0001435 | 0.000302 | dB | at least -0.02, at most 0.02 | extracted core, other cells schematic | met on the schematic |
| -3 dB bandwidth, 2 pF on each Z | tt, ss, ff; -40, 27, 85 C; CM 0.8, 1.0 V | 4.566 | 5.359 | 6.41 | MHz | at least 4 | extracted core, other cells schematic | met on the schematic |
| DC CMRR, input common mode 0.8 to 1.0 V | tt, ss, ff; 20 mismatch samples a corner, seeds 1 to 20 | 64.48 | 74.63 | 79.81 | dB | at least 60 | extracted core, other cells schematic | met on the schematic |
| Input-referred offset before calibration (code 100000, at the first strobe) | tt, ss, ff; 20 mismatch samples a corner, seeds 1 to 10 | -4.977 | -0.301 | 7.646 | mV | none | extracted core, other cells schematic; logic as gate netlist under d_cosim | measured |
| Input-referred offset after calibration | tt, ss, ff; 10 mismatch samples a corner, seeds 1 to 10 | -0.1749 | 0.1051 | 0.3778 | mV | at least -1.5, at most 1.5 | extracted core, other cells schematic; logic as gate netlist under d_cosim | met on the schematic |
| EN rising to DONE rising, 2 MHz CLK | tt, ss, ff; 10 mismatch samples a corner, seeds 1 to 10 | 18.31 | 18.31 | 18.31 | cycles | at most 40 | extracted core, other cells schematic; logic as gate netlist under d_cosim | met on the schematic |
| Supply power, calibrated, CLK running | tt | 0.5266 | 0.5266 | 0.5266 | mW | at most 0.72 | extracted core, other cells schematic | met on the schematic |
| VDD current with EN low | tt, ss, ff | 0.4785 | 0.5835 | 0.9689 | uA | at most 1 | extracted core, other cells schematic | met on the schematic |
| EN rising to XP, XN, ZP, ZN within 2 mV | tt, ss, ff; -40, 27, 85 C | 2.306 | 2.551 | 2.849 | us | at most 4 | extracted core, other cells schematic | met on the schematic |
| CMFB loop phase margin | tt, ss, ff; -40, 27, 85 C | 79.64 | 81.34 | 84.13 | deg | at least 55 | extracted core, other cells schematic | met on the schematic |
| Follower common-mode loop phase margin | tt, ss, ff; -40, 27, 85 C | 65.23 | 75.8 | 83.2 | deg | at least 55 | extracted core, other cells schematic | met on the schematic |
| Follower differential loop phase margin | tt, ss, ff; -40, 27, 85 C | 81.91 | 85.57 | 87.42 | deg | at least 55 | extracted core, other cells schematic | met on the schematic |
| Follower common-mode loop phase margin, 50 Ohm in each force line | tt, ss, ff; -40, 27, 85 C | 65.16 | 75.73 | 83.13 | deg | at least 55 | extracted core, other cells schematic | met on the schematic |
| Follower differential loop phase margin, 50 Ohm in each force line | tt, ss, ff; -40, 27, 85 C | 81.03 | 85.1 | 87.16 | deg | at least 55 | extracted core, other cells schematic | met on the schematic |
| Trim range, input-referred (+-) | tt, ss, ff; -40, 27, 85 C | 15.43 | 17.71 | 19.89 | mV | at least 15 | schematic | met on the schematic |
| Trim step, input-referred | tt, ss, ff; -40, 27, 85 C | 0.4899 | 0.5622 | 0.6315 | mV | at most 0.66 | schematic | met on the schematic |
| Input noise density at 10 kHz (.noise estimate) | tt, ss, ff | 65.96 | 67.58 | 71.97 | nV/rtHz | at most 40 | extracted core, other cells schematic | missed on the schematic (stretch) |
| Second harmonic, 20 mV peak differential at 10 kHz, at the nulling code | tt, ss, ff; 10 mismatch samples a corner, seeds 1 to 10 | -76.37 | -58.73 | -43.61 | dB | at most -60 | extracted core, other cells schematic | missed on the schematic |
| Third harmonic, 20 mV peak differential at 10 kHz, at the nulling code | tt, ss, ff; 10 mismatch samples a corner, seeds 1 to 10 | -89.01 | -81.41 | -74.08 | dB | at most -60 | extracted core, other cells schematic | met on the schematic |
| x20 (GAIN = 1): differential gain, 100 Hz to 100 kHz, 10 mV peak | tt, ss, ff; -40, 27, 85 C; CM 0.8, 1.0 V | 25.9 | 25.94 | 25.95 | dB | at least 25.52, at most 26.52 | extracted core, other cells schematic | met on the schematic |
| x20: -3 dB bandwidth, 2 pF on each Z | tt, ss, ff; -40, 27, 85 C; CM 0.8, 1.0 V | 4.126 | 4.84 | 5.751 | MHz | at least 4 | extracted core, other cells schematic | met on the schematic |
| x20: DC CMRR, input common mode 0.8 to 1.0 V | tt, ss, ff; 20 mismatch samples a corner, seeds 1 to 20 | 64.51 | 74.65 | 80.1 | dB | at least 60 | extracted core, other cells schematic | met on the schematic |
| x20: input-referred offset after calibration | tt, ss, ff; 10 mismatch samples a corner, seeds 1 to 10 | -0.2544 | 0.02251 | 0.2812 | mV | at least -1.5, at most 1.5 | extracted core, other cells schematic; logic as gate netlist under d_cosim | met on the schematic |
| x20: EN rising to DONE rising, 2 MHz CLK | tt, ss, ff; 10 mismatch samples a corner, seeds 1 to 10 | 18.31 | 18.31 | 18.31 | cycles | at most 40 | extracted core, other cells schematic; logic as gate netlist under d_cosim | met on the schematic |
| x20: supply power, calibrated, CLK running | tt | 0.7052 | 0.7052 | 0.7052 | mW | at most 0.72 | extracted core, other cells schematic | met on the schematic |
| x20: CMFB loop phase margin | tt, ss, ff; -40, 27, 85 C | 65.44 | 69.07 | 74.84 | deg | at least 55 | extracted core, other cells schematic | met on the schematic |
| x20: follower common-mode loop phase margin | tt, ss, ff; -40, 27, 85 C | 61.26 | 72.77 | 81.25 | deg | at least 55 | extracted core, other cells schematic | met on the schematic |
| x20: follower differential loop phase margin | tt, ss, ff; -40, 27, 85 C | 83.68 | 87.18 | 88.16 | deg | at least 55 | extracted core, other cells schematic | met on the schematic |
| GAIN edge (x10 to x20 and back, DONE high) to DONE rising | tt, ss, ff | 20.31 | 20.31 | 20.31 | cycles | at most 40 | extracted core, other cells schematic; logic as gate netlist under d_cosim | met on the schematic |
| Input-referred offset after a GAIN change's calibration | tt, ss, ff | -0.2742 | -0.2742 | 0.2943 | mV | at least -1.5, at most 1.5 | extracted core, other cells schematic; logic as gate netlist under d_cosim | met on the schematic |

<!-- characteristics:end -->

![Gain against frequency](gain.png)

*Differential gain against frequency at tt, ss and ff, each at -40, 27 and 85 C and input
common mode 0.8 and 1.0 V, code 100000, 2 pF on each Z, core extracted. `signoff sim
signoff/shoal-trim.toml bandwidth --corner C --samples 0` for C = tt, ss, ff (no mismatch), the
AC magnitude that bench/bandwidth.sp writes; the picture's footer names the commit and date.*

![Gain against frequency, x20](gain_x20.png)

*The same in the x20 setting (GAIN = 1, the runs of the rows at g20 = 1 in the same bandwidth
runs).*

## What is not met

These rows of the same run are missed or have no figure. A stretch row gates nothing.

<!-- unmet:begin -->
From `signoff run signoff/shoal-trim.toml` (make test) of 2026-12-25 in `bash .ci/run` on a clean clone of 3c4f8a7.

| Row | Limit | Worst | Unit | Where | Status |
|---|---|---|---|---|---|
| Input-referred noise density at 10 kHz, from .noise | at most 40 | 71.97 | nV/rtHz | ss | missed on the schematic (stretch) |
| DC CMRR of 80 dB over input common mode 0.8 to 1.0 V, worst of 20 mismatch seeds | at least 80 | 64.478 | dB | ss sample 19 | missed on the schematic (stretch) |
| X-to-Z copy error, 3 sigma about the mean of 20 mismatch samples | at most 1 | 1.844 | % | tt, 3sigma of 20 samples | missed on the schematic |
| Second harmonic of ZP - ZN at 20 mV peak differential, 10 kHz, CAL = 0 at the nulling code, each of 10 samples (the architecture, Budgets, linear input range) | at most -60 | -43.611 | dB | ss sample 1 | missed on the schematic |

<!-- unmet:end -->

The pending list, signoff/pending, which CI prints after each run, holds every one of these with
its reason, and also the cases run outside CI and the parts not built yet. It reads as follows.

| Pending key | What | Figure | Against | Reason |
|---|---|---|---|---|
| shoal-trim:spec:distortion_hd2 | Second harmonic at 20 mV peak differential, 10 kHz, over 10 samples (make test of 94ecff7, core extracted) | -43.6 dB worst (ss, sample 1), 18 of 30 samples outside | -60 dB | A load current mismatch that the curved weak-inversion pairs cancel off their centre. Degenerated pairs fail follower_rx and the bandwidth, larger loads the common-mode margin and ff headroom, standard-threshold loads the CMFF headroom at ss; the best of the three attempts, -63.3 dB at ss on the schematic, had the bandwidth at 2.5 MHz. The row carries its three records (doc/records/distortion-1.md to -3.md); HD3 is met (-74.1 dB worst). |
| shoal-trim:spec:z_copy_3sigma | X-to-Z copy error, 3 sigma over 20 samples (bench z_mirror on the IP's own blocks, make test of 94ecff7) | 1.84 % worst (tt) | 1 % | The copy's area loads GX, and four times the area that would meet it takes the bandwidth to 2.83 MHz; the X stages and copies are at W 34 L 0.9 for x20 (1.71 % at W 40 L 1). The row carries its three records (doc/records/), and the gain over 20 samples (gain_mismatch) holds at every corner. |
| crossing-dac-range | Trim range at ss with the resistors low, 1.62 V, -40 C, outside the specification's corners | 14.25 mV (14.99 mV at ff, 1.62 V, 85 C, in its -40 C sweep) | 15 mV | The unit current is a copy of the fixed IBIAS while the step is that current times Rx, so the step spreads as the poly does (325 +-45 Ohm/sq, 1.32, times its temperature coefficient over -40 to 85 C, about 1.06), wider than the 1.39 that a 15 mV range and a 0.66 mV step allow together. Only a unit current of the IP's own that tracks the poly would close it, a reference block that the architecture does not have. Not attempted. |
| crossing-dac-step | Trim step at ff with the resistors high, 1.98 V, 85 C | 0.674 mV | 0.66 mV | The same spread. |
| stretch-noise | Input noise density at 10 kHz (stretch) | 66.0 to 72.0 nV/rtHz (worst ss) | 40 nV/rtHz | The follower pairs run 4.5 uA each in small devices, and the noise budget asks for large W*L pairs and more current. |
| stretch-cmrr_80 | CMRR, worst of 20 samples (stretch) | 64.5 dB (ss, sample 19) | 80 dB | Each conversion path would need 5 uV. Not designed for yet. On the draws of 61f2b05 two samples at ss missed the binding 60 dB (55.8 dB): the follower's load mirror (doc/design-notes.md, fdccii_follower: CMRR over new mismatch draws). |
| track | Background recalibration | none | | TRACK[1:0] and its slots (the architecture, Modes, Background recalibration). Not built yet. |
| leaves | The undrawn leaves | none | | trim_dac, strongarm_latch, cmfb_amp, bias_gen and gain_res are simulated as schematics and not drawn yet (the architecture, Macro). |

The crossings are the subject of the application note at the end.

## Calibration

Calibration runs at every rising edge of EN, and at every change of GAIN, and takes 19 rising edges of CLK. During it CAL is
high inside the IP: the transmission gate from INN opens and the Y input of the negative side is
tied to INP, so the amplifier sees zero differential input at the real input common mode. The
search then nulls what the latch sees at the Z outputs, with a half-step cell of the DAC on so
that the residual is centred within half a step.

Cycle N runs from the Nth rising edge of CLK after EN rises to the next.

| Cycles | Time from the first edge | State | CAL | TRIM | LCLK |
|---|---|---|---|---|---|
| 1-2 | 0 to 1 us | EN synchroniser; the bias starts | 1 | 100000 | 0 |
| 3-10 | 1 to 5 us | settling: bias, follower, CMFB loop | 1 | 100000 | 0 |
| 11-16 | 5 to 8 us | one bit a cycle, MSB first | 1 | searching | high in the second half of each cycle |
| 17 | 8 to 8.5 us | clamp test, only at TRIM 000000 or 111111: at 000000 strobe again; at 111111 steer the half-step cell to XP (HALFP, standing for code 64) and strobe | 1 | final | high in the second half, at 000000 or 111111 only |
| 18 | 8.5 to 9 us | SAT set if the clamp test puts the null beyond the code (COMP = 1 at 000000, COMP = 0 at 111111); CAL low: inputs reconnect, half-step cell off | 0 | final | 0 |
| 19 on | from 9 us | DONE high until EN falls or GAIN changes | 0 | final | 0 |

In each bit cycle the bit on trial is set on the rising edge, the latch is strobed on the falling
edge (LCLK rises), which leaves 250 ns for Z to settle, and the bit is kept on the next rising edge
if COMP = 0 (ZP below ZN) or cleared if COMP = 1. A set bit sinks its current from XP, which
raises V(ZP) - V(ZN), so a bit stays set while the output is still below zero. DONE rises on
the 19th rising edge after EN, which the benches count as 18.3 clock periods, because their EN
rises 0.15 us before the first edge.

EN low at any time resets the logic (TRIM = 100000, CAL = 1, DONE = 0, SAT = 0) and turns every
analog branch off; the next EN calibrates afresh. A stopped clock leaves DONE low. A search that
ends at code 0 or 63 may have run out of range, or may have found the null within half a step of
the end, since the search never tests code 0 and never sees code 64. The clamp test of cycle 17
tells the two apart: SAT = 1 means that the offset lies beyond the trim range, so the residual
is not bounded by half a step; SAT = 0 with TRIM at an end means the null is within range.

GAIN is synchronised by two flip-flops into G20, which switches the second Z copies. A change of
GAIN drops the DONE pin at once, through a gate that compares GAIN with G20, even with CLK
stopped; when the clock runs, G20 takes the new value and a full calibration follows (DONE low,
TRIM 100000, 19 cycles), because the second copy's mismatch moves the offset at Z. DONE rises
again on the 21st rising edge after the GAIN edge and never pulses high in between.

![Calibration transient](calibration.png)

*The calibration transient at tt: V(ZP) - V(ZN), the trim code and LCLK, CAL and DONE, with the
core extracted and the logic's gate netlist under d_cosim. The input is zero until 11 us, then
+2 mV. `make cal SEED=7` (`signoff sim signoff/shoal-trim.toml calibration --corner tt --samples 2
--seed 7`), its first sample (ngspice seed 70001); the picture's footer names the commit and date.*

![Offset before and after calibration](offsets.png)

*Input-referred offset before calibration (code 100000) and after it. Histograms: the
real-number model calibrated by rtl/sar_trim.sv over 1000 draws a corner (`make cal-stats`,
seeds tt 1, ss 2, ff 3), with its mismatch sigmas taken from the run of the characteristics table.
Ticks: the transistors, from that run's calibration bench (10 mismatch seeds a corner, seeds 1 to
10), where the figure before calibration is read just before the first strobe, with the half-step
cell on. The dashed lines on the right are the specification's +-1.5 mV.*

## Using the IP

Hold EN low while VDD ramps; this is the reset state of the microcontroller's enable register,
and the IP then draws only the VDD current with EN low of the table above. Keep CLK running at
2 MHz, apply the sensor so that the inputs sit at their working common mode, and raise EN. The
sensor's differential signal may be present during calibration, since INN is disconnected then
and the amplifier sees INP on both sides. After about 9.3 us DONE rises, and from then on
V(ZP) - V(ZN) is ten times the input (twenty times with GAIN high), referred to a calibrated
zero. Read the output only while
DONE is high. To calibrate again, for example after a large change of temperature, drop EN
for at least one clock period and raise it again.

The gain is Rz/Rx. The IP is characterised with gain_res, which the user places beside it: Rx is
nine res_high_po units (w 5.73 um, L 34 um), three strings of three in parallel, 2.0 kOhm, between
XP and XN; Rz is ten such units in series, 20.0 kOhm, between ZP and ZN. All nineteen units are
alike and interleaved, so the ratio, and with it the gain, tracks over process, supply and
temperature, while each resistor alone moves by about 14 % with the resistor corner. GAIN = 1 doubles
the X-to-Z current gain with the same Rx and Rz, for 20 times (26.02 dB); no other setting is
characterised. Rz also sets the bandwidth, through the pole of Rz/2
against the load on each Z output, and Rx sets the trim step, since the DAC's currents flow
through it. Nothing resistive may load the Z outputs, since a load in parallel with Rz lowers
the gain. The CMFB loop is shown stable with 2 pF on each Z output, and less load lowers its
phase margin.

GAIN may change at any time. DONE falls within a gate delay of the GAIN edge, even with CLK
stopped, and the IP recalibrates in the new setting when the clock runs: DONE is back on the
21st rising edge of CLK after the edge. Read the output only while DONE is high. In the x20
setting the linear input range halves to +-15 mV; the trim range and step referred to the input
do not change, since the DAC acts at X. The x20 setting draws more current (the second copies and
their remover shares): 0.705 mW against 0.527 mW at x10, at tt, 1.8 V, 27 C (rows power_x20 and power). In x20 the gain is 25.90 to 25.95 dB over the corners, -40 to 85 C and CM 0.8 to 1.0 V, the bandwidth at least 4.126 MHz (ff, 85 C, CM 0.8 V), the offset after calibration within -0.25 to +0.28 mV over 10 samples a corner, and a change of GAIN while DONE is high is followed by DONE 20.3 clock periods later with the offset within 0.30 mV (gain_switch, every corner); make test of 94ecff7 (bash .ci/run on a clean clone, 2026-12-25, core extracted).

SAT is high after a calibration whose offset lay beyond the trim range (+-15 mV at the input);
TRIM then sits at 000000 or 111111 and the output keeps an offset larger than the +-1.5 mV
characterised. SAT = 0 with TRIM at an end means the trim is good. With a bench current at XP and XN that puts the null half a step inside either end of the range SAT stays 0, and half a step beyond it SAT is 1, at tt (bench sat, make test of 94ecff7 (bash .ci/run on a clean clone, 2026-12-25, core extracted)).

Linearity is not yet what the architecture asks for. The second harmonic at 20 mV peak
differential reaches -43.6 dB (ss) on some of 10 mismatch samples, against a designed -60 dB, and
was -101 to -108 dB without mismatch before the x20 parts (bench distortion on the schematic,
`signoff sim signoff/shoal-trim.toml distortion --corner C --samples 0 --schematic`, on 09fe8cc;
the samples from make test of 94ecff7, as in signoff/pending, distortion_hd2). It is a static,
even-order error that the calibration does not remove, and it grows with the signal: in
proportion to its amplitude it is 20 dB lower at 2 mV peak. The third harmonic stays below -74 dB.
For a bridge whose signal uses the whole input range, budget about 0.7 % of second harmonic.
It was not measured in x20; the error arises in the follower, which sees the same input voltage
in both settings, so at the x20 range's 10 mV peak it should be about 6 dB lower in proportion.

XP and XN are the force terminals and XSP and XSN the sense terminals of Rx. Join XSP to XP and
XSN to XN at Rx's own terminals in gain_res, not at the IP's pins. The follower then holds the
sense points at the input voltages, so whatever resistance the force lines have between the IP
and Rx sits inside its loop and does not add to Rx. The sense lines end on MOS gates and carry
no current, so their own resistance does not matter. Route each sense line beside its force
line, and keep each X node within 1 pF of wiring, for which the follower's loop margins are
shown. Joined at the IP's pins instead, 200 um of 0.5 um met2 and a via a side (about 59 Ohm)
would take about 7 % off the gain at ff, -40 C (shoal-trim architecture, X sense). The benches
join sense and force at gain_res's terminals with no wire between them, and the gain bench also
runs with 50 Ohm in each force line, between the IP's pins and Rx, with the sense pins still
joined at Rx. The gain then differs from the gain without the resistance by +0.0001 to +0.0003
dB at every corner, temperature and input common mode, against a limit of +-0.02 dB. The same
bench with the sense pins joined at the IP's pins instead gives -0.41 to -0.43 dB at tt. With 50
Ohm in each force line and 0 to 1 pF of wiring at either end of it, the follower's loop margins
are at least 60.4 deg in common mode and 79.9 deg differentially, against 55. These figures are
from `signoff sim signoff/shoal-trim.toml gain --corner C --samples 0` and the same for
follower_loop, C = tt, ss and ff, on commit 078a27b with the core extracted and no mismatch. The
figure with the sense at the pins is from a copy of that gain bench with XSP and XSN moved, run
the same way at tt.

## Application note: the trim range and step over the resistor spread

The trim acts at X, so its range and step referred to the input are currents times Rx. The DAC's
unit current is a copy of IBIAS, the fixed 10 uA that the user supplies, through the mirrors of
the bias generator and a length ratio in the DAC. It follows the transistors and not the poly. A
code step moves one unit from XN to XP, and referred to the input it is the unit current times
Rx, about 0.29 uA x 2.0 kOhm (0.562 mV typical in the characteristics table). The range, a fixed
number of steps either side of mid-scale, is +-17.71 mV typical. Rx itself follows the
res_high_po sheet resistance, 325 +-45 Ohm/sq over the resistor corners (a ratio of 1.32), and
its temperature coefficient adds about 1.06 over -40 to 85 C. The gain does not move with it,
since Rz and Rx are alike and track, but the trim's range and step do.

At the specification's three corners the range is at least +-15.43 mV (ff, -40 C) and the step
at most 0.632 mV (ss, 85 C), as the characteristics table gives. At crossings of process,
supply and resistor corner outside those corners, the pending list (crossing-dac-range and
crossing-dac-step) gives what a user sees at the two ends of the poly:

| Poly | Corner | Figure | Limit |
|---|---|---|---|
| low | ss, 1.62 V, -40 C, resistors low | range +-14.25 mV | +-15 mV |
| low | ff, 1.62 V, 85 C, resistors low, in its -40 C sweep | range +-14.99 mV | +-15 mV |
| high | ff, 1.98 V, 85 C, resistors high | step 0.674 mV | 0.66 mV |

With the poly low the steps are small, and an offset of the IP beyond about 14.25 mV at the
input is not reached. With the poly high the steps are large, so the half step that the search
leaves grows to 0.337 mV, 0.007 mV over the 0.33 mV that the residual budget counts. Over the
crossings the step spans 0.45 to 0.67 mV, a ratio of 1.43, wider than the 1.39 that a 15 mV
range and a 0.66 mV step allow together. Only a unit current that tracks the poly would close
both, and the IP has none.

How to place Rx:

- Place gain_res beside the IP and keep it near, so that each X node stays within 1 pF of
  wiring.
- Keep gain_res whole, with all nineteen units in one orientation and interleaved as the cell
  has them. Rz/Rx then matches to 0.16 % at 3 sigma. Rx and Rz split apart, or turned at right
  angles to each other, match less well, and the gain moves with their ratio.
- Join each sense pin to its force line at Rx's own terminal, and route it beside the force line
  (see Using the IP).
- Use Rx and Rz as gain_res gives them. A larger Rx, with Rz scaled to hold the gain, would widen
  the trim range in proportion, but Rz/2 against the load on each Z output sets the bandwidth,
  which has 9 % of margin at its worst corner, and no other values have been characterised.

If an offset is near the range: the trim nulls the IP's own offset, since both Y inputs see INP
during calibration. Over 30 mismatch samples that offset was -10.13 to +9.16 mV before
calibration (at the first strobe, with the half-step cell on), within the +-14.25 mV of the
worst crossing. A sensor's own offset is not trimmed. It is amplified with the signal and takes
its share of the +-30 mV linear input range, so null it at the sensor, for example by balancing
the bridge, or subtract it from the output after DONE. A final TRIM of 000000 or 111111 means
that the IP's offset lay within half a step of the end of the range or beyond it, and no pin
tells which yet (the pending key sat). Where that matters, treat such a code as a calibration
that may have clipped, and check the output with a known zero at the input.
