# shoal-trim: build, simulate and sign off
SHELL      := /bin/bash
CONFIG     := signoff/shoal-trim.toml
CORNER     ?= tt
SEED       ?= 7
JOBS       ?= $(shell nproc)
PDK_ROOT   ?= /opt/pdk
FLOW_HOME  ?= /opt/orfs/flow
XSCHEMRC   := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
LEAVES     := gain_res fdccii_follower z_mirror cmfb_amp trim_dac strongarm_latch bias_gen
NETLISTS   := $(LEAVES:%=build/xschem/%.spice)
BENCHES    := gain bandwidth cmrr calibration power gain_switch sat cmfb_loop noise follower follower_loop \
              z_mirror trim_dac latch cmfb_amp bias_gen gain_res startup powerdown logic_tran logic
LOGIC_SPI  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
CELLS_V    := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog

.PHONY: all netlist logic gds extract plots sim cal distortion-ip test tcl-tests logic-bench cal-stats results datasheet layout model-check flow clean check-corner check-seed
all: netlist logic

netlist: $(NETLISTS)

# xschem wants a writable ~/.xschem; give it one in build/ so that an empty HOME works.
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem build/home/.xschem
	@HOME=$(CURDIR)/build/home xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o build/xschem $< >build/xschem/$*.log 2>&1 \
	  || { echo "xschem failed on $< (see build/xschem/$*.log)"; exit 1; }
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no .subckt $* for $<"; rm -f $@; exit 1; }

logic: build/logic/sar_trim.spice build/logic/sar_trim_cosim.vvp

# Yosys's abc hangs where TMPDIR is long: give it /tmp.
build/logic/sar_trim.v: rtl/sar_trim.sv scripts/synth.tcl
	@mkdir -p build/logic
	@PDK_ROOT=$(PDK_ROOT) TMPDIR=/tmp yosys -q -l build/logic/synth.log -c scripts/synth.tcl >/dev/null \
	  || { echo "yosys failed (see build/logic/synth.log)"; exit 1; }

build/logic/sar_trim.spice: build/logic/sar_trim.v scripts/v2spice.tcl
	@tclsh scripts/v2spice.tcl build/logic/sar_trim.v build/logic/sar_trim.spice -kit $(LOGIC_SPI)

# the same gate netlist for d_cosim in the whole-IP benches (bench/sar_trim_cosim.spice)
build/logic/sar_trim_cosim.vvp: build/logic/sar_trim.v bench/sar_trim_cosim.v
	@iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -s sar_trim_cosim -o $@ bench/sar_trim_cosim.v $< \
	  $(CELLS_V)/primitives.v $(CELLS_V)/sky130_fd_sc_hd.v 2>build/logic/cosim.log \
	  || { echo "iverilog failed on the cosim view (see build/logic/cosim.log)"; rm -f $@; exit 1; }

check-corner:
	@case "$(CORNER)" in tt|ss|ff) ;; *) echo "CORNER must be tt, ss or ff (got '$(CORNER)')"; exit 2;; esac

check-seed:
	@[[ "$(SEED)" =~ ^[0-9]+$$ ]] || { echo "SEED must be a whole number (got '$(SEED)')"; exit 2; }

sim: check-corner netlist logic extract
	@echo "make sim: every bench at corner $(CORNER): $(DRAWN) as their extracted layouts, the other cells as schematics"
	@signoff sim $(CONFIG) $(BENCHES) --corner $(CORNER) --samples 0 -j $(JOBS) --out build/signoff/sim-$(CORNER)

cal: check-seed netlist logic extract
# signoff sim draws at least two mismatch samples: this takes draw SEED and reports its first.
	@echo "make cal: calibration at tt, x10 and x20, mismatch draw $(SEED) (its first sample), the drawn cells extracted"
	@signoff sim $(CONFIG) calibration --corner tt --samples 2 --seed $(SEED) -j 2 --out build/signoff/cal-$(SEED) \
	  > build/cal-$(SEED).log || { cat build/cal-$(SEED).log; exit 1; }
	@tclsh scripts/cal_summary.tcl build/signoff/cal-$(SEED)

