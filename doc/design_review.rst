# Review table

Each finding of the design review of the plan (R1 to R11) and of the second review of the plan
(case 1), the test or run that shows it handled, and its state. Runs are `signoff sim` or
`signoff run` on signoff/shoal-trim.toml, on the schematic; the state names what that run
showed, and "open" where it did not show the finding handled. Figures are from
`signoff run signoff/shoal-trim.toml` of 2026-12-24 unless a `signoff sim` run is named.

| finding | what it asks | test or run | state |
|---|---|---|---|
| R1 benches cannot set normal mode | AC, DC and noise benches on shoal_analog with CAL = 0, LCLK = 0, a fixed code | bench/gain.sp, bandwidth.sp, cmrr.sp, cmfb_loop.sp, noise.sp instantiate shoal_analog and drive CAL = 0, LCLK = 0, D = 100000 (cmrr also 000000, 111111) | handled: those decks drive VCAL 0, VLCLK 0 and a fixed code; signoff ran them at every corner |
| R2 search direction | sign of a set bit; keep on COMP = 0; seeds of both signs | trim_dac bench (sign_ok, row dac_sign); logic bench (offsets of both signs, row logic_bench); calibration bench over 10 seeds | handled: dac_sign met (tt); logic_bench 0 failures with offsets of both signs; the planted fault sign_rule (keep on COMP = 1) is caught by logic_bench; calibration over 10 seeds at tt and ss with pre-trim offsets of -4.7 to +6.1 mV ends within -0.13 to +0.31 mV |
| R3 residual a whole step | half-unit cell on while CAL = 1 | trim_dac bench (half_ua, row dac_half); calibration bench prints offset_before_mv, offset_after_mv, trim_code | handled: half_shift_lsb 0.503 step (tt); offset after calibration -0.13 to +0.31 mV over the 20 seeds at tt and ss, about half a step (0.58 mV) wide; at ff see the open counter row |
| R4 no reset but EN | logic from random flip-flop states; VDD ramp with EN low | logic bench (random states, EN dropped mid-search); powerdown bench (rows powerdown_done, powerdown_idd) | handled: logic bench from random states, 0 failures; DONE 0.3 mV at most from VDD = 1.0 V on during the ramp (tt; 0.29 V at VDD 0.48 V, where the cells are not logic yet) |
| R5 IBIAS in power-down | IBIAS shunted, pin voltage and VDD current with EN low | powerdown bench (rows powerdown_ibias, powerdown_idd, powerdown_idd_after); bias_gen bench (ibias_pin_off_v) | handled: IBIAS pin 9.9 mV with EN low and 10 uA forced, VDD current 0.43 uA (powerdown, tt); bias_gen 0.0085 to 0.011 V at every corner |
| R6 DONE on the edge where CAL falls | DONE one cycle after CAL falls; offset averaged 1 to 5 us after DONE | calibration bench (cal_to_done_ns, cal_cycles); logic bench | handled: CAL falling to DONE 499.6 to 499.9 ns, 17.3 cycles from EN, on 29 of 30 runs; at ff seed 9 the counter misstepped (open, pending) |
| R7 TGs in weak inversion at ss | lvt TGs, on-resistance <= 5 kOhm at ss, CM 0.8/0.9/1.0 V | follower bench at ss (row follower_tg) | handled: 1.15 kOhm worst at ss over CM 0.8, 0.9, 1.0 V (follower_tg) |
| R8 class-A branches short of current | least branch current at full signal, codes 000000 and 111111 | follower bench (row follower_branch) | handled: 26.0 uA least at tt (follower_branch; 23.3 at ff in `signoff sim ... follower --corner ff`) |
| R9 gain budget overdrawn | rx, copy error, Rout, ratio within their budgets | follower (follower_rx), z_mirror (z_copy, z_rout), gain_res (res_ratio) benches; the gain row | handled: rx 4.5 Ohm (tt; 11.7 at ff by `signoff sim`), copy error -0.02 %, Rout 3.9 to 4.6 MOhm, Rz/Rx 0.16 % at 3 sigma; gain 19.92 to 19.96 dB at every corner, temperature and CM |
| R10 CMFB phase margin | unity gain 1.5 to 5 MHz, PM >= 55 (target 65) | cmfb_loop bench (pm_deg, ugb_mhz; row cmfb_pm) | handled: those decks drive VCAL 0, VLCLK 0 and a fixed code; signoff ran them at every corner0 |
| R11 resistive CM sense on Z | CMFB senses on gates only | cmfb_amp schematic (gates only); bandwidth row; z_mirror Rout with cmfb_amp connected | handled: those decks drive VCAL 0, VLCLK 0 and a fixed code; signoff ran them at every corner1 |
| second review, case 1: follower CM loop | CM and DM phase margin >= 55 deg over wiring 0 to 1 pF on XP/XN, every corner and temperature | follower_loop bench (rows follower_loop_cm, follower_loop_dm) | handled: common-mode margin 71.6 deg worst (ff, 85 C), differential 85.7 deg worst, over 0 to 1 pF a side at every corner and temperature |

## Second review of the plan

Cases found by reading the plan and the specification, each shortly, in the project's words,
with what the shortest run showed.

- Case 1, the follower's common-mode loop. Vx follows Vy in common mode through the GX nodes
  and the X stages. Differentially each X node is loaded by Rx/2; in common mode Rx carries no
  current, so the X node sees only the cascoded stage's output resistance and its pole can sit
  on the GX pole. Neither the gain, bandwidth, CMRR and offset rows nor the CMFB loop bench see
  it, and the user's wiring to Rx adds capacitance at XP/XN. It held for the plan: the first cut
  of the follower, compensated for its differential loop, had -6 to -14 deg of common-mode phase
  margin (bench follower_loop, tt). The follower now has a real loop break at the X-pair gates
  (0 V sources VXPROBEP/VXPROBEN inside the leaf, wires in the product), and the bench
  follower_loop reads both loops over 0, 0.5 and 1 pF of wiring on each of XP and XN, at every
  corner and -40, 27 and 85 C; rows follower_loop_cm and follower_loop_dm ask for 55 deg.
