PYTHON ?= python3
CONFIG := signoff/jamb_tap.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
KIT_CELLS := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
export TMPDIR ?= /tmp

.PHONY: all deps rtl synth sta flow gatesim-models late-tap staircase check test signoff stage-table droop-phases gap-crossings clean

all: deps rtl flow gatesim-models

# python packages the testbenches and tests import
deps: build/.deps

build/.deps: requirements.txt
	mkdir -p build
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --root-user-action=ignore -r requirements.txt
	touch $@

# logic for the staircase testbench's d_cosim
rtl: build/rtl/jamb_tap_cosim.vvp

build/rtl/jamb_tap_cosim.vvp: rtl/jamb_tap_cosim.sv rtl/jamb_tap_logic.sv
	mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

# quick synthesis of the bare netlist, and its static timing at the slow Liberty corner with 5% derate
synth: build/syn/jamb_tap_logic.json

build/syn/slow.lib:
	mkdir -p $(@D)
	cp $(KIT_CELLS)/lib/sg13g2_stdcell_slow_1p08V_125C.lib $@

build/syn/jamb_tap_logic.json: syn/synth.ys rtl/jamb_tap_logic.sv build/syn/slow.lib
	yosys -q -l build/syn/synth.log -s syn/synth.ys

sta: build/syn/sta.log

build/syn/sta.log: syn/sta.tcl build/syn/jamb_tap_logic.json
	sta -no_splash -exit syn/sta.tcl > $@
	grep '^setup_slack_ns' $@

# the logic through the stock OpenROAD flow, and the routed netlist as kit cells for the power testbench
FLOW_RESULTS := build/flow/results/ihp-sg13g2/jamb_tap_logic/base
FLOW_INPUTS := syn/flow.sh syn/config.mk syn/jamb_tap_logic.sdc syn/make_tracks.tcl syn/fastroute.tcl syn/flow_figures.py rtl/jamb_tap_logic.sv
# pins in the order of the logic's instance line in benches/power.sp
LOGIC_PORTS := clk_logic,rst_n,q,target,code,up,down

flow: build/flow/jamb_tap_logic_cells.spice

build/flow/figures.txt: $(FLOW_INPUTS)
	mkdir -p $(@D)
	bash syn/flow.sh build/flow > $@.part || { cat $@.part; exit 1; }
	mv $@.part $@
	cat $@

# filler cells have no devices, and the flow's netlist leaves them out
build/flow/jamb_tap_logic.json: build/flow/figures.txt
	yosys -q -l build/flow/read_final.log -p "read_liberty -lib $(KIT_CELLS)/lib/sg13g2_stdcell_typ_1p20V_25C.lib; \
		read_verilog $(FLOW_RESULTS)/6_final.v; hierarchy -check -top jamb_tap_logic; write_json $@"

build/flow/jamb_tap_logic_cells.spice: build/flow/jamb_tap_logic.json syn/to_spice.py
	$(PYTHON) syn/to_spice.py $< jamb_tap_logic $(KIT_CELLS)/spice/sg13g2_stdcell.spice $@ --ports $(LOGIC_PORTS)

# the kit's cell models with plain module paths, for Icarus runs of the routed logic with SDF delays
GATESIM_MODELS := build/gatesim/sg13g2_stdcell.v

gatesim-models: $(GATESIM_MODELS)

$(GATESIM_MODELS): syn/plain_cell_models.py $(KIT_CELLS)/verilog/sg13g2_stdcell.v $(KIT_CELLS)/verilog/sg13g2_udp.v
	$(PYTHON) syn/plain_cell_models.py $(@D)

# a late tap swept across the register edge of the routed logic at the slow and fast Liberty, as in
# sign-off, with another flow folder if given (LATE_TAP_FLOW=build/flow_binary)
LATE_TAP_FLOW ?= build/flow

late-tap: $(GATESIM_MODELS) $(LATE_TAP_FLOW)/figures.txt
	$(PYTHON) benches/late_tap.py $(LATE_TAP_FLOW) --out build/late_tap

# the drawn blocks, each from its script
.PHONY: layout layout-plot antenna
layout: build/layout/line.gds build/layout/strobe.gds build/layout/saff_bank.gds build/layout/saff.gds

build/layout/line.gds: layout/line.py layout/shapes.py build/.deps
	$(PYTHON) layout/line.py $@

build/layout/strobe.gds: layout/strobe.py layout/shapes.py build/.deps
	$(PYTHON) layout/strobe.py $@

# the flip-flop bank and the flip-flop alone come from one run of the script (signoff/saff_bank.toml)
build/layout/saff_bank.gds build/layout/saff.gds &: layout/saff_bank.py layout/shapes.py build/.deps
	$(PYTHON) layout/saff_bank.py build/layout/saff_bank.gds build/layout/saff.gds

