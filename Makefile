PYTHON ?= python3
CONFIG := signoff/eupslice.toml
VVP := build/rtl/eupslice_ctrl.vvp
RTL := rtl/eupslice_ctrl.sv rtl/eupslice_ctrl_cosim.sv

.PHONY: all rtl gmid ideal sim sweep check signoff clean

all: rtl gmid

rtl: $(VVP)

$(VVP): $(RTL)
	mkdir -p $(dir $@)
	iverilog -g2012 -Wall -o $@ -s eupslice_ctrl_cosim $(RTL)

gmid:
	$(PYTHON) scripts/gmid.py --out build/gmid

ideal:
	$(PYTHON) model/ideal_loop.py

# one conversion at typical, printing the code and its error
sim: rtl
	signoff sim $(CONFIG) conversion --corner tt --at vin_fs=0.7 --samples 0

# DC inputs across the usable range at tt and slow_cold, outside CI; the
# results, stops included, go to the DC input sweep document
SWEEP := -0.9,-0.47,-0.13,0.07,0.31,0.66,0.9
sweep: rtl
	-signoff sim $(CONFIG) conversion --corner tt,slow_cold --at vin_fs=$(SWEEP) --samples 0 --out build/sweep
	$(PYTHON) scripts/sweep_table.py build/sweep/spec/conversion > doc/dc_sweep.rst

check: rtl
	$(PYTHON) -m pytest -q tests
	$(PYTHON) model/ideal_loop.py > /dev/null

signoff: rtl
	signoff run $(CONFIG)

clean:
	rm -rf build
