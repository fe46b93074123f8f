# z_copy_3sigma, attempt 2: twice the area at the same W/L, lvt W=56 L=1.4

- Run: as attempt 1, on the schematic with MXP, MZP, MXN and MZN at W=56 L=1.4 (2026-12-24).
- Copy error sigma 0.53 %, 3 sigma 1.6 % against 1 %; bandwidth 4.30 MHz.
- Area halves the variance but the larger gates load GX, where the follower's loop sets the
  bandwidth.
