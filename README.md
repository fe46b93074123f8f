# shoal-trim

shoal-trim is a current-mode instrumentation amplifier for the sensor input of a SKY130
microcontroller: a fully differential second-generation current conveyor (FDCCII) with 20 dB of
gain set by Rz/Rx and common-mode rejection that does not rest on matched resistors. A 6-bit
current DAC at the X nodes trims its offset, set by a successive-approximation search each time
the IP is enabled. A second gain setting (GAIN = 1) doubles the X-to-Z current gain with the same
Rx and Rz, for 26.02 dB, and recalibrates; SAT says when the offset lies beyond the trim range.

```
 INP ─┬─[TG]─ YP ┐                                                 ┌─ ZP ──┬─ pin ZP
      └─[TG]─┐   │  fdccii_follower          z_mirror              │       Rz (gain_res)
 INN ───[TG]─┴ YN┤  2 lvt pairs, shared  GXP  class-A copies of    │       │
                 │  PMOS loads, CMFF,    GXN  the X branches,      ├─ ZN ──┴─ pin ZN
           CAL ─►│  class-A X stages ─────►  CMFF current remover ◄── VCTL ─ cmfb_amp ◄─ ZP,ZN
                 └─ XP ─┬─ pin XP ─ Rx (gain_res) ─ pin XN ─┬─ XN          (VDD/2 reference)
                        └──────────── trim_dac ─────────────┘
                                   TRIM[5:0] ▲
 strongarm_latch (reads ZP,ZN on LCLK) ─ COMP ─► sar_trim (CLK, EN, GAIN) ─► TRIM, CAL, HALFP,
                                                   LCLK, DONE, SAT, G20 (second Z copies on)
 bias_gen (IBIAS, EN) ─► every bias; EN low turns every branch off
```

## Ports

shoal_trim, the IP (spice/shoal_trim.spice):

| Port | Direction | What it is |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V, and ground |
| INP, INN | input | differential input, common mode 0.8 to 1.0 V |
| XP, XN | analog, force | the X stages' outputs, wired to Rx's terminals in gain_res |
| XSP, XSN | input, sense | the follower's X sense inputs, each joined to its force line at Rx's own terminal |
| ZP, ZN | output | the Z outputs, into Rz in gain_res; the output is V(ZP) - V(ZN) |
| IBIAS | input | 10 uA bias current from a source at VDD |
| CLK | input | 2 MHz calibration clock |
| EN | input | enable and reset, active high, low while VDD ramps |
| GAIN | input | 0: x10 (20 dB), 1: x20 (26.02 dB); a change recalibrates: DONE falls at once, even with CLK stopped, and rises again at the 21st clock edge after the change |
| DONE | output | high when the output is calibrated and valid at the present GAIN |
| SAT | output | high when the last calibration found the offset beyond the trim range (TRIM at 000000 or 111111 and the residual not bounded) |
| TRIM5 to TRIM0 | output | the trim code in use |

The user places gain_res beside the IP, with Rx between XP and XN and Rz between ZP and ZN, and
joins XSP to XP and XSN to XN at Rx's own terminals. The follower regulates the sense points, so
the force lines from the IP to Rx may carry wire resistance without adding to Rx, and no current
flows in the sense lines, which are routed beside their force lines. The benches join sense and
force at gain_res's terminals. With 50 Ohm in each force line and the sense pins still joined at
Rx, the gain moves by 0.0001 to 0.0003 dB at every corner, temperature and input common mode
(row gain_force50, limit +-0.02 dB), and the follower's loop margins stay at 60.4 deg or more in
common mode and 79.9 deg or more differentially. These figures are from `signoff sim
signoff/shoal-trim.toml gain --corner C --samples 0` and the same for follower_loop, C = tt, ss
and ff, on commit 078a27b with the core extracted and no mismatch.

