# distortion_hd2, attempt 1: the Y and X pairs degenerated

- Change tried: each pair's tail split into its two halves of four units (M1 on one, M2 on the
  other; M3 and M4 likewise), a resistor between the halves in two equal parts, the cascode-bias
  diode MB1 (MB2) at the centre tap. Ideal resistors of 10, 20 and 40 kOhm in all.
- Runs (2026-12-24, schematic, signoff's fixed seeds): the run folders of `signoff sim
  signoff/shoal-trim.toml distortion --corner C --samples 10 --schematic` and of `signoff sim
  signoff/shoal-trim.toml follower --corner ff --schematic` (85 C), each folder's cells.spice
  edited as above and ngspice run again in the folder with signoff's .spiceinit. A netlist with
  more devices draws its mismatch in another order, so a sample's number names a different draw.
- 3 mV on XML1's gate, tt, no mismatch: HD2 -49.8 dB as built; -58.6 (10 kOhm), -64.1 (20 kOhm),
  -71.7 dB (40 kOhm).
- ss, 10 samples, 20 kOhm: HD2 worst -55.3 dB (as built -43.5), HD3 worst -82.3 dB; trim codes
  18 to 54.
- follower_rx at ff, 85 C (limit 15 Ohm): 13.19 as built; 18.7 (10 kOhm), 24.4 (20 kOhm), 35.8 Ohm
  (40 kOhm). The X resistance is the inverse of the follower's loop gain, which is the X pair's
  Gm times the resistance at GX times the X stage's gm; degeneration divides Gm.
- bandwidth at ss, 85 C, CM 0.8 V (limit 4 MHz; `signoff sim ... bandwidth --corner ss
  --schematic`, the folder edited likewise): 4.83 MHz as built, 3.50 MHz with 20 kOhm. The
  follower's loop crosses over at Gm over the Miller capacitance, and degeneration divides Gm.
- Not kept: every useful degeneration fails follower_rx at ff and the bandwidth at ss.
