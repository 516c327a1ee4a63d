PYTHON ?= python3
CONFIG := signoff/jamb_tap.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
KIT_CELLS := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
export TMPDIR ?= /tmp

.PHONY: all deps rtl synth sta staircase check test signoff stage-table droop-phases gap-crossings clean

all: deps rtl synth sta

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

# synthesis to kit cells, and their SPICE for the power testbench
synth: build/syn/jamb_tap_logic_cells.spice

build/syn/slow.lib:
	mkdir -p $(@D)
	cp $(KIT_CELLS)/lib/sg13g2_stdcell_slow_1p08V_125C.lib $@

build/syn/jamb_tap_logic.json: syn/synth.ys rtl/jamb_tap_logic.sv build/syn/slow.lib
	yosys -q -l build/syn/synth.log -s syn/synth.ys

build/syn/jamb_tap_logic_cells.spice: build/syn/jamb_tap_logic.json syn/to_spice.py
	$(PYTHON) syn/to_spice.py $< jamb_tap_logic $(KIT_CELLS)/spice/sg13g2_stdcell.spice $@

# static timing of the synthesised logic at the slow Liberty corner with 5% derate
sta: build/syn/sta.log

build/syn/sta.log: syn/sta.tcl build/syn/jamb_tap_logic.json
	sta -no_splash -exit syn/sta.tcl > $@
	grep '^setup_slack_ns' $@

# the line's layout, drawn by script
.PHONY: layout layout-plot
layout: build/layout/line.gds

build/layout/line.gds: layout/line.py build/.deps
	$(PYTHON) layout/line.py $@

# pictures of the drawn line for the README, outside CI
layout-plot: build/layout/line.gds layout/plot.py
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/plot.py -rd gds=$< -rd out=doc/line_layout.png

# main job: the staircase at typical, printing the code of every cycle
staircase: deps rtl
	signoff sim $(CONFIG) staircase --corner typical

stage-table:
	signoff sim $(CONFIG) stage --corner typical --at vmon=0.80,0.85,0.90,0.95,1.00,1.05,1.10,1.15,1.20

# runs outside CI: the droop at three phases of the cycle at the slow corner, and the strobe-to-clear
# gap with vmon 1.20 V over a 1.08 V core rail at typical process
droop-phases: rtl
	signoff sim $(CONFIG) staircase --corner slow --at droop_at=0.55e-9,2.0e-9,7.8e-9

gap-crossings: rtl
	signoff sim $(CONFIG) staircase --corner typical --at vdd=1.08

# tests, then the whole sign-off
check: test signoff

test: all
	$(PYTHON) -m pytest -q tests

signoff: all layout
	@status=0; \
	mkdir -p build/logs; \
	for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		( signoff run $$config > build/logs/signoff_$$name.log 2>&1; echo $$? > build/logs/signoff_$$name.rc ) & \
	done; \
	wait; \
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