# the whole IP after its own calibration, 20 mV peak at 10 kHz (outside CI; results in
# doc/records/distortion_ip.md): a scratch configuration that includes the project's adds the bench
distortion-ip: check-corner check-seed netlist logic extract
	@echo "make distortion-ip: corner $(CORNER), mismatch draw $(SEED) (its first two samples), the drawn cells extracted"
	@mkdir -p build/distortion_ip
	@printf 'include = "$(CONFIG)"\n\n[[bench]]\nname = "distortion_ip"\ndeck = "bench/distortion_ip.sp"\nminutes = 90\n' \
	  > build/distortion_ip/distortion_ip.toml
	@signoff sim build/distortion_ip/distortion_ip.toml distortion_ip --corner $(CORNER) --samples 2 --seed $(SEED) -j 2 \
	  --out build/signoff/distortion-ip-$(CORNER)-$(SEED) > build/distortion-ip-$(CORNER)-$(SEED).log \
	  || { cat build/distortion-ip-$(CORNER)-$(SEED).log; exit 1; }
	@grep -h "trim_code\|hd2_db\|hd3_db" build/signoff/distortion-ip-$(CORNER)-$(SEED)/spec/distortion_ip/*/run.log

tcl-tests:
	@TMPDIR=/tmp tclsh tests/all.tcl

logic-bench: build/logic/sar_trim.v
	@tclsh scripts/logic_bench.tcl $(CELLS_V)

cal-stats:
	@tclsh scripts/cal_stats.tcl build/signoff/shoal-trim/spec

test: netlist logic extract tcl-tests
	@status=0; for c in $(CONFIG) $(DRAWN:%=signoff/%.toml); do \
	  log=build/signoff-run-$$(basename $$c .toml).log; \
	  signoff run $$c | tee $$log; \
	  tail -n 1 $$log | grep -q '^SIGNOFF \(PASS\|OPEN\)' || status=1; \
	done; exit $$status

# The README's table of results, from the last `signoff run` (make test), with the run named.
RUN_WORDS = From \`signoff run signoff/shoal-trim.toml\` (make test) of $(shell date -u +%Y-%m-%d): fdccii_follower and z_mirror simulated as their extracted layouts in every bench, the other cells as schematics (the Status column says on the schematic whenever any cell is one); corners tt (1.8 V, 27 C), ss (1.62 V, -40 C, R and C high) and ff (1.98 V, 85 C, R and C low); mismatch rows on signoff's fixed seeds (samples 1 to N); Where names the corner, temperature, input common mode and sample of each row's worst figure.
results:
	@tclsh scripts/results_table.tcl build/signoff/shoal-trim/spec/table.md README.md "$(RUN_WORDS)"

# The drawn core: each cell's Magic script writes build/layout/CELL.gds; its kind-analog
# configuration checks DRC and LVS, extracts it and runs its own row on the extracted netlist.
MAGICRC    := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
DRAWN      := fdccii_follower z_mirror
GDS        := $(DRAWN:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout
	@magic -dnull -noconsole -rcfile $(MAGICRC) $< > build/layout/$*.log 2>&1 </dev/null \
	  || { echo "magic failed on $< (see build/layout/$*.log)"; exit 1; }
	@test -s $@ || { echo "magic wrote no $@ (see build/layout/$*.log)"; exit 1; }

gds: $(GDS)

# the benches' netlists of the drawn cells: Magic's extraction, each finger set one device
MERGED     := $(DRAWN:%=build/layout/%.merged.spice)

build/layout/%.merged.spice: build/layout/%.gds build/xschem/%.spice scripts/extract_merged.tcl
	@magic -dnull -noconsole -rcfile $(MAGICRC) scripts/extract_merged.tcl $* > build/layout/$*.extract.log 2>&1 </dev/null \
	  || { echo "magic failed extracting $* (see build/layout/$*.extract.log)"; exit 1; }
	@test -s $@ || { echo "no $@ (see build/layout/$*.extract.log)"; exit 1; }

extract: $(MERGED)

# The datasheet's tables (doc/datasheet.md), from a signoff run's spec/ folder, with the run named.
SPEC       ?= build/signoff/shoal-trim/spec
datasheet:
	@tclsh scripts/datasheet_table.tcl $(SPEC) doc/datasheet.md

# doc/*.png: pictures of the drawn cells (KLayout's Python module, PYTHON_EXE), and the curves
# (matplotlib, in a venv under build/): gain at each corner in each setting (x10, x20) from bench bandwidth, the calibration
# transient of make cal at seed 7, and the model's offsets (make cal-stats on $(SPEC)) beside the
# transistors' of $(SPEC).
PLOT_PYTHON := build/venv/bin/python
PLOT_SEED  := 7

$(PLOT_PYTHON):
	@python3 -m venv build/venv && build/venv/bin/pip install -q matplotlib \
	  || { echo "could not install matplotlib into build/venv"; rm -rf build/venv; exit 1; }

plots: gds netlist logic extract $(PLOT_PYTHON)
	@$${PYTHON_EXE:?PYTHON_EXE must name a Python with the klayout module} scripts/plot_layout.py build/layout/fdccii_follower.gds doc/fdccii_follower.png 360
	@$${PYTHON_EXE} scripts/plot_layout.py build/layout/z_mirror.gds doc/z_mirror.png 480
	@mkdir -p build/plots
	@for c in tt ss ff; do \
	  signoff sim $(CONFIG) bandwidth --corner $$c --samples 0 -j 2 --out build/plots/bw-$$c > build/plots/bw-$$c.log \
	    || { cat build/plots/bw-$$c.log; exit 1; }; \
	done
	@$(MAKE) -s cal SEED=$(PLOT_SEED)
	@tclsh scripts/cal_stats.tcl $(SPEC) > build/plots/cal-stats.log || { cat build/plots/cal-stats.log; exit 1; }
	@$(PLOT_PYTHON) scripts/plot_curves.py gain x10 build/plots/bw-tt build/plots/bw-ss build/plots/bw-ff doc/gain.png
	@$(PLOT_PYTHON) scripts/plot_curves.py gain x20 build/plots/bw-tt build/plots/bw-ss build/plots/bw-ff doc/gain_x20.png
	@$(PLOT_PYTHON) scripts/plot_curves.py calibration build/signoff/cal-$(PLOT_SEED) doc/calibration.png
	@$(PLOT_PYTHON) scripts/plot_curves.py offsets build/model/cal_stats_out.txt $(SPEC) doc/offsets.png

layout: netlist gds
	@status=0; for c in $(DRAWN); do \
	  signoff run signoff/$$c.toml > build/layout/$$c.signoff.log 2>&1 || status=1; \
	  tclsh scripts/layout_summary.tcl $$c build/signoff/$$c/report.json || status=1; \
	done; exit $$status

# The model's parameters and the gains in x10 and x20 of the transistors come from transistor
# decks at CORNER, the rest from the model in Icarus (bench model_check, scripts/model_check.tcl).
model-check: check-corner netlist extract
	@echo "make model-check at $(CORNER): gain_model_db, gain_x20_model_db, offset_after_cal_model_mv, model_trim_range_mv, model_trim_step_mv and the clamp test's model_sat_inside and model_sat_beyond from the model (Icarus); its parameters, gain_transistors_db, gain_x20_transistors_db and offset_pretrim_transistors_mv from the transistors, $(DRAWN) as their extracted layouts, the other cells as schematics"
	@signoff sim $(CONFIG) model_check --corner $(CORNER) --samples 0 -j 1 --out build/signoff/model-check-$(CORNER)

# ORFS (sky130hd, slow and fast) on the gate netlist, under build/flow; its run is reused while
# its inputs are unchanged. Prints the figures of the signoff bench "flow" and their sources.
flow: build/logic/sar_trim.v
	@PDK_ROOT=$(PDK_ROOT) FLOW_HOME=$(FLOW_HOME) flow/flow.sh build/flow

clean:
	rm -rf build
