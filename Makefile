# thule-biquad build and checks

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all rtl layout layout-plot model codemap datasheet test logic law ratio-table demo signoff clean
MAGICRC := $(or $(PDK_ROOT),/opt/pdk)/sky130A/libs.tech/magic/sky130A.magicrc

all: rtl layout model

rtl: build/rtl/biquad_ctrl.vvp

build/rtl/biquad_ctrl.vvp: rtl/biquad_ctrl.sv rtl/fine_law.svh
	mkdir -p build/rtl
	iverilog -g2012 -I rtl -o $@ rtl/biquad_ctrl.sv

# Verilog-A model, compiled with OpenVAF for ngspice
MODEL_OSDI := build/model/ota.osdi build/model/buffer.osdi

model: $(MODEL_OSDI)

build/model/%.osdi: model/%.va
	mkdir -p build/model
	openvaf $< -o $@

# code map of both ranges on the model at every corner (doc/codemap.csv and .png)
codemap: rtl layout model
	$(PYTHON) tools/make_codemap.py

# datasheet tables and plots from a finished signoff run (RUN names it in the
# tables), and the drift of the typical part's cutoff at -40 and 85 C
SPEC ?= build/signoff/biquad/spec
RUN ?= signoff run signoff/biquad.toml
DRIFT := build/signoff/drift
datasheet:
	$(SIGNOFF) sim signoff/biquad.toml ac --corner tt --at temp=-40,85 --samples 0 --out $(DRIFT)
	$(PYTHON) tools/plot_datasheet.py $(SPEC)
	$(PYTHON) tools/make_datasheet_table.py $(SPEC) "$(RUN)" $(DRIFT)/spec

# ota_prog drawn by its Magic script, extracted by signoff, parallel units merged,
# and its unit counts compared exactly with the schematic
layout: build/layout/ota_prog.spice

build/layout/ota_prog.gds: layout/ota_prog.tcl
	rm -rf build/layout/cells build/layout/ota_prog.gds build/layout/ota_prog.mag && mkdir -p build/layout
	LAYOUT_OUT=build/layout magic -dnull -noconsole -rcfile $(MAGICRC) layout/ota_prog.tcl \
		< /dev/null > build/layout/magic.log 2>&1 || { tail -20 build/layout/magic.log; exit 1; }
	@grep -q '^ota_prog: ' build/layout/magic.log || { tail -20 build/layout/magic.log; echo "layout: the script did not finish"; exit 1; }
	test -s $@
	$${PYTHON_EXE:-python3} tools/layout_area.py $@

# signoff's LVS compares merged widths within 1 %, so one DAC unit drawn on the
# wrong tail half passes it. A netlist whose unit counts differ is removed.
build/layout/ota_prog.spice: build/layout/ota_prog.gds tools/merge_parallel.py tools/check_units.py cells/ota_prog.spice
	rm -f build/extracted/ota_prog.spice
	$(SIGNOFF) extract signoff/ota_prog.toml ota_prog -D merged=
	$(PYTHON) tools/merge_parallel.py build/extracted/ota_prog.spice $@.new
	$(PYTHON) tools/check_units.py cells/ota_prog.spice $@.new || { rm -f $@ $@.new; exit 1; }
	mv $@.new $@

# picture of the layout for the docs (doc/ota_prog_layout.png), with KLayout's Python
layout-plot: build/layout/ota_prog.gds
	$${PYTHON_EXE:-python3} tools/plot_layout.py

test:
	$(PYTHON) -m pytest -q tests

# control logic: every word under Icarus, the model filter driven through d_cosim, the reset test
logic: model layout
	sh tb/run_logic.sh

# fine law from ota_prog alone at tt (writes rtl/fine_law.csv, .svh and .inc)
law:
	$(PYTHON) tools/make_law.py

# ratio tables from typical transistor sweeps at -40, 27 and 85 C, extracted ota_prog (writes data/ratio_table*.json)
ratio-table: layout
	$(PYTHON) tools/make_ratio_table.py

# operating points, noise by device and DC levels of the schematic filter at the four
# corners (doc/records), two ngspice runs at a time
.PHONY: records
records:
	$(PYTHON) tools/make_records.py

# the whole filter at tt: response printed, plot in build/
demo: rtl layout
	$(SIGNOFF) sim signoff/biquad.toml whole --corner tt --samples 0
	$(SIGNOFF) sim signoff/biquad.toml ac --corner tt --samples 0
	$(PYTHON) tools/plot_response.py build/signoff/biquad.sim.ac/spec/ac/tt build/response_tt.png

signoff: rtl layout model
	@for config in $(CONFIGS); do $(SIGNOFF) run $$config || exit 1; done

clean:
	rm -rf build

# replica-to-cutoff correction of the calibration, from typical simulations (writes rtl/cal_table.*)
.PHONY: cal-table
cal-table: layout
	$(PYTHON) tools/make_cal_table.py
