# z_copy_3sigma, attempt 1: the X stages and their Z copies as drawn, lvt W=40 L=1

- Run: `signoff sim signoff/shoal-trim.toml z_mirror --corner ss --samples 20` (2026-12-24,
  schematic without wire loads, signoff's fixed seeds); bandwidth from `signoff sim
  signoff/shoal-trim.toml bandwidth --corner ss` (worst of -40/27/85 C and CM 0.8/1.0 V).
- Copy error sigma 0.66 %, 3 sigma 2.0 % against 1 %; bandwidth 4.84 MHz (4.55 MHz on the
  extracted core), against at least 4 MHz.
- On the IP's own blocks (bench z_mirror on shoal_analog, extracted core, 20 samples at each
  corner): 3 sigma 1.39 % (tt), 1.35 % (ss), 1.20 % (ff).
