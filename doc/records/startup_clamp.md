# The X clamps: the other benches before and after

Design note: doc/design-notes.md, "z_mirror: XP and XN below VSS when EN rises".
Runs: `signoff sim signoff/shoal-trim.toml BENCH --corner C --samples 0` (calibration with its
samples), the core extracted, on 74cffd8 (before) and on 31e39a5 (after), 2026-12-24.

| bench | corner | before | after |
|---|---|---|---|
| gain | tt | 19.929 to 19.952 dB | the same |
| gain | ss | 19.917 to 19.958 dB | the same |
| bandwidth | tt | 4.4703 MHz | 4.4712 MHz |
| bandwidth | ss | 4.3580 MHz | 4.3592 MHz |
| noise | tt | 67.354 nV/rtHz | the same |
| follower_loop, common mode | tt | 70.74 deg | 70.62 deg |
| follower_loop, common mode | ff | 60.44 deg | 60.33 deg |
| follower_loop, differential | tt | 82.58 deg | 82.54 deg |
| powerdown_idd | ff | 0.8554 uA | 0.8556 uA |
| calibration, offset after (samples 1 to 10) | tt | -0.21 to +0.26 mV | -0.30 to +0.39 mV |
| calibration, cycles (samples 1 to 10) | tt | 17.31 | 17.31 |

The offsets move because the netlist gained two devices and the kit draws its mismatch in
instance order, so each sample is a new draw (offsets before trim differ by 0.1 to 1.1 mV).
Sample 5's deck gave +0.393461 mV with the clamps and +0.393459 mV with their gates at VSS.
