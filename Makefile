# thule-biquad build and checks

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all rtl test logic law ratio-table demo signoff clean

all: rtl

rtl: build/rtl/biquad_ctrl.vvp

build/rtl/biquad_ctrl.vvp: rtl/biquad_ctrl.sv rtl/fine_law.svh
	mkdir -p build/rtl
	iverilog -g2012 -I rtl -o $@ rtl/biquad_ctrl.sv

test:
	$(PYTHON) -m pytest -q tests

logic: rtl
	bash tb/run_logic.sh

# fine law from ota_prog alone at tt (writes rtl/fine_law.csv, .svh and .inc)
law:
	$(PYTHON) tools/make_law.py

# ratio table from the typical transistor sweep (writes data/ratio_table.json)
ratio-table:
	$(PYTHON) tools/make_ratio_table.py

# the whole filter at tt: response printed, plot in build/
demo: rtl
	$(SIGNOFF) sim signoff/biquad.toml whole --corner tt --samples 0
	$(SIGNOFF) sim signoff/biquad.toml ac --corner tt --samples 0
	$(PYTHON) tools/plot_response.py build/signoff/biquad.sim.ac/spec/ac/tt build/response_tt.png

signoff: rtl
	@for config in $(CONFIGS); do $(SIGNOFF) run $$config || exit 1; done

clean:
	rm -rf build
