# shoal-trim

shoal-trim is a current-mode instrumentation amplifier for the sensor input of a SKY130
microcontroller: a fully differential second-generation current conveyor (FDCCII) with 20 dB of
gain set by Rz/Rx and common-mode rejection that does not rest on matched resistors. A 6-bit
current DAC at the X nodes trims its offset, set by a successive-approximation search each time
the IP is enabled.

```
 INP ─┬─[TG]─ YP ┐                                                 ┌─ ZP ──┬─ pin ZP
      └─[TG]─┐   │  fdccii_follower          z_mirror              │       Rz (gain_res)
 INN ───[TG]─┴ YN┤  2 lvt pairs, shared  GXP  class-A copies of    │       │
                 │  PMOS loads, CMFF,    GXN  the X branches,      ├─ ZN ──┴─ pin ZN
           CAL ─►│  class-A X stages ─────►  CMFF current remover ◄── VCTL ─ cmfb_amp ◄─ ZP,ZN
                 └─ XP ─┬─ pin XP ─ Rx (gain_res) ─ pin XN ─┬─ XN          (VDD/2 reference)
                        └──────────── trim_dac ─────────────┘
                                   TRIM[5:0] ▲
 strongarm_latch (reads ZP,ZN on LCLK) ─ COMP ─► sar_trim (CLK, EN) ─► TRIM, CAL, LCLK, DONE
 bias_gen (IBIAS, EN) ─► every bias; EN low turns every branch off
```

## Results

