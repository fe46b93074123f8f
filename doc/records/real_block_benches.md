# Benches z_mirror and cmfb_amp on the IP's own blocks: the rows before and after

Runs of 2026-12-24, on e1e084e, the parent of the new decks' commits (before), and on the new
decks of 4ffaa74 (z_mirror) and 9f5593d (cmfb_amp) (after).
Design note: doc/design-notes.md, "Benches: z_mirror and cmfb_amp on ideal stand-ins".

- Seen: both benches took their biases from bench diodes, and stood ideal sinks and sources in
  for the trim_dac, the CMFB and the Z loads. ngspice 45's DC sweep then re-solved points from
  scratch on the whole IP: the second and third points of a z_mirror sweep, and every point of a
  sweep of the cmfb_amp bench's own source between VCTLZ and VCTL, each with dynamic gmin
  stepping (about 1500 iterations, where one continued point takes about 30).
- Fix: both decks run shoal_analog's blocks (bias_gen, trim_dac at 100000 with CAL = 0,
  cmfb_amp, latch, gain_res, 2 pF a Z side, inputs through 1 kOhm). The Z copy reads the Z
  current into a 0 V differential short with the common mode left to the CMFB loop, and the Z
  output resistance is each side's with ZP and ZN moved 0.3 V in antiphase, so VCTL stays where
  the loop put it. The cmfb_amp balance point is read in the closed loop: the bench's own source
  between VCTLZ and VCTL (a bench source, not part of the IP) moves the current that the
  z_mirror asks of VCTL, and the Z common mode where the VCTL diode carries 5 uA is the figure.
  Both sweeps are one transient on a scale of seconds (every capacitance settled), which
  continues from each step: copy error -0.0326931 % against -0.0326934 % from the DC sweep, Z
  output resistance equal to six figures (tt, 27 C).
- Runs: `signoff sim signoff/shoal-trim.toml z_mirror --corner C --samples 20 -j 1` and
  `... cmfb_amp --corner C --samples 0 -j 1` at tt, ss and ff, on the parent commit (before)
  and on these decks (after), signoff's fixed seeds, worst of -40, 27 and 85 C:

  | row | tt before / after | ss before / after | ff before / after |
  |---|---|---|---|
  | z_copy (%) | -0.0375 / -0.0341 | -0.1096 / -0.1538 | +0.0205 / +0.0210 |
  | z_rout (MOhm) | 3.91 / 3.90 | 3.81 / 2.82 | 3.88 / 4.06 |
  | z_copy_3sigma (%, 20 samples) | 1.61 / 1.39 | 1.98 / 1.35 | 1.39 / 1.20 |
  | cmfb_amp_balance (mV) | 3.39 / 3.38 | 7.86 / 7.85 | -5.63 / -5.65 |

- z_rout moved at ss, -40 C, from 3.81 to 2.82 MOhm (limit 2, met): the real bias_gen gives
  VBPC = 88.6 mV there against the 19.9 mV of the interface's bench diode (VBNC 0.998 V against
  1.012 V; an op of each deck at ss, -40 C). The likely path is less headroom for the Z PMOS
  cascodes at the top of the 0.3 V swing; it was not checked device by device, nor was the
  copy error's move at ss (-0.110 to -0.154 %, limit 1 %). The figures are the product's.
- z_copy_3sigma moved with the biases and with the draws (the deck's instance order sets the
  kit's mismatch draws); 20 samples estimate sigma to about 15 %, and the row is still over 1 %
  as listed.
- CPU time, `/usr/bin/time signoff sim signoff/shoal-trim.toml z_mirror --corner tt --samples 0
  -j 1` (three temperatures), one after the other on the shared machine: 43.9 s before, 12.3 s
  after (about 14.6 and 4.1 s a run); the 20-sample tt run took 391 s before and 70 s after.
