# Review table

Each finding of the design review of the plan (R1 to R11) and of the second review of the plan
(case 1), the test or run that shows it handled, and its state. Runs are `signoff sim` or
`signoff run` on signoff/shoal-trim.toml, on the schematic; the state names what that run
showed, and "open" where it did not show the finding handled.

| finding | what it asks | test or run | state |
|---|---|---|---|
| R1 benches cannot set normal mode | AC, DC and noise benches on shoal_analog with CAL = 0, LCLK = 0, a fixed code | bench/gain.sp, bandwidth.sp, cmrr.sp, cmfb_loop.sp, noise.sp instantiate shoal_analog and drive CAL = 0, LCLK = 0, D = 100000 (cmrr also 000000, 111111) | STATE_R1 |
| R2 search direction | sign of a set bit; keep on COMP = 0; seeds of both signs | trim_dac bench (sign_ok, row dac_sign); logic bench (offsets of both signs, row logic_bench); calibration bench over 10 seeds | STATE_R2 |
| R3 residual a whole step | half-unit cell on while CAL = 1 | trim_dac bench (half_ua, row dac_half); calibration bench prints offset_before_mv, offset_after_mv, trim_code | STATE_R3 |
| R4 no reset but EN | logic from random flip-flop states; VDD ramp with EN low | logic bench (random states, EN dropped mid-search); powerdown bench (rows powerdown_done, powerdown_idd) | STATE_R4 |
| R5 IBIAS in power-down | IBIAS shunted, pin voltage and VDD current with EN low | powerdown bench (rows powerdown_ibias, powerdown_idd, powerdown_idd_after); bias_gen bench (ibias_pin_off_v) | STATE_R5 |
| R6 DONE on the edge where CAL falls | DONE one cycle after CAL falls; offset averaged 1 to 5 us after DONE | calibration bench (cal_to_done_ns, cal_cycles); logic bench | STATE_R6 |
| R7 TGs in weak inversion at ss | lvt TGs, on-resistance <= 5 kOhm at ss, CM 0.8/0.9/1.0 V | follower bench at ss (row follower_tg) | STATE_R7 |
| R8 class-A branches short of current | least branch current at full signal, codes 000000 and 111111 | follower bench (row follower_branch) | STATE_R8 |
| R9 gain budget overdrawn | rx, copy error, Rout, ratio within their budgets | follower (follower_rx), z_mirror (z_copy, z_rout), gain_res (res_ratio) benches; the gain row | STATE_R9 |
| R10 CMFB phase margin | unity gain 1.5 to 5 MHz, PM >= 55 (target 65) | cmfb_loop bench (pm_deg, ugb_mhz; row cmfb_pm) | STATE_R10 |
| R11 resistive CM sense on Z | CMFB senses on gates only | cmfb_amp schematic (gates only); bandwidth row; z_mirror Rout with cmfb_amp connected | STATE_R11 |
| second review, case 1: follower CM loop | CM and DM phase margin >= 55 deg over wiring 0 to 1 pF on XP/XN, every corner and temperature | follower_loop bench (rows follower_loop_cm, follower_loop_dm) | STATE_C1 |
