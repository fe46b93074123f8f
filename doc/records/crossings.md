# The crossings of the ranges: each block's shortest bench outside the corners

Runs of 2026-12-24, outside CI, no mismatch. Design note: doc/design-notes.md, "The crossings of
the ranges: the trim range and step". Listed in signoff/pending as crossing-dac-range and
crossing-dac-step.

`signoff sim build/crossings/crossings.toml BENCH --corner C --samples 0` (a scratch
configuration under build/ that includes signoff/shoal-trim.toml and adds four corners), for
follower, follower_loop, z_mirror, trim_dac, cmfb_amp, cmfb_loop, bias_gen, gain_res, startup,
latch, gain, bandwidth and cmrr, with each row's own temperature sweep:

| crossing | corner | misses |
|---|---|---|
| slow and cold at high supply | ss, 1.98 V, -40 C, R and C high | trim step 0.6606 mV at 85 C (limit 0.66) before the reference was shortened to L 18.4; 0.647 mV after |
| fast and hot at low supply | ff, 1.62 V, 85 C, R and C low | trim range 14.99 mV at -40 C (limit 15) |
| slow transistors, low passives | ss, 1.62 V, -40 C, R and C low | trim range 14.25 mV at -40 C |
| fast transistors, high passives | ff, 1.98 V, 85 C, R and C high | trim step 0.674 mV at 85 C |

Every other row held at all four. The trim range and step miss because the unit current follows
the transistors (through IBIAS's mirrors) while the step is that current times Rx, which follows
the poly: over the crossings the step spans 0.45 to 0.67 mV, a ratio of 1.43, wider than the 1.39
that a 15 mV range and a 0.66 mV step allow together. A unit current set by a voltage across a
res_high_po resistor would track Rx; it is not built, and the two cases are listed. The
trim_dac runs at the other three crossings were made with the reference at L 18.4.
