PYTHON ?= python3
PYTHON_EXE ?= python3
CONFIG := signoff/eupslice.toml
VVP := build/rtl/eupslice_ctrl.vvp
RTL := rtl/eupslice_ctrl.sv rtl/eupslice_ctrl_cosim.sv
REQUIREMENTS := build/requirements.stamp

.PHONY: all rtl gmid layout layout-plot ideal sim sweep screen channel crossed check signoff clean

all: rtl gmid

rtl: $(VVP)

$(VVP): $(RTL)
	mkdir -p $(dir $@)
	iverilog -g2012 -Wall -o $@ -s eupslice_ctrl_cosim $(RTL)

$(REQUIREMENTS): requirements.txt
	mkdir -p $(dir $@)
	PIP_ROOT_USER_ACTION=ignore $(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

# LAYOUT
layout: $(REQUIREMENTS)
	$(PYTHON) layout/int1_core.py

# The layout picture of the datasheet, generated here from the core's GDS
layout-plot: layout
	$(PYTHON_EXE) scripts/layout_plot.py build/gds/int1_core.gds doc/int1_core_layout.png

gmid:
	$(PYTHON) scripts/gmid.py --out build/gmid

ideal:
	$(PYTHON) model/ideal_loop.py

# one conversion at typical, printing the code and its error
sim: rtl $(REQUIREMENTS)
	signoff sim $(CONFIG) conversion --corner tt --at vin_fs=0.7 --samples 0

# DC inputs across the usable range at tt and slow_cold, outside CI; the
# results, stops included, go to the DC input sweep document
SWEEP := -0.9,-0.47,-0.13,0.07,0.31,0.66,0.9
SWEEP_COMMIT := $(shell git rev-parse --short HEAD)
sweep: rtl
	-signoff sim $(CONFIG) conversion --corner tt,slow_cold --at vin_fs=$(SWEEP) --samples 0 --out build/sweep
	$(PYTHON) scripts/sweep_table.py --commit $(SWEEP_COMMIT) build/sweep/spec/conversion > doc/dc_sweep.rst

# Stop screen, outside CI: 40 us of conversion (supply ramp, power-down
# release and the start of the conversion) at eight DC inputs at every corner,
# then the mismatch samples whole. Which runs completed and where the others
# stopped goes to the stop screen document under the commit's name.
SCREEN_INPUTS := 0.043,0.117,0.238,0.356,0.479,0.562,0.681,0.857
SCREEN_LABEL ?= Screen
SCREEN_COMMIT := $(shell git rev-parse --short HEAD)
screen: rtl
	rm -rf build/screen
	-signoff sim $(CONFIG) conversion -j 8 --corner tt,slow_cold,fast_hot --at vin_fs=$(SCREEN_INPUTS) --at t_cut=40u --samples 0 --out build/screen/cut > build/screen_cut.log 2>&1
	-signoff sim $(CONFIG) conversion -j 6 --corner tt --at vin_fs=0 --samples 6 --out build/screen/mismatch > build/screen_mismatch.log 2>&1
	$(PYTHON) scripts/stop_screen.py build/screen --commit $(SCREEN_COMMIT) --label "$(SCREEN_LABEL)" --doc doc/stop_screen.rst

# Two codes with the input switched between them while ch_next is high,
# outside CI
channel: rtl
	signoff sim benches/design.toml channel_switch --corner tt,slow_cold --samples 0 --out build/channel

# Each block's shortest bench at the crossings of process, supply,
# temperature and passives, outside CI; the results are recorded in the
# crossed corners document
CROSSED := fast_hot_low,slow_cold_high,slow_fast_passives,fast_slow_passives,slow_hot,fast_cold
crossed: rtl
	-signoff sim benches/design.toml ota1_loop ota2_loop noise supply_ramp comparator_decide clockgen_phases -j 8 --corner $(CROSSED) --out build/crossed/blocks

check: rtl $(REQUIREMENTS)
	$(PYTHON) -m pytest -q tests
	$(PYTHON) model/ideal_loop.py > /dev/null

signoff: rtl layout
	signoff run signoff/int1_core.toml
	signoff run $(CONFIG)

clean:
	rm -rf build
