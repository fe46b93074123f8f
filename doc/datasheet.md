# shoal-trim datasheet

shoal-trim is a current-mode instrumentation amplifier for the sensor input of a SKY130 (sky130A)
microcontroller. It gives 20 dB of differential gain, set by the ratio of two resistors that the
user places, Rz/Rx. Its common-mode rejection does not rest on matched resistors, and it trims its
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
| XP, XN | analog | the X terminals; Rx between them | at the input common mode; nothing but Rx and at most 1 pF of wiring a side |
| ZP, ZN | output | the Z outputs, currents into Rz; the output is V(ZP) - V(ZN) | VDD/2 common mode, +-150 mV a side at +-30 mV input; undriven with EN low |
| IBIAS | input | bias current, sunk by a diode-connected NMOS | 10 uA from a source at VDD; pulled to VSS with EN low |
| CLK | input | calibration clock | VDD logic, 2 MHz, 50 % duty |
| EN | input | enable and reset, active high | VDD logic; low while VDD ramps |
| DONE | output | high when the output is calibrated and valid | VDD logic |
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
| Load on each of ZP and ZN | | 2 | | pF |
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
From `signoff run signoff/shoal-trim.toml` (make test) of 2026-12-24 in a work tree at commit d2fc87c, corners tt, ss and ff on signoff's fixed seeds.

| Parameter | Conditions | Min | Typ | Max | Unit | Limit | Source | Status |
|---|---|---|---|---|---|---|---|---|
| Differential gain (Rz/Rx = 10), 100 Hz to 100 kHz, 20 mV peak | tt, ss, ff; -40, 27, 85 C; CM 0.8, 1.0 V | 19.92 | 19.94 | 19.96 | dB | at least 19.5, at most 20.5 | extracted core, other cells schematic | met on the schematic |
| Differential gain over mismatch | tt, ss, ff; 20 mismatch samples a corner, seeds 1 to 20 | 19.84 | 19.94 | 20.05 | dB | at least 19.5, at most 20.5 | extracted core, other cells schematic | met on the schematic |
| -3 dB bandwidth, 2 pF on each Z | tt, ss, ff; -40, 27, 85 C; CM 0.8, 1.0 V | 4.358 | 5.068 | 6.044 | MHz | at least 4 | extracted core, other cells schematic | met on the schematic |
| DC CMRR, input common mode 0.8 to 1.0 V | tt, ss, ff; 20 mismatch samples a corner, seeds 1 to 20 | 67.51 | 75.67 | 79.63 | dB | at least 60 | extracted core, other cells schematic | met on the schematic |
| Input-referred offset before calibration (code 100000, at the first strobe) | tt, ss, ff; 10 mismatch samples a corner, seeds 1 to 10 | -10.13 | 0.5023 | 9.157 | mV | none | extracted core, other cells schematic; logic as gate netlist under d_cosim | measured |
| Input-referred offset after calibration | tt, ss, ff; 10 mismatch samples a corner, seeds 1 to 10 | -0.2411 | -0.02884 | 0.3815 | mV | at least -1.5, at most 1.5 | extracted core, other cells schematic; logic as gate netlist under d_cosim | met on the schematic |
| EN rising to DONE rising, 2 MHz CLK | tt, ss, ff; 10 mismatch samples a corner, seeds 1 to 10 | 17.31 | 17.31 | 17.31 | cycles | at most 40 | extracted core, other cells schematic; logic as gate netlist under d_cosim | met on the schematic |
| Supply power, calibrated, CLK running | tt | 0.5175 | 0.5175 | 0.5175 | mW | at most 0.72 | extracted core, other cells schematic | met on the schematic |
| VDD current with EN low | tt, ss, ff | 0.4046 | 0.4906 | 0.8554 | uA | at most 1 | extracted core, other cells schematic | met on the schematic |
| EN rising to XP, XN, ZP, ZN within 2 mV | tt, ss, ff; -40, 27, 85 C | 2.289 | 2.538 | 2.826 | us | at most 4 | extracted core, other cells schematic | met on the schematic |
| CMFB loop phase margin | tt, ss, ff; -40, 27, 85 C | 82.18 | 83.64 | 86.09 | deg | at least 55 | extracted core, other cells schematic | met on the schematic |
| Follower common-mode loop phase margin | tt, ss, ff; -40, 27, 85 C | 60.44 | 72.94 | 81.61 | deg | at least 55 | extracted core, other cells schematic | met on the schematic |
| Follower differential loop phase margin | tt, ss, ff; -40, 27, 85 C | 80.68 | 84.86 | 87.04 | deg | at least 55 | extracted core, other cells schematic | met on the schematic |
| Trim range, input-referred (+-) | tt, ss, ff; -40, 27, 85 C | 15.43 | 17.71 | 19.89 | mV | at least 15 | schematic | met on the schematic |
| Trim step, input-referred | tt, ss, ff; -40, 27, 85 C | 0.4899 | 0.5622 | 0.6315 | mV | at most 0.66 | schematic | met on the schematic |
| Input noise density at 10 kHz (.noise estimate) | tt, ss, ff | 65.8 | 67.35 | 71.7 | nV/rtHz | at most 40 | extracted core, other cells schematic | missed on the schematic (stretch) |

