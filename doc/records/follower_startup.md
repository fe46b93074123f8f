# fdccii_follower: the start-up deadlock at ss, the runs before and after the fix

Runs of 2026-12-24. A bench named with a corner is `signoff sim signoff/shoal-trim.toml BENCH
--corner C` on the schematic. Design note: doc/design-notes.md, "fdccii_follower: a start-up
deadlock at ss".

- Seen: `signoff sim signoff/shoal-trim.toml calibration --corner ss`, every one of 10 seeds:
  after EN rose, XP and XN fell to about 10 mV and crept up at about 30 mV/us, so the search ran
  on a dead amplifier (codes 0 or 63, gains from -134 to 136). The DC benches at ss were fine:
  their operating point starts from the solver, not from power-down.
- Cause: the sinks at VBN pull X down before the follower's loop runs. With X low the X-side CMFF
  devices are off, so the load diode PL carries nothing; the pair cascodes' bias diodes (MB1,
  MB2) were fed from PL too, so the cascodes went off and the pairs lost their hold on GX.
- Fix: MPB1 and MPB2 mirror PC, the Y-side CMFF diode, which carries current whenever the input
  is there (at balance PL and PC carry the same current, so the normal operating point stays):
  W=4 at L=8 for about 1 uA. X now reaches Y within 1 us of EN at ss (no mismatch), the Z
  outputs within 3 us; follower at ss: Vx/Vy 0.996, rx 4.3 Ohm, X common mode 5.5 mV above Y;
  follower_loop common-mode margin 71.6 deg worst (ff, 85 C).