GAIN selects x10 (0) or x20 (1) with the same Rx and Rz: z_mirror switches in a second copy of
each X branch, under a cascode of its own, and a second common-mode remover share with its own
control sink. GAIN may change at any time: DONE falls within a gate delay of the edge, even with
CLK stopped, and the IP recalibrates in the new setting (DONE again on the 21st clock edge). In
x20 the linear input range halves to +-15 mV. SAT is high after a calibration that found the
offset beyond the trim range (the clamp test, architecture, Calibration sequence): TRIM then
sits at 000000 or 111111 and the residual is not bounded. In x20 the gain is 25.90 to 25.95 dB, the bandwidth at least 4.126 MHz, the offset after calibration within +-0.28 mV and the power 0.705 mW at tt (make test of 94ecff7 (bash .ci/run on a clean clone, 2026-12-25, core extracted); the Results below).

shoal_analog (spice/shoal_analog.spice), on which the DC, AC and noise benches run, has the same
analog ports (VDD, VSS, INP, INN, XP, XN, XSP, XSN, ZP, ZN, IBIAS, EN), the logic's signals CAL,
G20 (the x20 copies on), HALFP (the clamp test's half-step cell at XP), D5 to D0, LCLK and COMP as
ports, and both ends of the CMFB loop: VCTL, which cmfb_amp drives,
and VCTLZ, the core's control input. shoal_trim joins VCTL to VCTLZ, and so does every bench
but cmfb_loop, which breaks the loop there.

## Results

<!-- results:begin -->
From `signoff run signoff/shoal-trim.toml` (make test) of 2026-12-25 in `bash .ci/run` on a clean clone of 3c4f8a7: fdccii_follower and z_mirror simulated as their extracted layouts in every bench, the other cells as schematics (the Status column says on the schematic whenever any cell is one); corners tt (1.8 V, 27 C), ss (1.62 V, -40 C, R and C high) and ff (1.98 V, 85 C, R and C low); mismatch rows on signoff's fixed seeds (samples 1 to N); Where names the corner, temperature, input common mode and sample of each row's worst figure.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Differential gain, 100 Hz to 100 kHz, 20 mV peak differential input, extracted core | at least 19.5, at most 20.5 | 19.913 | dB | ss temp=-40 vcm=0.8 | 19.913 | 19.957 | met on the schematic |
| -3 dB differential bandwidth with 2 pF on each Z output, extracted core | at least 4 | 4.566 | MHz | ss temp=85 vcm=0.8 | 4.566 | 6.4103 | met on the schematic |
| DC CMRR over input common mode 0.8 to 1.0 V, worst of 20 mismatch seeds | at least 60 | 64.478 | dB | ss sample 19 | 64.478 | 79.809 | met on the schematic |
| Input-referred offset after start-up calibration, whole circuit, each of 10 seeds | at least -1.5, at most 1.5 | 0.37782 | mV | ff sample 4 | -0.17492 | 0.37782 | met on the schematic |
| Clock cycles of 2 MHz from enable to calibration complete, whole circuit | at most 40 | 18.307 | cycles | ss sample 7 | 18.306 | 18.307 | met on the schematic |
| CMFB loop phase margin with 2 pF on each Z output | at least 55 | 79.64 | deg | ff temp=85 | 79.64 | 84.133 | met on the schematic |
| Supply power at typical, 1.8 V and 27 C, calibrated and running | at most 0.72 | 0.52655 | mW | tt | 0.52655 | 0.52655 | met on the schematic |
| Whole circuit at typical: input-referred offset after start-up calibration, each of 10 seeds | at least -1.5, at most 1.5 | 0.26817 | mV | tt sample 9 | -0.080159 | 0.26817 | met on the schematic |
| Phase margin of the follower's common-mode loop at XP/XN, wiring 0 to 1 pF a side | at least 55 | 65.234 | deg | ff temp=85 | 65.234 | 83.197 | met on the schematic |
| Phase margin of the follower's differential loop, wiring 0 to 1 pF a side | at least 55 | 81.906 | deg | ss temp=-40 | 81.906 | 87.418 | met on the schematic |
| Time from EN rising, after a VDD ramp with EN low, until XP, XN, ZP and ZN are each within 2 mV of their final values | at most 4 | 2.8486 | us | ss temp=27 | 2.3063 | 2.8486 | met on the schematic |
| Differential gain of the real-number model against the transistors' at the same corner | at least -0.3, at most 0.3 | 0.03909 | dB | ss | 0.020556 | 0.03909 | met on the schematic |
| Failures of the self-checking logic bench, RTL and gate netlist, with a reset test that fails on any unknown output | at most 0 | 0 |  | tt | 0 | 0 | met |
| Worst setup slack of the routed logic at the slow and fast corners with a 5 % derate | at least 0 | 47.431 | ns | tt | 47.431 | 47.431 | met |
| Worst hold slack of the routed logic at the slow and fast corners with a 5 % derate | at least 0 | 0.173 | ns | tt | 0.173 | 0.173 | met |
| Detailed-routing DRC and antenna violations of the routed logic | at most 0 | 0 |  | tt | 0 | 0 | met |
| Input-referred noise density at 10 kHz, from .noise | at most 40 | 71.97 | nV/rtHz | ss | 65.957 | 71.97 | missed on the schematic (stretch) |
| DC CMRR of 80 dB over input common mode 0.8 to 1.0 V, worst of 20 mismatch seeds | at least 80 | 64.478 | dB | ss sample 19 | 64.478 | 79.809 | missed on the schematic (stretch) |
| Differential gain, 100 Hz to 100 kHz, each of 20 mismatch samples (the specification's gain limits) | at least 19.5, at most 20.5 | 19.829 | dB | ss sample 6 | 19.829 | 20.111 | met on the schematic |
| Differential gain at 1 kHz, sigma over 20 mismatch samples, relative to the mean | at most 0.01 | 0.0074101 |  | ss, sigma/mean of 20 samples | 0.0057978 | 0.0074101 | met on the schematic (stretch) |
| Gain with 50 Ohm in each force line and the sense pins at Rx, less the gain without, 100 Hz to 100 kHz, in the same run (the architecture, X sense) | at least -0.02, at most 0.02 | 0.00030201 | dB | ss force50=1 temp=85 vcm=1.0 | 0.00012706 | 0.00030201 | met on the schematic |
| Clock cycles from EN to DONE, whole circuit: the sequence's 18.3 (19 clock edges, the first 0.15 cycles after EN; the architecture, Calibration sequence) within a quarter cycle, each of 10 samples | at least 18.05, at most 18.55 | 18.307 | cycles | ss sample 7 | 18.306 | 18.307 | met on the schematic |
| X intrinsic resistance at the least branch current (the architecture, Budgets, gain) | at most 15 | 13.94 | Ohm | ff temp=85 | 3.9097 | 13.94 | met on the schematic |
| Least X-branch current at +-30 mV with the DAC's current all on one side (design review R8) | at least 4 | 22.099 | uA | ff temp=-40 | 22.099 | 28.466 | met on the schematic |
| Input TG on-resistance at CM 0.8, 0.9 and 1.0 V (design review R7) | at most 5 | 1.1645 | kOhm | ss temp=-40 | 0.11218 | 1.1645 | met on the schematic |
| Phase margin of the follower's common-mode loop with 50 Ohm in each force line, wiring 0 to 1 pF a side at Rx or at the X pins (the locked follower_loop_cm's limit) | at least 55 | 65.161 | deg | ff temp=85 | 65.161 | 83.134 | met on the schematic |
| Phase margin of the follower's differential loop with 50 Ohm in each force line, wiring 0 to 1 pF a side at Rx or at the X pins (the locked follower_loop_dm's limit) | at least 55 | 81.032 | deg | ss temp=-40 | 81.032 | 87.158 | met on the schematic |
| X-to-Z copy error (the architecture, Budgets, gain; design review R9) | at least -1, at most 1 | -0.17646 | % | ss temp=-40 | -0.17646 | 0.027672 | met on the schematic |
| X-to-Z copy error, 3 sigma about the mean of 20 mismatch samples | at most 1 | 1.844 | % | tt, 3sigma of 20 samples | -2.0058 | 1.844 | missed on the schematic |
| Second harmonic of ZP - ZN at 20 mV peak differential, 10 kHz, CAL = 0 at the nulling code, each of 10 samples (the architecture, Budgets, linear input range) | at most -60 | -43.611 | dB | ss sample 1 | -76.371 | -43.611 | missed on the schematic |
| Third harmonic of ZP - ZN, as distortion_hd2 | at most -60 | -74.085 | dB | ff sample 6 | -89.014 | -74.085 | met on the schematic |
| Z output resistance (the architecture, Budgets, gain; design review R9, R11) | at least 2 | 2.5605 | MOhm | ss temp=-40 | 2.5605 | 4.3159 | met on the schematic |
| Trim range, input-referred, +- (the architecture, Budgets, offset and trim) | at least 15 | 15.431 | mV | ff temp=-40 | 15.431 | 19.894 | met on the schematic |
| Trim step, input-referred (the architecture, Budgets, offset and trim) | at most 0.66 | 0.63155 | mV | ss temp=85 | 0.48986 | 0.63155 | met on the schematic |
| Trim step, input-referred, each of 20 mismatch samples | at most 0.66 | 0.63236 | mV | ss sample 15 | 0.4795 | 0.63236 | met on the schematic |
| MSB step (011111 to 100000) less one step, each of 20 mismatch samples (the architecture, Budgets, offset and trim: unit sigma 1.5 %) | at least -0.5, at most 0.5 | -0.22908 | step | ss sample 10 | -0.22908 | 0.1006 | met on the schematic |
| A set bit sinks from XP (the architecture, Sign rule; design review R2) | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| Shift of the half-step cell while CAL = 1, in code steps (design review R3) | at least 0.45, at most 0.55 | 0.50397 | step | ff temp=85 | 0.50291 | 0.50397 | met on the schematic |
| Shift of the half-step cell steered to XP (HALFP = 1) at code 63 with CAL = 1, in code steps: code 64 for the clamp test (the architecture, Calibration sequence; design review M3) | at least 0.9, at most 1.1 | 1.0028 | step | ss temp=85 | 1.0021 | 1.0028 | met on the schematic |
| Current of the half-step cell with CAL = 0 and HALFP = 1, all of I(XP) at code 000000: off whatever HALFP is (the architecture, Calibration sequence; design review M3) | at most 0.01 | 2.3258e-05 | uA | ff temp=85 | 6.7103e-06 | 2.3258e-05 | met on the schematic |
| DAC output resistance per side, X at 0.8 to 1.0 V (the architecture, Budgets, CMRR) | at least 20 | 65.336 | MOhm | ff temp=85 | 65.336 | 137.26 | met on the schematic |
| Trim range of the real-number model, input-referred, +-, half the span of codes 000000 to 111111 (the architecture, Budgets, offset and trim) | at least 15 | 15.525 | mV | ff temp=-40 | 15.525 | 20.011 | met on the schematic |
| Largest step between adjacent codes of the real-number model, input-referred (the architecture, Budgets, offset and trim) | at most 0.66 | 0.63574 | mV | ss temp=85 | 0.49299 | 0.63574 | met on the schematic |
| Differential gain in x20 of the real-number model against the transistors' at the same corner (as model_gain, which is x10) | at least -0.3, at most 0.3 | 0.074698 | dB | ss | 0.035319 | 0.074698 | met on the schematic |
| Calibrations of the real-number model ending at 000000 and 111111 with the null just inside the range, SAT 0 (of 2) | at least 2 | 2 |  | tt | 2 | 2 | met on the schematic |
| Calibrations of the real-number model ending at 000000 and 111111 with the null just beyond the range, SAT 1 (of 2) | at least 2 | 2 |  | tt | 2 | 2 | met on the schematic |
| Rz/Rx over 20 mismatch samples, 3 sigma about the mean (the architecture, Budgets, gain: 0.3 %) | at most 0.3 | 0.15911 | % | ss, 3sigma of 20 samples | -0.18193 | 0.15911 | met on the schematic |
| StrongARM latch offset sigma at its inputs, 20 mismatch samples (the architecture, Budgets, offset and trim) | at most 0.8 | 0.68872 | mV | ff, sigma of 20 samples | 0.66708 | 0.68872 | met on the schematic |
| Latch decision time at 1 mV input (within the 250 ns strobe) | at most 25 | 8.966 | ns | ss temp=85 | 3.1563 | 8.966 | met on the schematic |
| Z common mode against VDD/2 with the loop closed (the architecture, Budgets, CMFB loop) | at least -20, at most 20 | 8.1633 | mV | ss temp=-40 | 1.5572 | 8.1633 | met on the schematic |
| CMFB loop gain at 1 kHz (the architecture, Budgets, CMFB loop: at least 40 dB) | at least 40 | 41.085 | dB | ss temp=-40 | 41.085 | 46.328 | met on the schematic |
| Z common mode at which the cmfb_amp gives its nominal VCTL current, against VDD/2 (the architecture, Budgets, CMFB loop) | at least -20, at most 20 | 7.8464 | mV | ss temp=85 | -5.6454 | 7.8464 | met on the schematic |
| Every bias within 1 % of its final value after EN rises, loaded by the blocks it feeds | at most 2 | 1.9548 | us | tt temp=85 | 1.2368 | 1.9548 | met on the schematic |
| Least XP from EN rising until settled, both starts of bench startup (the architecture, Calibration sequence: no junction forward-biased) | at least -0.1 | -0.0068819 | V | tt temp=85 | -0.0068819 | 0.70053 | met on the schematic |
| Greatest XP less VDD from EN rising until settled, both starts of bench startup (the architecture, Calibration sequence: no junction forward-biased) | at most 0.1 | -0.38099 | V | ff temp=85 | -0.74378 | -0.38099 | met on the schematic |
| Least XN from EN rising until settled, both starts of bench startup (the architecture, Calibration sequence: no junction forward-biased) | at least -0.1 | -0.0068024 | V | tt temp=85 | -0.0068024 | 0.70051 | met on the schematic |
| Greatest XN less VDD from EN rising until settled, both starts of bench startup (the architecture, Calibration sequence: no junction forward-biased) | at most 0.1 | -0.38101 | V | ff temp=85 | -0.74378 | -0.38101 | met on the schematic |
| Least ZP from EN rising until settled, both starts of bench startup (the architecture, Calibration sequence: no junction forward-biased) | at least -0.1 | 0.0087002 | V | ff temp=-40 | 0.0087002 | 0.98884 | met on the schematic |
| Greatest ZP less VDD from EN rising until settled, both starts of bench startup (the architecture, Calibration sequence: no junction forward-biased) | at most 0.1 | -0.21968 | V | ss temp=-40 | -0.57898 | -0.21968 | met on the schematic |
| Least ZN from EN rising until settled, both starts of bench startup (the architecture, Calibration sequence: no junction forward-biased) | at least -0.1 | 0.0086746 | V | ff temp=-40 | 0.0086746 | 0.98882 | met on the schematic |
| Greatest ZN less VDD from EN rising until settled, both starts of bench startup (the architecture, Calibration sequence: no junction forward-biased) | at most 0.1 | -0.21964 | V | ss temp=-40 | -0.57891 | -0.21964 | met on the schematic |
| VDD current with EN low, after a VDD ramp and after an EN pulse with the clock stopped (design review R4, R5) | at most 1 | 0.96886 | uA | ff | 0.47851 | 0.96886 | met on the schematic |
| VDD current with EN low again after an EN pulse with the clock stopped | at most 1 | 0.28702 | uA | ff | 0.012441 | 0.28702 | met on the schematic |
| IBIAS pin with EN low and the bench's 10 uA still forced (design review R5) | at most 0.2 | 0.010867 | V | ff | 0.0085375 | 0.010867 | met on the schematic |
| DONE stays low while VDD ramps from 0 in 10 us with EN low, from VDD = 1.0 V on (design review R4) | at most 0.2 | 4.5163e-06 | V | ff | 1.4554e-06 | 4.5163e-06 | met on the schematic |
| DONE stays low through an EN pulse with the clock stopped (the architecture, Calibration sequence) | at most 0.2 | 7.8289e-07 | V | ss | 5.6814e-07 | 7.8289e-07 | met on the schematic |
| The synthesised logic at transistor level gives the expected code and cycle count for one known vector | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| DONE 50 ns after GAIN rises with the clock stopped after DONE, the synthesised logic at transistor level (the architecture, Modes: Second gain setting; design review M4) | at most 0.2 | 1.8472e-06 | V | ss | 1.3745e-06 | 1.8472e-06 | met on the schematic |
| Cells of the routed logic's GDS (Magic's extraction) that Netgen finds unlike its routed gate netlist | at most 0 | 0 |  | tt | 0 | 0 | met |
| Failures of the self-checking logic bench on the routed gate netlist (6_final.v) | at most 0 | 0 |  | tt | 0 | 0 | met |
| Differential gain at x20, 100 Hz to 100 kHz, 10 mV peak differential input, extracted core: 26.02 dB +-0.5 | at least 25.52, at most 26.52 | 25.899 | dB | ss g20=1 temp=-40 vcm=0.8 | 25.899 | 25.95 | met on the schematic |
| -3 dB differential bandwidth at x20 with 2 pF on each Z output, extracted core | at least 4 | 4.1256 | MHz | ff g20=1 temp=85 vcm=0.8 | 4.1256 | 5.7512 | met on the schematic |
| DC CMRR at x20 over input common mode 0.8 to 1.0 V, worst of 20 mismatch samples | at least 60 | 64.506 | dB | ss g20=1 sample 19 | 64.506 | 80.104 | met on the schematic |
| Input-referred offset after start-up calibration at x20 (GAIN = 1 from EN), whole circuit, each of 10 samples | at least -1.5, at most 1.5 | 0.28121 | mV | tt g20=1 sample 7 | -0.25442 | 0.28121 | met on the schematic |
| Clock cycles from EN to DONE at x20, whole circuit, each of 10 samples | at most 40 | 18.307 | cycles | ss g20=1 sample 7 | 18.306 | 18.307 | met on the schematic |
| CMFB loop phase margin at x20 with 2 pF on each Z output | at least 55 | 65.444 | deg | ff g20=1 temp=85 | 65.444 | 74.845 | met on the schematic |
| Z common mode against VDD/2 at x20 with the loop closed: VCTL trims only the remainder (design review M6) | at least -20, at most 20 | 8.1635 | mV | ss g20=1 temp=-40 | 0.38359 | 8.1635 | met on the schematic |
| CMFB loop gain at 1 kHz at x20, where Z's common-mode resistance halves (design review Z4) | at least 40 | 41.091 | dB | ss g20=1 temp=-40 | 41.091 | 46.34 | met on the schematic |
| VDD current with EN low and GAIN high, after a VDD ramp and after an EN pulse with the clock stopped (design review Z5) | at most 1 | 0.99158 | uA | ff g20=1 | 0.49351 | 0.99158 | met on the schematic |
| Phase margin of the follower's common-mode loop at x20, wiring 0 to 1 pF a side (the second copy's gate on GX) | at least 55 | 61.258 | deg | ff g20=1 temp=85 | 61.258 | 81.249 | met on the schematic |
| Phase margin of the follower's differential loop at x20, wiring 0 to 1 pF a side (the second copy's gate on GX) | at least 55 | 83.682 | deg | ss g20=1 temp=-40 | 83.682 | 88.164 | met on the schematic |
| X-to-Z copy error at x20, against two (the architecture, Second gain setting) | at least -1, at most 1 | -0.17646 | % | ss g20=1 temp=-40 | -0.17646 | 0.026953 | met on the schematic |
| Least VSD - VSDsat of the Z copies, their PMOS cascodes and the NMOS remover cascodes at x20, each Z at VDD/2 -+150 mV (the architecture, Second gain setting: the Z cascodes at twice the current) | at least 0 | 88.977 | mV | ss g20=1 temp=-40 | 88.977 | 161.56 | met on the schematic |
| Supply power at x20, typical, 1.8 V and 27 C, calibrated and running (the architecture: the thinnest margin of the design) | at most 0.72 | 0.70519 | mW | tt g20=1 | 0.70519 | 0.70519 | met on the schematic |
| Clock cycles from each GAIN edge (x10 to x20 while DONE = 1, and back) to DONE, whole circuit | at most 40 | 20.31 | cycles | ss | 20.309 | 20.31 | met on the schematic |
| DONE from 20 ns after each GAIN edge until its return: low at once and no pulse at the restart (design review M4) | at most 0.2 | 9.7329e-08 | V | ff | 2.8733e-09 | 9.7329e-08 | met on the schematic |
| Input-referred offset after each GAIN edge's calibration, and after the first (x10, x20, x10 again) | at least -1.5, at most 1.5 | 0.29434 | mV | ss | -0.27423 | 0.29434 | met on the schematic |
| Gain of a 2 mV step after the switch to x20 | at least 25.52, at most 26.52 | 25.926 | dB | ff | 25.926 | 25.944 | met on the schematic |
| Gain of a 2 mV step at x10 before the switch | at least 19.5, at most 20.5 | 19.923 | dB | ff | 19.923 | 19.945 | met on the schematic |
| Gain of a 2 mV step after the switch back to x10 | at least 19.5, at most 20.5 | 19.923 | dB | ff | 19.923 | 19.945 | met on the schematic |
| SAT after calibration with the null half a step inside either end of the trim range (design review M3) | at most 0 | 0 |  | tt ixp=1.772e-05 | 0 | 0 | met on the schematic |
| SAT after calibration with the null half a step beyond either end of the trim range (design review M3) | at least 1 | 1 |  | tt ixp=1.829e-05 | 1 | 1 | met on the schematic |
<!-- results:end -->

