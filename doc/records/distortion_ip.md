# The whole IP's distortion after its own calibration (make distortion-ip)

Bench bench/distortion_ip.sp: shoal_trim with the logic as its gate netlist under d_cosim, every
analog block in transistors (fdccii_follower and z_mirror as their merged extractions), 1 kOhm a
side, 2 pF on each Z, CLK at 2 MHz throughout. EN rises at 0.1 us; the IP calibrates itself; from
12 us the input is 20 mV peak differential at 10 kHz; the harmonics are taken over two whole
periods after one period of settling (112 to 312 us), with steps of at most 50 ns. Not in CI:
each run takes about 42 CPU-minutes. The design note is doc/design-notes.md, "fdccii_follower:
second harmonic over mismatch"; the row distortion_hd2 is in signoff/pending.

## 2026-12-25, the circuits and benches of 09fe8cc

`make distortion-ip CORNER=tt SEED=7` (signoff sim on a scratch configuration that includes
signoff/shoal-trim.toml, `--samples 2 --seed 7`: the first two samples of draw 7): 42 min 48 s
of wall time, 83.2 CPU-minutes.

| corner | sample | code after calibration | output, peak | HD2 | HD3 | against -60 dB |
|---|---|---|---|---|---|---|
| tt | 70001 | 32 | 198.1 mV | -47.0 dB | -84.7 dB | HD2 missed |
| tt | 70002 | 36 | 200.6 mV | -56.6 dB | -91.7 dB | HD2 missed |

Both samples calibrate (DONE at 8.75 us) and miss on the second harmonic as the bench distortion
does on shoal_analog, and the third stays below -84 dB: the error is the follower's, and the
calibration leaves it as it is.
