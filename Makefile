# xosc: Pierce crystal oscillator macro on IHP SG13G2

PYTHON ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
BLOCKS := xosc_core xosc_mirror xosc_reg xosc_clkext
NETLISTS := $(BLOCKS:%=build/netlist/%.spice)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all netlist layout pex rules pictures datasheet rtl run mismatch test pytest signoff clean

all: netlist rtl

# NETLISTS
netlist: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o build/netlist $<
	@grep -q '^\.subckt $* ' $@ || { echo "no subcircuit $* in $@"; rm -f $@; exit 1; }

# LAYOUT
# KLayout scripts with the kit's PCells; the GDS stays in build/.
DRAWN := xosc_core xosc_reg
layout: $(DRAWN:%=build/gds/%.gds)

# The kit's PCell library preprocesses its modules into one fixed file in the temporary
# folder, so two layout builds at once (the faults check builds copies in parallel) can
# delete each other's file. Each build gets a temporary folder of its own.
build/gds/%.gds: layout/%.py
	@mkdir -p build/gds
	scratch=$$(mktemp -d) && TMPDIR=$$scratch KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout $(PYTHON_EXE) $< $@; \
	  status=$$?; rm -rf "$$scratch"; exit $$status

# EXTRACTED NETLISTS
# signoff extracts each drawn cell; its fingers are then merged into devices with ng, with the
# fringe of the removed fingers as plain capacitors, and its MIM units into one MIM of the same
# area and perimeter, which cuts the devices of a transient run from about 550 to 80.
pex: $(DRAWN:%=build/pex/%.spice)

build/pex/%.spice: build/gds/%.gds build/netlist/%.spice layout/merge_fingers.py
	@mkdir -p build/pex
	signoff extract -D pex= signoff/$*.toml $*
	$(PYTHON) layout/merge_fingers.py build/extracted/$*.spice $@

# LU.b and the wide-metal spacings, checked by our own script as well as by the kit's deck
rules: build/gds/xosc_core.gds build/gds/xosc_reg.gds
	PDK_ROOT=$(PDK_ROOT) $(PYTHON_EXE) layout/rules.py $^

# LAYOUT PICTURES FOR THE README
pictures: build/gds/xosc_core.gds build/gds/xosc_reg.gds
	PDK_ROOT=$(PDK_ROOT) $(PYTHON_EXE) doc/layout_png.py build/gds/xosc_core.gds doc/xosc_core_layout.png
	PDK_ROOT=$(PDK_ROOT) $(PYTHON_EXE) doc/layout_png.py build/gds/xosc_reg.gds doc/xosc_reg_layout.png

# DATASHEET PLOTS
# Outside CI, with matplotlib: make datasheet RUN="sign-off run of COMMIT" MODEL_RUN="..."
datasheet:
	$(PYTHON) doc/datasheet_plots.py --run "$(RUN)" --model-run "$(MODEL_RUN)" --rn build/signoff/xosc/spec

# LOGIC
rtl: build/rtl/xosc_ctrl.vvp

build/rtl/xosc_ctrl.vvp: rtl/xosc_ctrl.sv
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

# MAIN JOB
run: netlist layout pex rtl
	signoff sim signoff/xosc.toml settle12 --corner tt --samples 0
	signoff sim signoff/xosc.toml settle32 --corner tt --samples 0

# MISMATCH, 30 SAMPLES
# Outside CI: about four CPU hours. doc/mismatch.md records the result.
mismatch: netlist layout pex rtl
	signoff sim signoff/xosc.toml settle12 --corner tt --samples 30
	signoff sim signoff/xosc.toml settle32 --corner tt --samples 30
	$(PYTHON) doc/mismatch.py build/signoff doc/mismatch.md "commit $$(git rev-parse --short HEAD)"

# WHOLE CHECK
test: netlist layout pex rtl pytest rules signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: netlist layout pex rtl
	@status=0; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; exit $$status

clean:
	rm -rf build/netlist build/rtl build/gds build/extracted build/pex build/signoff