## Datasheet

doc/datasheet.md gives the pins, operating conditions, electrical characteristics (min, typical
and max over the corners, each row with the run and the netlist that made it), what is not met
(as signoff/pending lists it), the calibration sequence, the main curves, how to wire Rx's force
and sense lines, and an application note on the trim range and step over the resistor spread. `make datasheet` writes its tables from the last
`make test` (build/signoff/shoal-trim/spec; `SPEC=` names another run's spec folder) with
scripts/datasheet_table.tcl. `make plots` redraws doc/*.png: the drawn cells through KLayout's
Python module (`PYTHON_EXE`), and the curves through scripts/plot_curves.py: gain against
frequency in each setting (x10, x20) from bench bandwidth at tt, ss and ff, the calibration transient of `make cal SEED=7`,
and the offsets of `make cal-stats` beside the transistors' of that run. The project imports
matplotlib for these curves, and `make plots` installs it from PyPI into a venv under build/venv
on first use.

## Set-up and use

Two commands, from the repository's root on a machine of this project's kind (with ngspice,
xschem, Yosys, Icarus Verilog, OpenROAD with its flow scripts under FLOW_HOME, Magic, Netgen,
KLayout, the sky130A kit under PDK_ROOT and `signoff`):

    bash .ci/run          # installs the Debian packages it uses, then runs the tests: make test
    make sim CORNER=tt    # the main job: every bench at one corner, without mismatch

`make sim` simulates fdccii_follower and z_mirror as their extracted layouts and the other
cells as schematics, and says so. Other targets, each saying where its figures come from:

- `make layout`: the drawn core (GDS from layout/*.tcl), each cell's DRC, LVS, area, wiring
  capacitance and own row on the extracted layout.
- `make cal SEED=7`: the calibration at tt on mismatch draw 7, at x10 and at x20 (offset before and after, code,
  cycles), on transistors.
- `make model-check CORNER=ss`: the real-number model (model/shoal_trim_model.sv) with its
  parameters measured on the blocks at the corner, against the transistors' gain, with the
  model's own trim range and largest step.
- `make distortion-ip CORNER=tt SEED=7`: the whole IP after its own calibration, then 20 mV
  peak differential at 10 kHz: the code found and the second and third harmonics, for the first
  two samples of mismatch draw 7 (results kept in doc/records/distortion_ip.md). The distortion
  rows themselves come from bench distortion on shoal_analog, in `make test`.
- `make cal-stats`: the model calibrated over 1000 mismatch draws at each corner (offset before
  and after, as percentiles).
- `make flow`: the logic through the kit's stock OpenROAD flow (flow/), with slack at the slow and
  fast corners, routing violations and Magic/Netgen LVS.
- `make netlist`, `make logic`, `make extract`, `make plots`, `make results` (the table above,
  from the last `signoff run`).

The benches drive the IP as a user would: INP and INN through 1 kOhm a side (a bridge sensor),
CLK and EN through kit buffers from the bench's pulses, each block loaded by the blocks it feeds.
DC and AC benches hold EN, CAL, LCLK and the code at fixed levels.

The whole-IP calibration runs carry the logic as its Yosys gate netlist under ngspice's d_cosim
(Icarus Verilog, bench/sar_trim_cosim.spice) with every analog block in transistors; the benches
logic_tran and power simulate the same gate netlist at transistor level
(build/logic/sar_trim.spice, from scripts/v2spice.tcl). The routed block of `make flow` is not
that netlist: the flow adds a clock tree of three clkbuf_8 (with one clkinv_1 as its dummy load),
a clkdlybuf4s15_1 on every port but CLK, one dlygate4sd3_1 hold buffer, one a21oi_1 sized up to
a21oi_2, and tap and fill cells (98 logic cells against 82). These move edges by about a
nanosecond in a 500 ns cycle and do not change the function: `make flow` runs the logic bench on
the routed netlist (routed_failures), Netgen matches Magic's extraction of the routed GDS to it,
and OpenSTA times it at the slow and fast corners with the 5 % derate. Their power is not in the
power bench. The flow also writes the routed netlist in SPICE (build/flow/sar_trim.cdl,
OpenROAD's write_cdl); scripts/v2spice.tcl stays, since the benches' synthesised netlist needs
no flow run before them.

## Sign-off

The project needs `signoff`, the sign-off command of this machine: `make test` runs
`signoff run` on signoff/shoal-trim.toml, which judges every row of the specification at its
corners and seeds, and on signoff/fdccii_follower.toml and signoff/z_mirror.toml, which check the
drawn cells' DRC and LVS. Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that
every miss is on the pending list, `signoff/pending`, which CI prints with each miss's reason.

## Files

    xschem/   leaf schematics          spice/   the levels above (fdccii_core, shoal_analog, shoal_trim)
    rtl/      sar_trim.sv              bench/   ngspice decks, one a bench; the logic's d_cosim view
    model/    the real-number model    flow/    the logic's ORFS configuration, constraints and checks
    layout/   Magic Tcl of the drawn core (fdccii_follower, z_mirror)
    scripts/  Tcl: synthesis netlist to SPICE, merged extraction, figures, tables, model check,
              calibration statistics; plot_layout.py for doc/*.png
    tests/    tcltest cases, the logic bench and its cases (tests/cases/), planted faults
    signoff/  configurations, locked limits, pending list
    doc/      datasheet, design_review.rst (review table), design-notes.md (the design and its
              failures), records/ (the runs, one file a subject), pictures
