# Lakra: build, tests and the main job.
#   make cosim     the controller as a d_cosim library (Verilator through ngspice's vlnggen)
#   make test      pytest of the measurement code
#   make conv-tt   the main job: a whole-channel conversion at typical (signoff sim)
#   make signoff   every configuration in signoff/, whole
SHELL := /bin/bash
PYTHON ?= python3
COSIM := build/cosim/lakra_cosim.so
RTL := rtl/lakra_cosim.sv rtl/lakra_ctrl.sv

.PHONY: all cosim test conv-tt signoff clean
all: cosim

cosim: $(COSIM)

# vlnggen names its output after the first .v file and wants .v names; the sources are copied.
$(COSIM): $(RTL)
	rm -rf build/cosim && mkdir -p build/cosim
	cp rtl/lakra_cosim.sv build/cosim/lakra_cosim.v
	cp rtl/lakra_ctrl.sv build/cosim/lakra_ctrl.v
	cd build/cosim && ngspice vlnggen lakra_cosim.v lakra_ctrl.v > vlnggen.log 2>&1 || { cat vlnggen.log; exit 1; }
	test -f $(COSIM) || { cat build/cosim/vlnggen.log; echo "vlnggen made no library"; exit 1; }

test: cosim
	$(PYTHON) -m pytest -q tests

conv-tt: cosim
	signoff sim signoff/lakra.toml conv --corner tt

signoff: cosim
	for c in signoff/*.toml; do case $$c in *.limits.toml) ;; *) signoff run $$c || exit 1;; esac; done

clean:
	rm -rf build
