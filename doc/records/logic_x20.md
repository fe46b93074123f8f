# The logic for x20 and SAT: the runs of the first cut

Runs of 2026-12-25 on branch logic-x20 (commits 7e1a92e and 681155d, then the merge b7b2050 of
main's "Issue 12: G20 and HALFP through the levels"), no mismatch. Design notes:
doc/design-notes.md, "sar_trim" and "The model".

## Logic bench (`make logic-bench`)

RTL and gate netlist in Icarus 13 against the bench model (tests/sar_trim_tb.sv, cases in
tests/cases/): logic_failures 0 on each, 48965 checks passed on the RTL and 48901 on the gate
netlist. The cases added: GAIN toggled once in every cycle 0 to 22 of a calibration (both
halves), seven of them with the clock stopped 20 us around the GAIN edge
(logic_gain.txt); GAIN toggled and toggled back across no, one or two rising edges, in a
calibration and after DONE (logic_gain_pulses.txt); the clamp test 3 uV inside and beyond either
end of the range at x10 and x20 (logic_sat.txt). Every calibration checks SAT, the strobe count
(6, or 7 at 000000 and 111111), G20 = GAIN after DONE and the residual at the present gain.

Planted changes to a copy of rtl/sar_trim.sv, each run through the RTL bench
(logic_failures): DONE not gated by GAIN = G20, 113; G20 taking gs1 with the DONE register
high, 18 (the bench checks that G20 moves only on an edge that found the register low, a race
that a zero-delay simulation cannot show as a pulse); SAT's sense at 000000 reversed, 11; at
111111, 12; no clamp strobe, 55; no restart on a GAIN change, 130; HALFP never set, 17. The sign
rule fault (tests/faults/sign_rule.patch) gives 374 on the RTL and 374 on the gate netlist.

## logic_tran (the cells in transistors)

`signoff sim signoff/shoal-trim.toml logic_tran --corner C --samples 0 -j 1 --out
build/signoff/lt-C`, C = tt, ss, ff, on the gate netlist of 7e1a92e (unchanged by the merge):

| corner | vector_ok | done_gain_stopped_v | done_gain_stopped_max_v (to 13 us) | idd_after_done_ua |
|---|---|---|---|---|
| tt | 1 | 1.47e-6 | 1.33e-6 | 0.552 |
| ss | 1 | 1.85e-6 | 1.72e-6 | 0.464 |
| ff | 1 | 1.37e-6 | 1.29e-6 | 0.731 |

vector_ok: TRIM 010011 for COMP 1 0 1 1 0 0, CAL falling at the 18th edge, DONE at the 19th,
strobes in cycles 11 to 16 and none after, HALFP never high, SAT and G20 low, DONE high just
before GAIN rises at 12.5 us with the clock stopped low since 12 us. About 3.5 minutes of CPU a
corner (tt, first run).

## model_check

`make model-check CORNER=tt` stops before any deck: bench model_check simulates z_mirror as its
extracted layout, and the drawn z_mirror (layout/z_mirror.tcl) has not yet the x20 copies that
main's schematic has (nfet_01v8 12 in the layout against 20 in the schematic, pfet_01v8 4 against
10, pfet_01v8_lvt 4 against 6). The same bench with every cell as its schematic:
`signoff sim signoff/shoal-trim.toml model_check --corner C --samples 0 -j 1 --schematic --out
build/signoff/model-check-C-sch` (about 70 s a corner, the three temperatures of the trim rows
included):

| corner | copy_ratio_x20 | gain_x20_model_db | gain_x20_transistors_db | gain_x20_err_db | gain_err_db | model_sat_inside | model_sat_beyond |
|---|---|---|---|---|---|---|---|
| tt | 1.906 | 25.566 | 25.501 | +0.066 | +0.021 | 2 | 2 |
| ss | 1.826 | 25.198 | 25.090 | +0.109 | +0.035 | 2 | 2 |
| ff | 1.910 | 25.557 | 25.504 | +0.053 | +0.019 | 2 | 2 |

The model reads high in x20 by twice to three times its x10 error: the Z output resistance,
which the model leaves out, halves with the second copies. The x20 gain itself is main's plain
second copy (25.1 to 25.5 dB against 26.02 +-0.5), the architecture's M6 finding, not the model's.

## Flow (`make flow`)

ORFS on the gate netlist of 7e1a92e with flow/sar_trim.sdc of 681155d (slow ss_100C_1v60, fast
ff_n40C_1v95, derate 0.95/1.05): setup slack 47.431 ns (slow; EN's recovery at lk_n), 49.023 ns
(fast); hold slack 0.756 ns (slow), 0.173 ns (fast); detailed-routing DRC 0, antennas 0; LVS
"Circuits match uniquely", 0 mismatches; the logic bench on 6_final.v, 0 failures. check_setup
reports nothing unconstrained. The ORFS run took 77 s of user CPU, 71 s wall.
