# PITAR build: netlists, logic lint, tests and sign-off
SHELL := /bin/bash
.SHELLFLAGS := -eu -o pipefail -c

XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/xschem/%.spice)
RTL := $(wildcard rtl/*.sv)
CORNER ?= tt
JOBS ?= 4

.PHONY: all netlists layout lint test pytest signoff lane model dcdl slicer dcdl-mismatch dcdl-table-check dcdl-sweep dcdl-wiring dcdl-mismatch-magic dcdl-vdd dcdl-temp model-speed channel ibis plots flow flow-top lane-drift clean

all: netlists layout lint

netlists: $(NETLISTS)

# the delay line's layout, drawn by one Magic script; neither the .mag nor the .gds is committed
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
layout: build/extracted/dcdl_merged.spice

# the benches simulate Magic's extraction (signoff extract) with each transistor's parallel fingers
# merged into one instance with a multiplier; every capacitor is kept
build/extracted/dcdl_merged.spice: build/layout/dcdl.gds build/xschem/dcdl.spice pitar/merge_fingers.py
	@mkdir -p build/extracted
	signoff extract signoff/dcdl.toml dcdl > build/extracted/dcdl_extract.log 2>&1 || { cat build/extracted/dcdl_extract.log; exit 1; }
	python3 -m pitar.merge_fingers build/extracted/dcdl.spice $@

# Magic would load a cell's old .mag and keep its old instances, so the folder starts empty
build/layout/dcdl.gds: layout/dcdl.tcl
	rm -rf build/layout && mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/dcdl.tcl > dcdl.log 2>&1 < /dev/null
	@grep -q 'DCDL LAYOUT WRITTEN' build/layout/dcdl.log || { echo "Magic did not finish the delay line (see build/layout/dcdl.log)"; rm -f $@; exit 1; }

# xschem needs its own folder under HOME, and memory undo when many start at once
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem "$${HOME:-/tmp}/.xschem"
	cd xschem && xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' -o ../build/xschem -N $*.spice $*.sch > ../build/xschem/$*.log 2>&1
	@grep -qi '^\.subckt $* ' $@ || { echo "xschem wrote no .subckt $* (see build/xschem/$*.log)"; rm -f $@; exit 1; }

# the delay line's children sit in their own folder, so they are not netlisted as cells
build/xschem/dcdl.spice: $(wildcard xschem/dcdl/*.sch xschem/dcdl/*.sym)

lint: $(RTL)
	@mkdir -p build/lint
	for top in $(basename $(notdir $(RTL))); do \
	  verilator --lint-only -Wall -Wno-DECLFILENAME --top-module $$top $(RTL); \
	done
	iverilog -g2012 -o build/lint/pitar.vvp $(RTL)

pytest: all
	python3 -m pytest -q -n auto tests tb

# Every configuration in signoff/, each judged whole. The delay line's own configuration is short and
# goes alongside the lane's, and its report follows the lane's. The open items follow both, since
# signoff prints only the rows of its own checks from them.
signoff: all
	@mkdir -p build
	signoff run signoff/dcdl.toml > build/signoff_dcdl.log 2>&1 & dcdl=$$!; \
	status=0; signoff run signoff/pitar.toml || status=$$?; \
	wait $$dcdl || status=$$?; \
	cat build/signoff_dcdl.log; echo; cat signoff/pending; exit $$status

# The tests run alongside the sign-off, which holds the cores far longer, at a lower priority, so that
# they take the cores that the sign-off's last runs leave idle. Their log follows its reports.
test: all
	@mkdir -p build
	nice -n 10 python3 -m pytest -q -n 4 tests tb > build/pytest.log 2>&1 & tests=$$!; \
	status=0; $(MAKE) --no-print-directory signoff || status=$$?; \
	tests_status=0; wait $$tests || tests_status=$$?; \
	cat build/pytest.log; [ $$tests_status -eq 0 ] || { echo "pytest failed"; status=1; }; \
	exit $$status

# one bench at one corner while designing
lane model dcdl slicer: all
	signoff sim signoff/pitar.toml $@ --corner $(CORNER)

# The transistor lane trained at tt, ss and ff as in the lane bench, then run at its trained code with the
# RX die's clock path (vdd_clk and the delay line's supply) moved at tt and ss, and with the whole lane
# 60 C warmer at tt and ff and 60 C cooler at ss. The model bench's run gives each corner's models and
# cells, and ngspice's start-up file. Eleven lane runs of 6 to 16 CPU minutes each (ff the longest,
# run record, run 93); not part of CI.
DRIFT_RUNS ?= build/signoff/lane_drift
lane-drift: all
	signoff sim signoff/pitar.toml model --corner tt,ss,ff -j $(JOBS) --out $(DRIFT_RUNS)/model
	SPICE_USERINIT_DIR=$(abspath $(DRIFT_RUNS))/model/spice PDK=ihp-sg13g2 \
	  python3 -m pitar.lane_drift $(DRIFT_RUNS)/model/spec/model --out $(DRIFT_RUNS) -j $(JOBS)

# delay line: ten mismatch samples at the slow and fast corners
dcdl-mismatch: all
	signoff sim signoff/pitar.toml dcdl --corner ss,ff --samples 10 -j $(JOBS) --out build/signoff/dcdl_mismatch

# delay line: the lane flow's summed short table against the full sweep at one corner
DCDL_RUNS = build/signoff/dcdl_check_$(CORNER)
dcdl-table-check: all
	signoff sim signoff/pitar.toml dcdl_table --corner $(CORNER) --out $(DCDL_RUNS).dcdl_table & table=$$!; \
	signoff sim signoff/pitar.toml dcdl_sweep --corner $(CORNER) --samples 0 --out $(DCDL_RUNS).dcdl_sweep; wait $$table
	python3 -m pitar.dcdl_table $(DCDL_RUNS).dcdl_table/spec/dcdl_table/$(CORNER)/dcdl_table.txt \
	  $(DCDL_RUNS).dcdl_sweep/spec/dcdl_sweep/$(CORNER)/dcdl_delays.txt

# delay line: the step bench against the full sweep of all 128 codes at one corner
SWEEP_RUNS = build/signoff/dcdl_sweep_check_$(CORNER)
dcdl-sweep: all
	signoff sim signoff/pitar.toml dcdl_sweep --corner $(CORNER) --samples 0 --out $(SWEEP_RUNS).sweep & sweep=$$!; \
	signoff sim signoff/pitar.toml dcdl --corner $(CORNER) --samples 0 --out $(SWEEP_RUNS).steps; wait $$sweep
	python3 -m pitar.dcdl_steps $(SWEEP_RUNS).steps/spec/dcdl/$(CORNER)/dcdl_delays.txt \
	  $(SWEEP_RUNS).steps/spec/dcdl/$(CORNER)/dcdl_measured.txt \
	  $(SWEEP_RUNS).sweep/spec/dcdl_sweep/$(CORNER)/dcdl_delays.txt

# delay line: the step and span benches on Magic's high-capacitance wiring at ss and its
# low-capacitance wiring at ff, one corner after the other, each with JOBS cores. A missed row at
# ss must not keep the ff runs from starting, so the target fails only after both.
WIRING_RUNS = build/signoff/dcdl_wiring
dcdl-wiring: all build/extracted/dcdl_hc_merged.spice build/extracted/dcdl_lc_merged.spice
	status=0; \
	signoff sim signoff/pitar.toml dcdl dcdl_span --corner ss --samples 0 -j $(JOBS) \
	  -D dcdl_extracted=build/extracted/dcdl_hc_merged.spice --out $(WIRING_RUNS)_hc || status=$$?; \
	signoff sim signoff/pitar.toml dcdl dcdl_span --corner ff --samples 0 -j $(JOBS) \
	  -D dcdl_extracted=build/extracted/dcdl_lc_merged.spice --out $(WIRING_RUNS)_lc || status=$$?; \
	exit $$status

# The variants come from the kit's extraction style (ngspice(hrhc) and ngspice(lrlc)), run on the same
# GDS as the nominal netlist. Their net names are Magic's own, since only signoff's extraction
# renames nets to the schematic's, so they are checked on the ports and the device count alone.
build/extracted/dcdl_hc.spice: VARIANT = hrhc
build/extracted/dcdl_lc.spice: VARIANT = lrlc
build/extracted/dcdl_hc.spice build/extracted/dcdl_lc.spice: build/layout/dcdl.gds build/extracted/dcdl_merged.spice layout/extract_variant.tcl
	rm -rf $(basename $@) && mkdir -p $(basename $@)
	cd $(basename $@) && VARIANT=$(VARIANT) GDS=../../layout/dcdl.gds NETLIST=../$(notdir $@) \
	  magic -dnull -noconsole -rcfile $(MAGICRC) ../../../layout/extract_variant.tcl > extract.log 2>&1 < /dev/null
	@grep -q 'DCDL VARIANT EXTRACTED' $(basename $@)/extract.log || { echo "Magic did not extract $@ (see $(basename $@)/extract.log)"; rm -f $@; exit 1; }
	@cmp -s <(grep '^\.subckt' $@) <(grep '^\.subckt' build/extracted/dcdl.spice) || { echo "$@: ports differ from build/extracted/dcdl.spice"; rm -f $@; exit 1; }
	@[ "$$(grep -c '^X' $@)" = "$$(grep -c '^X' build/extracted/dcdl.spice)" ] || { echo "$@: transistor count differs from build/extracted/dcdl.spice"; rm -f $@; exit 1; }

build/extracted/dcdl_hc_merged.spice build/extracted/dcdl_lc_merged.spice: build/extracted/dcdl_%_merged.spice: build/extracted/dcdl_%.spice pitar/merge_fingers.py
	python3 -m pitar.merge_fingers $< $@

# delay line: ten mismatch samples at ss on Magic's netlist with every finger its own device, about
# two CPU hours
dcdl-mismatch-magic: all
	signoff sim signoff/pitar.toml dcdl --corner ss --samples 10 -j $(JOBS) \
	  -D dcdl_extracted=build/extracted/dcdl.spice --out build/signoff/dcdl_mismatch_magic

# delay line, drawn: supply sensitivity at codes 0, 64 and 127 at every corner, on Magic's netlist
dcdl-vdd: all
	signoff sim signoff/dcdl.toml dcdl_vdd --corner tt,ss,ff -j $(JOBS) --out build/signoff/dcdl_vdd

# The clock path from the pad at codes 0, 64 and 127 with its supply unmoved (the datasheet takes code 127),
# at each corner's training temperature and at the far end of the datasheet's bound on the junction
# temperature change since the last retrain (at tt both ways; ss trains at 125 C and ff at -40 C), on
# Magic's netlist of the line
TEMP_RUNS = build/signoff/dcdl_temp
dcdl-temp: all
	signoff sim signoff/dcdl.toml dcdl_vdd --corner tt --at supply_move=0 --at temp=25,82,-32 -j $(JOBS) --out $(TEMP_RUNS)/tt
	signoff sim signoff/dcdl.toml dcdl_vdd --corner ss --at supply_move=0 --at temp=125,71 -j $(JOBS) --out $(TEMP_RUNS)/ss
	signoff sim signoff/dcdl.toml dcdl_vdd --corner ff --at supply_move=0 --at temp=-40,29 -j $(JOBS) --out $(TEMP_RUNS)/ff

# the lane model's bits a second on a made-up lane, a benchmark to record, never a test
model-speed:
	@mkdir -p build
	python3 tests/cases/synthetic_lane.py build/synthetic_lane.npz
	python3 -m pitar.model_speed build/synthetic_lane.npz

# the channel netlist and its plot are generated and committed
channel:
	python3 -m pitar.channel write channel/pkg20mm.spice

# The IBIS file is generated and committed. Its bench sweeps each corner afresh and leaves the sweep
# in its run folder even where the old file is stale or missing and the bench fails, so the write
# step, which needs all three sweeps, decides whether the target fails.
IBIS_RUNS = build/signoff/ibis
ibis: netlists
	rm -rf $(IBIS_RUNS)
	signoff sim signoff/pitar.toml ibis --corner tt,ss,ff -j 1 --out $(IBIS_RUNS) || true
	python3 -m pitar.ibis write $(foreach corner,tt ss ff,$(IBIS_RUNS)/spec/ibis/$(corner)/ibis_sweep.json)

# The layout plot needs KLayout's Python module, which the machine's $(PYTHON_EXE) has. The
# datasheet's other plots are drawn from one sign-off run's spec folder (make plots RUN=69).
PYTHON_EXE ?= python3
FROM ?= build/signoff/pitar/spec
plots: channel layout
	@[ -n "$(RUN)" ] || { echo "give the run's number, e.g. make plots RUN=69 FROM=$(FROM)"; exit 1; }
	python3 -m pitar.channel plot doc/img/channel_loss.png
	$(PYTHON_EXE) -m pitar.layout_plot build/layout/dcdl.gds doc/img/dcdl_layout.png
	python3 -m pitar.plots $(FROM) --run $(RUN) --out doc/img

# The logic's four hardened blocks through the kit's stock OpenROAD flow, side by side, each in
# build/flow/BLOCK with its log, then each block's slack at both corners. FLOW_JOBS caps the number
# of blocks run at once.
FLOW_BLOCKS := rx_common rx_slice tx_common tx_slice
flow:
	flow/flow.sh $(FLOW_BLOCKS)

# the whole RX logic as one block, about 55,000 instances, which does not route in CI's time
flow-top:
	flow/flow.sh rx_top

clean:
	rm -rf build
