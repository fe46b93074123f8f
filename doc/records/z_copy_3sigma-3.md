# z_copy_3sigma, attempt 3: four times the area, lvt W=80 L=2

- Run: as attempt 1, on the schematic with MXP, MZP, MXN and MZN at W=80 L=2 (2026-12-24).
- Copy error sigma 0.33 %, 3 sigma 0.98 %, meeting 1 %; bandwidth 2.83 MHz, missing the
  specification's 4 MHz.
- At the present follower current the copy's 3 sigma and the bandwidth cannot both be met; a
  follower with about four times the pair current could drive the larger gates (not tried). The
  gain over 20 samples at every corner (gain_mismatch) holds with the drawn W=40 L=1.
