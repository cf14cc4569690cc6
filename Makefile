# ----------------------------------------------------------------------------
# Makefile  build, tests and sign-off of riccap
# ----------------------------------------------------------------------------

SHELL   := /bin/bash
PYTHON  ?= build/venv/bin/python
CONFIG  := signoff/riccap.toml
RTL     := build/rtl
CELLS   := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
GATES   := -DFUNCTIONAL -DUNIT_DELAY=\#1 $(CELLS)/primitives.v $(CELLS)/sky130_fd_sc_hd.v
export TMPDIR := /tmp

.PHONY: all build layout layout-plot unit rtl-tests logic-reset signoff test crossings clean

# ---------------------------------------------------------------- one conversion
all: build
	signoff sim $(CONFIG) conversion --corner tt --samples 0 --at csense=4p --at test_mode=0 --at shorted=0

# ---------------------------------------------------------------- logic
build: $(RTL)/riccap_ctrl.v $(RTL)/riccap_cosim.vvp

$(RTL)/riccap_ctrl.v: rtl/riccap_ctrl.sv tools/synth.tcl
	mkdir -p $(RTL)
	NETLIST=$@ yosys -q -c tools/synth.tcl

# The co-simulation runs the gate netlist, so that its dump gives the power.
# The kit's cell models are compiled at the wrapper's 100 ns tick, from a
# temporary copy, since a 1 ps precision anywhere sets the shim's tick.
$(RTL)/riccap_cosim.vvp: rtl/riccap_cosim.sv $(RTL)/riccap_ctrl.v
	models=$$(mktemp -d) && \
	for file in primitives.v sky130_fd_sc_hd.v; do \
	  sed 's|^`timescale.*|`timescale 100ns / 100ns|' $(CELLS)/$$file > $$models/$$file; \
	done && \
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=\#1 -s riccap_cosim -o $@ \
	  rtl/riccap_cosim.sv $(RTL)/riccap_ctrl.v $$models/primitives.v $$models/sky130_fd_sc_hd.v; \
	status=$$?; rm -rf $$models; exit $$status

# ---------------------------------------------------------------- layout
# Magic reads stdin once the script stops, so an error must not leave it
# waiting at its prompt.
layout:
	rm -f build/layout/ring_pair.gds
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/ring_pair.tcl < /dev/null
	test -s build/layout/ring_pair.gds

# Plot for the documents, with the Python that has the klayout module
layout-plot: layout
	$(PYTHON_EXE) tools/layout_plot.py

# ---------------------------------------------------------------- tests
unit:
	$(PYTHON) -m pytest -q tests

# The stand-in testbench checks the control logic around a behavioural core.
rtl-tests: $(RTL)/riccap_ctrl.v
	iverilog -g2012 -o $(RTL)/ctrl_tb.vvp rtl/riccap_ctrl.sv tests/rtl/riccap_core_bhv.sv tests/rtl/riccap_ctrl_tb.sv
	vvp -n $(RTL)/ctrl_tb.vvp | tee $(RTL)/ctrl_tb.log
	grep -qx "failures = 0" $(RTL)/ctrl_tb.log
	iverilog -g2012 $(GATES) -o $(RTL)/ctrl_gl.vvp $(RTL)/riccap_ctrl.v tests/rtl/riccap_core_bhv.sv tests/rtl/riccap_ctrl_tb.sv
	vvp -n $(RTL)/ctrl_gl.vvp | tee $(RTL)/ctrl_gl.log
	grep -qx "failures = 0" $(RTL)/ctrl_gl.log

# Reset test on the RTL and on the gate netlist, as one figure for sign-off
logic-reset: $(RTL)/riccap_ctrl.v
	iverilog -g2012 -o $(RTL)/reset_tb.vvp rtl/riccap_ctrl.sv tests/rtl/riccap_reset_tb.sv
	iverilog -g2012 $(GATES) -o $(RTL)/reset_gl.vvp $(RTL)/riccap_ctrl.v tests/rtl/riccap_reset_tb.sv
	vvp -n $(RTL)/reset_tb.vvp > $(RTL)/reset_tb.log
	vvp -n $(RTL)/reset_gl.vvp > $(RTL)/reset_gl.log
	cat $(RTL)/reset_tb.log $(RTL)/reset_gl.log | awk '/^reset_unknowns = / { sum += $$3; runs++ } \
	  END { if (runs != 2) exit 1; print "reset_unknowns = " sum }'

# ---------------------------------------------------------------- sign-off
signoff: build
	signoff run $(CONFIG)

test: build unit rtl-tests signoff

# Block benches at the corner crossings, outside CI; writes doc/crossings.md
crossings:
	bash tools/crossings.sh

clean:
	rm -rf build