# the kit's antenna deck on every drawn block, one thread each
ANTENNA_GDS := build/layout/line.gds build/layout/strobe.gds build/layout/saff_bank.gds

antenna: $(ANTENNA_GDS) layout/antenna.py
	$(PYTHON) layout/antenna.py build/antenna $(ANTENNA_GDS)

# pictures of the drawn line and of the drawn core for the README, outside CI
layout-plot: build/layout/line.gds layout/plot.py
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/plot.py -rd gds=$< -rd out=doc/line_layout.png

.PHONY: core-plot
CORE_GDS := build/layout/line.gds build/layout/strobe.gds $(wildcard build/layout/saff_bank.gds)
core-plot: layout layout/core_plot.py
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/core_plot.py -rd gds="$(CORE_GDS)" -rd out=doc/core_layout.png

# main job: the staircase at typical, printing the code of every cycle
staircase: deps rtl layout
	signoff sim $(CONFIG) staircase --corner typical

stage-table: deps layout
	signoff sim $(CONFIG) stage --corner typical --at vmon=0.80,0.85,0.90,0.95,1.00,1.05,1.10,1.15,1.20

# runs outside CI: the droop at three phases of the cycle at the slow corner, and the strobe-to-clear
# gap with vmon 1.20 V over a 1.08 V core rail at typical process
droop-phases: deps rtl layout
	signoff sim $(CONFIG) staircase --corner slow --at droop_at=0.55e-9,2.0e-9,7.8e-9

gap-crossings: deps rtl layout
	signoff sim $(CONFIG) staircase --corner typical --at vdd=1.08

# tests, then the whole sign-off
check: test antenna signoff

test: all
	$(PYTHON) -m pytest -q tests

# The main configuration runs beside the others, which follow one another, and the two lanes share
# the cores by -j so that the two runs together keep no more jobs going than there are cores.
# Below four cores every configuration runs alone with all of them.
CORES ?= $(shell nproc)
MAIN_CONFIG := signoff/jamb_tap.toml
SIDE_CONFIGS := $(filter-out $(MAIN_CONFIG),$(CONFIGS))

signoff: all layout
	@status=0; \
	mkdir -p build/logs; \
	side=$$(( $(CORES) / 4 )); \
	run() { name=$$(basename $$1 .toml); signoff run -j $$2 $$1 > build/logs/signoff_$$name.log 2>&1; echo $$? > build/logs/signoff_$$name.rc; }; \
	if [ $$side -gt 0 ]; then \
		run $(MAIN_CONFIG) $$(( $(CORES) - side )) & \
		( for config in $(SIDE_CONFIGS); do run $$config $$side; done ) & \
		wait; \
	else \
		for config in $(SIDE_CONFIGS) $(MAIN_CONFIG); do run $$config $(CORES); done; \
	fi; \
	for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		cat build/logs/signoff_$$name.log; \
		[ "$$(cat build/logs/signoff_$$name.rc)" = 0 ] || status=1; \
	done; \
	echo "open items (signoff/pending):"; cat signoff/pending; \
	exit $$status

clean:
	rm -rf build

# runs outside CI: each block testbench at the crossings of the specification's ranges, judged
# against the targets in signoff/crossings/blocks.toml
CROSSING_JOBS ?= 3
CROSSING_OUT := build/signoff/crossings
CROSSING_SIM := signoff sim -j $(CROSSING_JOBS)
# the strobe tree does not see vmon, so it runs once per process and condition
SKEWED_STROBE := sf_typical_0v80,fs_typical_0v80,sf_cold_0v80,fs_cold_0v80,sf_hot_0v80,fs_hot_0v80
HIGH_RAIL_STROBE := typical_1v08,fast_1v08

.PHONY: crossings

crossings:
	@status=0; \
	$(CROSSING_SIM) signoff/crossings/slow_low_rail.toml stage rx_unit strobe_unit saff_unit --out $(CROSSING_OUT)/slow_low_rail || status=1; \
	$(CROSSING_SIM) signoff/crossings/fast_low_rail.toml stage rx_unit strobe_unit saff_unit --out $(CROSSING_OUT)/fast_low_rail || status=1; \
	$(CROSSING_SIM) signoff/crossings/passives.toml rx_unit saff_unit --out $(CROSSING_OUT)/passives || status=1; \
	$(CROSSING_SIM) signoff/crossings/skewed.toml stage rx_unit saff_unit --out $(CROSSING_OUT)/skewed || status=1; \
	$(CROSSING_SIM) signoff/crossings/skewed.toml strobe_unit --corner $(SKEWED_STROBE) --out $(CROSSING_OUT)/skewed_strobe || status=1; \
	$(CROSSING_SIM) signoff/crossings/high_rail.toml stage rx_unit saff_unit --out $(CROSSING_OUT)/high_rail || status=1; \
	$(CROSSING_SIM) signoff/crossings/high_rail.toml strobe_unit --corner $(HIGH_RAIL_STROBE) --out $(CROSSING_OUT)/high_rail_strobe || status=1; \
	exit $$status

