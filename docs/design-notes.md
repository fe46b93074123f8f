# Design notes

Each design failure met while building shoal-trim: what failed, its cause, and the fix. Figures
name the run that made them (command, corner, seed or samples); all are on the schematic.

## gain_res: one Rx unit matched Rz/Rx to 0.62 % at 3 sigma

- Seen: `signoff sim signoff/shoal-trim.toml gain_res --corner tt --samples 20` gave Rz/Rx
  within 0.62 % at 3 sigma about the mean, against the 0.3 % of the architecture (Budgets, gain),
  with Rx one res_high_po unit (w 5.73 um, L 34 um) and Rz ten such units in series.
- Cause: the single Rx unit carries the ratio's spread (0.17 % sigma per unit in the kit's
  mismatch model; Rz's ten units average theirs down to about 0.05 %).
- Fix: Rx as nine units, three strings of three in parallel (still 2.0 kOhm); the same run gives
  0.16 % at 3 sigma.
