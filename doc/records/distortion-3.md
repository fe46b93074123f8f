# distortion_hd2, attempt 3: standard-threshold loads

- Change tried: attempt 2's degeneration and load sizes with the loads ML1, ML2 and MD1 as
  pfet_01v8 (the kit's mismatch coefficient 5.86 mV um against 10.9 for pfet_01v8_lvt); the X
  stages at W=40 as built.
- Runs: as attempt 1 (2026-12-24, schematic, signoff's fixed seeds).
- ss, 10 samples: HD2 worst -63.3 dB, HD3 worst -82.6 dB: the row is met on the schematic.
  follower_rx 7.2 Ohm at ff, 85 C.
- follower_rx at ss, -40 C: 30.4 Ohm (limit 15). The loads' threshold is 1.16 V at ss, -40 C, so
  PL sits at 0.41 V and the CMFF pair MC1 below it has 0.09 V across it (0.57 V as built) at CM
  0.9 V; at the specification's CM of 1.0 V it would have none.
- bandwidth at ss, 85 C, CM 0.8 V: 2.51 MHz (limit 4), from the degeneration as in attempt 1.
- Not kept: the bandwidth fails, and the loads' gate is shared with the CMFF pairs' drains, and a standard threshold there
  leaves them no headroom at ss. The common-mode feed-forward would have to be rebuilt (folded, or
  fed from a level that does not follow the loads' threshold) to use these loads: an architecture
  change with a review of its own.