<!-- results:begin -->
From `signoff run signoff/shoal-trim.toml` (make test) of 2026-12-24, on the schematic: corners tt (1.8 V, 27 C), ss (1.62 V, -40 C, R and C high) and ff (1.98 V, 85 C, R and C low); mismatch rows on signoff's fixed seeds (samples 1 to N); Where names the corner, temperature, input common mode and sample of each row's worst figure.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Differential gain, 100 Hz to 100 kHz, 20 mV peak differential input, extracted core | at least 19.5, at most 20.5 | 19.916 | dB | ff temp=85 vcm=0.8 | 19.916 | 19.956 | met on the schematic |
| -3 dB differential bandwidth with 2 pF on each Z output, extracted core | at least 4 | 4.2519 | MHz | ss temp=85 vcm=0.8 | 4.2519 | 5.7272 | met on the schematic |
| DC CMRR over input common mode 0.8 to 1.0 V, worst of 20 mismatch seeds | at least 60 | 65.466 | dB | ss sample 9 | 65.466 | 80.703 | met on the schematic |
| Input-referred offset after start-up calibration, whole circuit, each of 10 seeds | at least -1.5, at most 1.5 | -36975 | mV | ff sample 9 | -36975 | 0.30617 | missed on the schematic |
| Clock cycles of 2 MHz from enable to calibration complete, whole circuit | at most 40 | 29.302 | cycles | ff sample 9 | 15.302 | 29.302 | met on the schematic |
| CMFB loop phase margin with 2 pF on each Z output | at least 55 | 82.299 | deg | ff temp=85 | 82.299 | 86.165 | met on the schematic |
| Supply power at typical, 1.8 V and 27 C, calibrated and running | at most 0.72 | 0.48509 | mW | tt | 0.48509 | 0.48509 | met on the schematic |
| Input-referred noise density at 10 kHz, from .noise | at most 40 | 73.199 | nV/rtHz | ss | 67.218 | 73.199 | missed on the schematic (stretch) |
| DC CMRR of 80 dB over input common mode 0.8 to 1.0 V, worst of 20 mismatch seeds | at least 80 | 65.466 | dB | ss sample 9 | 65.466 | 80.703 | missed on the schematic (stretch) |
| Offset after calibration at the typical corner, each of 10 seeds (the first cut's bar) | at least -1.5, at most 1.5 | 0.30617 | mV | tt sample 10 | -0.13212 | 0.30617 | met on the schematic |
| X intrinsic resistance at the least branch current (the architecture, Budgets, gain) | at most 15 | 4.51 | Ohm | tt | 4.51 | 4.51 | met on the schematic |
| Least X-branch current at +-30 mV with the DAC's current all on one side (design review R8) | at least 4 | 26.036 | uA | tt | 26.036 | 26.036 | met on the schematic |
| Input TG on-resistance at CM 0.8, 0.9 and 1.0 V (design review R7) | at most 5 | 1.1508 | kOhm | ss | 1.1508 | 1.1508 | met on the schematic |
| Phase margin of the follower's common-mode loop at XP/XN, wiring 0 to 1 pF a side (second review, case 1) | at least 55 | 71.568 | deg | ff temp=85 | 71.568 | 83.988 | met on the schematic |
| Phase margin of the follower's differential loop, wiring 0 to 1 pF a side (second review, case 1) | at least 55 | 85.736 | deg | ss temp=-40 | 85.736 | 89.358 | met on the schematic |
| X-to-Z copy error (the architecture, Budgets, gain; design review R9) | at most 1 | -0.0323 | % | tt | -0.0323 | -0.0323 | met on the schematic |
| Z output resistance, at 27 and 85 C (the architecture, Budgets, gain; design review R9, R11) | at least 2 | 4.3575 | MOhm | tt temp=27 | 4.3575 | 4.4242 | met on the schematic |
| Trim range, input-referred, +- (the architecture, Budgets, offset and trim) | at least 15 | 18.29 | mV | tt | 18.29 | 18.29 | met on the schematic |
| Trim step, input-referred (the architecture, Budgets, offset and trim) | at most 0.66 | 0.58062 | mV | tt | 0.58062 | 0.58062 | met on the schematic |
| A set bit sinks from XP (the architecture, Sign rule; design review R2) | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| Shift of the half-step cell while CAL = 1, in code steps (design review R3) | at least 0.45, at most 0.55 | 0.50317 | step | tt | 0.50317 | 0.50317 | met on the schematic |
| DAC output resistance per side, X at 0.8 to 1.0 V (the architecture, Budgets, CMRR) | at least 20 | 99.841 | MOhm | tt | 99.841 | 99.841 | met on the schematic |
| Rz/Rx over 20 mismatch samples, 3 sigma about the mean (the architecture, Budgets, gain: 0.3 %) | at most 0.3 | 0.15863 | % | tt, 3sigma of 20 samples | -0.18116 | 0.15863 | met on the schematic |
| StrongARM latch offset sigma at its inputs, 20 mismatch samples (the architecture, Budgets, offset and trim) | at most 0.8 | 0.78806 | mV | tt, sigma of 20 samples | 0.78806 | 0.78806 | met on the schematic |
| Latch decision time at 1 mV input (within the 250 ns strobe) | at most 25 | 10.608 | ns | tt | 10.608 | 10.608 | met on the schematic |
| Z common mode against VDD/2 with the loop closed (the architecture, Budgets, CMFB loop) | at least -20, at most 20 | 7.694 | mV | tt | 7.694 | 7.694 | met on the schematic |
| Z common mode at which the cmfb_amp gives its nominal VCTL current, against VDD/2 (the architecture, Budgets, CMFB loop) | at least -20, at most 20 | 1.066 | mV | tt | 1.066 | 1.066 | met on the schematic |
| Every bias within 1 % of its final value after EN rises (the calibration's settle is 4 us) | at most 2 | 1.139 | us | tt | 1.139 | 1.139 | met on the schematic |
| VDD current with EN low, after a VDD ramp and after an EN pulse with the clock stopped (design review R4, R5) | at most 1 | 0.47771 | uA | tt | 0.47771 | 0.47771 | met on the schematic |
| VDD current with EN low again after an EN pulse with the clock stopped | at most 1 | 0.0097666 | uA | tt | 0.0097666 | 0.0097666 | met on the schematic |
| IBIAS pin with EN low and the bench's 10 uA still forced (design review R5) | at most 0.2 | 0.0098948 | V | tt | 0.0098948 | 0.0098948 | met on the schematic |
| DONE stays low while VDD ramps with EN low, from VDD = 1.0 V on (design review R4) | at most 0.2 | 0.00052896 | V | tt | 0.00052896 | 0.00052896 | met on the schematic |
| DONE stays low through an EN pulse with the clock stopped (the architecture, Calibration sequence) | at most 0.2 | 3.5867e-05 | V | tt | 3.5867e-05 | 3.5867e-05 | met on the schematic |
| Failures of the logic bench: RTL and gate netlist against a behavioural comparator (design review R2, R4) | at most 0 | 0 |  | tt | 0 | 0 | met |
| The synthesised logic at transistor level gives the expected code and cycle count for one known vector | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
<!-- results:end -->

## Set-up and use

Two commands, from the repository's root on a machine of this project's kind (with ngspice,
xschem, Yosys, Icarus Verilog, the sky130A kit under PDK_ROOT and `signoff`):

    bash .ci/run          # installs the Debian packages it uses, then runs the tests: make test
    make sim CORNER=tt    # the main job: every bench at one corner, on the schematic

Other targets: `make cal SEED=7` (the calibration at tt on mismatch draw 7: offset before and
after, code, cycles), `make netlist`, `make logic`, `make results` (the table above, from the
last `signoff run`); `make layout`, `make model-check` and `make flow` are not built yet and say
so.

## Sign-off

The project needs `signoff`, the sign-off command of this machine: `make test` runs
`signoff run signoff/shoal-trim.toml`, which judges every row of the specification at its
corners and seeds. Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that every
miss is on the pending list, `signoff/pending`, which CI prints with each miss's reason.

## Files

    xschem/   leaf schematics          spice/   the levels above (fdccii_core, shoal_analog, shoal_trim)
    rtl/      sar_trim.sv              bench/   ngspice decks, one a bench
    scripts/  Tcl: synthesis netlist to SPICE, figures, tables    tests/   tcltest cases, the logic bench
    signoff/  configurations, locked limits, pending list         doc/     review table, design notes
    layout/   Magic Tcl of the drawn core