<!-- characteristics:end -->

![Gain against frequency](gain.png)

*Differential gain against frequency at tt, ss and ff, each at -40, 27 and 85 C and input
common mode 0.8 and 1.0 V, code 100000, 2 pF on each Z, core extracted. `signoff sim
signoff/shoal-trim.toml bandwidth --corner C --samples 0` for C = tt, ss, ff (no mismatch), the
AC magnitude that bench/bandwidth.sp writes; the picture's footer names the commit and date.*

## What is not met

These rows of the same run are missed or have no figure. A stretch row gates nothing.

<!-- unmet:begin -->
From `signoff run signoff/shoal-trim.toml` (make test) of 2026-12-24 in a work tree at commit d2fc87c.

| Row | Limit | Worst | Unit | Where | Status |
|---|---|---|---|---|---|
| Input-referred noise density at 10 kHz, from .noise | at most 40 | 71.703 | nV/rtHz | ss | missed on the schematic (stretch) |
| DC CMRR of 80 dB over input common mode 0.8 to 1.0 V, worst of 20 mismatch seeds | at least 80 | 67.506 | dB | ss sample 5 | missed on the schematic (stretch) |
| X-to-Z copy error, 3 sigma about the mean of 20 mismatch samples | at most 1 | 1.6932 | % | ss, 3sigma of 20 samples | missed on the schematic |

<!-- unmet:end -->

- StrongARM latch offset. Its sigma is above the 0.8 mV that the offset budget gives it, and a
  larger input pair or cross-coupled pair did not lower it, so the dominant device has not been
  found yet. The offset after calibration includes it: see its row above and the offset figure
  below.
- X-to-Z copy error over mismatch. Its 3 sigma is about twice the 1 % of the gain budget. Three
  sizes were tried, and the one that meets it costs the bandwidth (design notes, z_mirror: the
  X-to-Z copy over mismatch). The gain over mismatch (its row above, 20 samples a corner)
  includes its spread.
- The real-number model against the transistors (row model_gain) has no bench yet. Any other
  row without a figure was not measured in that run: its bench was not built yet at the run's
  commit, or its runs stopped, as the run's log says.
- Input noise at 10 kHz (stretch). The follower pairs are small and run 4.5 uA each; 40 nV/rtHz
  needs much larger pairs and more current. ngspice has no periodic noise analysis, so the figure
  is an estimate from .noise with the logic at rest.
- CMRR of 80 dB (stretch). Each of the four conversion paths would have to stay near 5 uV over
  the common-mode range; the design aims at 60 dB.
- Outside the three corners, at crossings of process, supply and resistor corner, the trim range
  falls just short of +-15 mV and the step exceeds 0.66 mV, because the DAC's unit current follows
  the transistors while Rx follows the poly (design notes, The crossings of the ranges).

## Calibration

Calibration runs at every rising edge of EN and takes 18 rising edges of CLK. During it CAL is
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
| 17 | 8 to 8.5 us | CAL low: inputs reconnect, half-step cell off | 0 | final | 0 |
| 18 on | from 8.5 us | DONE high until EN falls | 0 | final | 0 |

In each bit cycle the bit on trial is set on the rising edge, the latch is strobed on the falling
edge (LCLK rises), which leaves 250 ns for Z to settle, and the bit is kept on the next rising edge
if COMP = 0 (ZP below ZN) or cleared if COMP = 1. A set bit sinks its current from XP, which
raises V(ZP) - V(ZN), so a bit stays set while the output is still below zero. DONE rises on
the 18th rising edge after EN, which the benches count as 17.3 clock periods, because their EN
rises 0.15 us before the first edge.

EN low at any time resets the logic (TRIM = 100000, CAL = 1, DONE = 0) and turns every analog
branch off; the next EN calibrates afresh. A stopped clock leaves DONE low. A search that ends at
code 0 or 63 ran out of range; no pin flags it, so TRIM is the place to look.

![Calibration transient](calibration.png)

*The calibration transient at tt: V(ZP) - V(ZN), the trim code and LCLK, CAL and DONE, with the
core extracted and the logic's gate netlist under d_cosim. The input is zero until 12 us, then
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
and the amplifier sees INP on both sides. After about 9 us DONE rises, and from then on
V(ZP) - V(ZN) is ten times the input, referred to a calibrated zero. Read the output only while
DONE is high. To calibrate again, for example after a large change of temperature, drop EN
for at least one clock period and raise it again.

The gain is Rz/Rx. The IP is characterised with gain_res, which the user places beside it: Rx is
nine res_high_po units (w 5.73 um, L 34 um), three strings of three in parallel, 2.0 kOhm, between
XP and XN; Rz is ten such units in series, 20.0 kOhm, between ZP and ZN. All nineteen units are
alike and interleaved, so the ratio, and with it the gain, tracks over process, supply and
temperature, while each resistor alone moves by about 14 % with the resistor corner. No other
gain setting has been characterised. Rz also sets the bandwidth, through the pole of Rz/2
against the load on each Z output, and Rx sets the trim step, since the DAC's currents flow
through it. Nothing resistive may load the Z outputs, since a load in parallel with Rz lowers
the gain.
