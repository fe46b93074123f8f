# shoal-trim

shoal-trim is a current-mode instrumentation amplifier for the sensor input of a SKY130
microcontroller: a fully differential second-generation current conveyor (FDCCII) with 20 dB of
gain set by Rz/Rx and common-mode rejection that does not rest on matched resistors. A 6-bit
current DAC at the X nodes trims its offset, set by a successive-approximation search each time
the IP is enabled.

```
 INP ─┬─[TG]─ YP ┐                                                 ┌─ ZP ──┬─ pin ZP
      └─[TG]─┐   │  fdccii_follower          z_mirror              │       Rz (gain_res)
 INN ───[TG]─┴ YN┤  2 lvt pairs, shared  GXP  class-A copies of    │       │
                 │  PMOS loads, CMFF,    GXN  the X branches,      ├─ ZN ──┴─ pin ZN
           CAL ─►│  class-A X stages ─────►  CMFF current remover ◄── VCTL ─ cmfb_amp ◄─ ZP,ZN
                 └─ XP ─┬─ pin XP ─ Rx (gain_res) ─ pin XN ─┬─ XN          (VDD/2 reference)
                        └──────────── trim_dac ─────────────┘
                                   TRIM[5:0] ▲
 strongarm_latch (reads ZP,ZN on LCLK) ─ COMP ─► sar_trim (CLK, EN) ─► TRIM, CAL, LCLK, DONE
 bias_gen (IBIAS, EN) ─► every bias; EN low turns every branch off
```

## Results

<!-- results:begin -->
Not run yet.
<!-- results:end -->

## Set-up and use

Two commands, from the repository's root on a machine of this project's kind (with ngspice,
xschem, Yosys, Icarus Verilog, the sky130A kit under PDK_ROOT and `signoff`):

    bash .ci/run          # installs the Debian packages it uses, then runs the tests: make test
    make sim CORNER=tt    # the main job: every bench at one corner, on the schematic

Other targets: `make cal SEED=7` (the calibration at one mismatch seed: offset before and after,
code, cycles), `make netlist`, `make logic`; `make layout`, `make model-check` and `make flow`
are not built yet and say so.

## Sign-off

The project needs `signoff`, the sign-off command of this machine: `make test` runs
`signoff run signoff/shoal-trim.toml`, which judges every row of the specification at its
corners and seeds. Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that every
miss is on the pending list, `signoff/pending`, which CI prints with each miss's reason.

## Files

    xschem/   leaf schematics          spice/   the levels above (fdccii_core, shoal_analog, shoal_trim)
    rtl/      sar_trim.sv              bench/   ngspice decks, one a bench
    scripts/  Tcl: synthesis netlist to SPICE, figures, tables    tests/   tcltest cases, the logic bench
    signoff/  configuration, locked limits, pending list          docs/    review table, design notes
