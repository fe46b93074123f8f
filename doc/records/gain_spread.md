# fdccii_follower: the gain spread over mismatch, the sizes tried

Runs of 2026-12-24, at ss over 20 mismatch samples. Design
note: doc/design-notes.md, "fdccii_follower: gain spread over mismatch from the pair tails".

- Seen: a DC differential gain deck on shoal_analog (±1 mV at 0.9 V, code 100000) through
  `signoff sim ... --corner ss --samples 20`: 19.64 to 20.32 dB, sigma 0.172 dB (2.0 %). The
  cmrr bench's gains of the last `signoff run` spread the same way.
- Cause: not the X-stage PMOS against its Z copy, as the later review supposed. The same run with
  the four X and Z PMOS at W=40 L=2, W=80 L=2 or W=60 L=1.5 gave sigma 0.167 to 0.169 dB. The Y
  and X pairs run in weak inversion, where each pair's gm follows its tail current, so Vx/Vy is
  the ratio of the two tails; each tail was two W=2 L=2 devices at VBN.
- Fix: every tail and CMFF tail unit as four W=2 L=8 devices in parallel (the same current, 16
  times the area a unit). The same deck: 19.86 to 20.14 dB, sigma 0.070 dB (0.8 %).
