# Lakra: build, tests and the main job.
#   make cosim     the controller as d_cosim libraries (Verilator through ngspice's vlnggen):
#                  build/cosim (the product's wake) and build/cosim_conv (WAKE_CYCLES = 1)
#   make test      pytest of the measurement code; the generated netlist is up to date
#   make conv-tt   the main job: a whole-channel conversion at typical (signoff sim); builds
#                  the controller, the venv and the drawn leaf that it simulates
#   make wake-clocked  one clocked wake at typical with the product's controller (outside CI:
#                  about half an hour of one core; benches/wakeclk.toml)
#   make layout    the drawn leaves: build/layout/CELL.gds (Magic, batch); make layout-CELL, one
#   make plots-layout  the drawn leaves' plots in docs/plots
#   make trimscan  the trim's 64 slopes, each measured, against the trimdac bench's superposition,
#                  at typical (TRIMSCAN_CORNER=ss_cold or ff_hot for the others; outside CI:
#                  about 15 CPU minutes, one core)
#   make signoff   every configuration in signoff/, whole
#   make sigma200  the untrimmed slope's sigma from 200 mismatch samples at tt (outside CI, about
#                  15 CPU s a sample on 3 cores); prints the slope_sigma row
SHELL := /bin/bash
VENV := build/venv
PYTHON := $(VENV)/bin/python
COSIM := build/cosim/lakra_cosim.so
COSIM_CONV := build/cosim_conv/lakra_cosim.so
RTL := rtl/lakra_cosim.sv rtl/lakra_ctrl.sv

.PHONY: all cosim venv test conv-tt wake-clocked trimscan layout plots-layout signoff sigma200 clean
all: cosim venv layout

# the Python packages the project imports, in a venv of its own
venv: $(VENV)/.done
$(VENV)/.done: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q -r requirements.txt
	touch $@

cosim: $(COSIM) $(COSIM_CONV)

# vlnggen names its output after the first .v file and wants .v names; the sources are copied,
# and each build has a folder of its own. $(1): folder, $(2): extra Verilator arguments, after
# "--" so that ngspice leaves them to the script. A warning, an error or an option ngspice
# refused in the log fails the build, as does a missing library.
define vlnggen_build
	rm -rf $(1) && mkdir -p $(1)
	cp rtl/lakra_cosim.sv $(1)/lakra_cosim.v
	cp rtl/lakra_ctrl.sv $(1)/lakra_ctrl.v
	cd $(1) && ngspice -- vlnggen $(2) lakra_cosim.v lakra_ctrl.v > vlnggen.log 2>&1 || { cat vlnggen.log; exit 1; }
	! grep -E '%Warning|%Error|invalid option|[Ee]rror:' $(1)/vlnggen.log || { echo "vlnggen log not clean: $(1)"; exit 1; }
	test -f $(1)/lakra_cosim.so || { cat $(1)/vlnggen.log; echo "vlnggen made no library in $(1)"; exit 1; }
endef

# the product: WAKE_CYCLES as the controller's default
$(COSIM): $(RTL)
	$(call vlnggen_build,build/cosim,)

# the whole-channel conversion benches: a channel already settled on, enable high from reset,
# so ready one cycle after en (the product's wake is tested by its own benches)
$(COSIM_CONV): $(RTL)
	$(call vlnggen_build,build/cosim_conv,-GWAKE_CYCLES=1)

test: cosim venv
	$(PYTHON) -m pytest -q tests
	@# the committed output stage is what its generator types out now
	mkdir -p build && $(PYTHON) spice/gen_lakra_out.py build/lakra_out.spice
	cmp build/lakra_out.spice spice/lakra_out.spice

# The drawn leaves, each made afresh from its script (seconds); a script error leaves no GDS.
# make layout-CELL remakes one leaf.
MAGIC_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LEAVES := lakra_core_array lakra_out lakra_amp lakra_cmp
layout: $(addprefix layout-,$(LEAVES))
layout-%:
	mkdir -p build/layout && rm -f build/layout/$*.gds
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/$*.tcl \
	  < /dev/null > build/layout/$*.log 2>&1 || { cat build/layout/$*.log; exit 1; }
	@grep -h "Error\|^$*:" build/layout/$*.log || true
	@test -f build/layout/$*.gds || { echo "magic wrote no GDS for $*"; exit 1; }

# the leaves' plots in docs/plots (KLayout's Python, $$PYTHON_EXE); the leaves with MIM tiles over
# their devices are drawn without metal3 and metal4, so that the devices show
plots-layout: layout
	$(PYTHON_EXE) docs/plots/plot_layout.py build/layout/lakra_core_array.gds docs/plots/core_layout.png
	$(PYTHON_EXE) docs/plots/plot_layout.py build/layout/lakra_out.gds docs/plots/out_layout.png under
	$(PYTHON_EXE) docs/plots/plot_layout.py build/layout/lakra_amp.gds docs/plots/amp_layout.png under
	$(PYTHON_EXE) docs/plots/plot_layout.py build/layout/lakra_cmp.gds docs/plots/cmp_layout.png

# the main job and the clocked wake need the leaves' GDS: made when missing or older than their
# scripts (make layout remakes them all, always)
LAYOUT_GDS := $(LEAVES:%=build/layout/%.gds)
build/layout/%.gds: layout/%.tcl layout/leaf.tcl
	$(MAKE) layout-$*

conv-tt: cosim venv $(LAYOUT_GDS)
	PATH="$(CURDIR)/$(VENV)/bin:$$PATH" signoff sim signoff/lakra.toml conv --corner tt

WAKECLK_OUT ?= build/wakeclk
wake-clocked: cosim venv $(LAYOUT_GDS)
	PATH="$(CURDIR)/$(VENV)/bin:$$PATH" signoff sim benches/wakeclk.toml wakeclk --corner tt --out $(WAKECLK_OUT)

TRIMSCAN_CORNER ?= tt
TRIMSCAN_OUT ?= build/trimscan_$(TRIMSCAN_CORNER)
trimscan: venv $(LAYOUT_GDS)
	PATH="$(CURDIR)/$(VENV)/bin:$$PATH" signoff sim signoff/lakra.toml trimscan --corner $(TRIMSCAN_CORNER) --out $(TRIMSCAN_OUT)

signoff: cosim venv layout
	export PATH="$(CURDIR)/$(VENV)/bin:$$PATH"; for c in signoff/*.toml; do case $$c in *.limits.toml) ;; *) signoff run $$c || exit 1;; esac; done

# the 30-sample row in CI scatters by about +-25 %; this estimate is the one the budget (2 %) is held to
SIGMA_OUT ?= build/sigma200
sigma200:
	signoff sim signoff/lakra.toml ramp --corner tt --samples 200 -j 3 --out $(SIGMA_OUT)

clean:
	rm -rf build