# runs outside CI: a continuous ramp of vmon from 0.80 to 1.20 V through the whole circuit in four
# segments side by side, and the code at three clk_in duty cycles; signoff/extra is not in $(CONFIGS)
.PHONY: ramp duty-cycle

ramp: deps rtl layout
	signoff sim signoff/extra/whole_core.toml ramp --corner typical

duty-cycle: deps layout
	signoff sim signoff/extra/whole_core.toml duty_cycle --corner typical

# runs outside CI: the stage delay under the whole idle bank against the tap loads of the launch
# testbenches, and the boundary tap's launch swept across its crossing at the slow corner
.PHONY: tap-load-check boundary-sweep

tap-load-check: deps layout
	signoff sim signoff/extra/whole_core.toml tap_load_check --corner typical

boundary-sweep: deps layout
	signoff sim signoff/extra/boundary.toml boundary_sweep --corner slow

# the logic's self-checking testbench and reset test in Icarus; each fails unless its count is zero
.PHONY: logic-bench logic-reset
LOGIC_OUT := build/logic

logic-bench:
	bash tests/logic/run.sh logic_bench $(LOGIC_OUT)
	grep -q '^failures = 0$$' $(LOGIC_OUT)/logic_bench.log

logic-reset:
	bash tests/logic/run.sh logic_reset $(LOGIC_OUT)
	grep -q '^unknown_outputs = 0$$' $(LOGIC_OUT)/logic_reset.log

# The planted faults of the analog blocks: one whole-core cycle at typical and 1.00 V must read a code
# inside midscale_typical's band, which costs a third of the separation testbench's three cycles.
.PHONY: fault-core-code
fault-core-code: deps rtl layout
	signoff sim $(CONFIG) core_code --corner typical --out build/fault_core_code > build/fault_core_code.log 2>&1 || { cat build/fault_core_code.log; exit 1; }
	@code=$$(sed -n 's/.*core_code=\([0-9]*\).*/\1/p' build/fault_core_code.log | head -1); \
	echo "core code $$code"; \
	[ -n "$$code" ] && [ $$code -ge 48 ] && [ $$code -le 80 ] || { echo "core code out of the midscale band"; exit 1; }

# the model at one corner while working, and the datasheet's plots from the last sign-off run
.PHONY: model model-extras plots
MODEL_CORNER ?= typical

model: deps layout
	signoff sim $(CONFIG) model --corner $(MODEL_CORNER)

# outside CI: the model testbench at typical with its short launches at both temperature ends and
# with four mismatch seeds, for the datasheet
model-extras: deps layout
	MODEL_EXTRAS=1 signoff sim $(CONFIG) model --corner typical

# the model and its whole-core cycles from the last signoff run, the transfer and staircase codes from the
# last make converged-runs, both on the converged setting
PLOT_MODEL_RUN ?= build/signoff/jamb_tap/spec/model
PLOT_CONVERGED_RUN ?= build/converged_runs/spec

plots: deps
	mkdir -p build/plot_runs
	ln -sfn $(abspath $(PLOT_MODEL_RUN)) build/plot_runs/model
	ln -sfn $(abspath $(PLOT_CONVERGED_RUN))/transfer build/plot_runs/transfer
	ln -sfn $(abspath $(PLOT_CONVERGED_RUN))/staircase build/plot_runs/staircase
	$(PYTHON) doc/plots.py build/plot_runs doc

# outside CI: the model testbench at every corner with its five whole-core cycles run again at half the
# step, whose codes must not change
.PHONY: model-halving converged-runs
model-halving: deps layout
	MODEL_HALVING=1 signoff sim -j 3 $(CONFIG) model --out build/model_halving

# outside CI: the staircase, transfer, separation and mismatch testbenches on the converged solver setting,
# which CI can't afford for all of them, for the datasheet's codes (signoff/extra/converged.toml)
build/converged/staircase.sp: benches/staircase.sp
	mkdir -p $(@D)
	sed -e 's/^\.option klu method=gear /.option klu method=trap /' -e 's/^tran 20p /tran 5p /' $< > $@
	grep -q '^\.option klu method=trap ' $@ && grep -q '^tran 5p ' $@

converged-runs: deps rtl layout build/converged/staircase.sp
	signoff sim -j $(CORES) signoff/extra/converged.toml staircase transfer separation mismatch --out build/converged_runs
