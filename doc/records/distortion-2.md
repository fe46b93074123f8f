# distortion_hd2, attempt 2: degeneration, larger loads, and headroom for them from the X stage

- Change tried: attempt 1's degeneration as the kit's resistors (res_high_po_0p35 L=19, about
  20 kOhm, two a pair); the loads ML1 and ML2 at lvt W=72 L=2 and the diode MD1 at W=80 L=2 (four
  times the area, the 9:10 ratio kept); the X stages and Z copies (MXP, MXN, MZP, MZN) at W=20 L=1
  instead of W=40, so that their source-gate voltage, which is all the load stack has at ff, rises
  by about 0.1 V.
- Runs: as attempt 1 (2026-12-24, schematic, signoff's fixed seeds).
- Without the X-stage change: ss, 10 samples, HD2 worst -59.0 dB; follower_rx 21.1 Ohm at ff,
  85 C (limit 15). The L=2 loads need more of the 0.5 V that the lvt X stage's source-gate
  voltage leaves them at ff, and the load cascodes leave saturation on the weak branch.
- With it: ss, 10 samples, HD2 worst -58.0 dB, HD3 worst -77.7 dB; follower_rx 13.5 Ohm (ff,
  85 C) and 9.6 Ohm (ss, -40 C).
- bandwidth at ss, 85 C, CM 0.8 V: 2.52 MHz without the X-stage change, 2.33 MHz with it (4.83
  as built; limit 4). follower_loop at ff, 85 C (`signoff sim ... follower_loop --corner ff
  --schematic`, edited likewise): common-mode margin 47.7 degrees (64.9 as built; limit 55), as
  the loads' gates on PL are four times larger; the differential loop's crossover 2.5 MHz (7.8
  as built). With the loads at W=144 L=2 and their cascodes at W=160 L=4 for the loop gain
  (follower_rx 13.4 Ohm at ff), the common-mode margin falls to 24.0 degrees.
- Why it stops here: with the loads four times larger and the pairs degenerated, 3 mV on one
  gate gives -71 dB for a load and -71.5 dB for an X stage or its Z copy (tt, no mismatch). The
  copy's lvt devices match with 10.9 mV um (the kit's pfet_01v8_lvt), and its area is held by the
  bandwidth (z_copy_3sigma's records); halving it, as here, widens the copy's spread.
- Not kept: it misses the row, fails the bandwidth and the common-mode margin, and halves the
  copy's area (z_copy_3sigma is already out of reach).
