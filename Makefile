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

.PHONY: all build layout layout-plot datasheet-plots transfer-curve transfer-curve-run unit logic flow signoff test crossings clean

# ---------------------------------------------------------------- one conversion
# signoff sim exits non-zero here because test_reading, a row of the same
# bench, needs TEST mode and is not measured by this run, so the target
# ends on function_typical's own line.
all: build
	signoff sim $(CONFIG) conversion --corner tt --samples 0 --at csense=4p --at test_mode=0 --at shorted=0 \
	  --out build/conversion > build/conversion.log 2>&1 || true
	cat build/conversion.log
	grep -q '^row function_typical, met' build/conversion.log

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

# Datasheet plots from the run tables in doc/data
datasheet-plots:
	$(PYTHON_EXE) tools/datasheet_plots.py

# ---------------------------------------------------------------- transfer curve
# The model at every corner and the transistor points that have finished
transfer-curve:
	python3 tools/transfer_curve.py

# Starts the missing transistor points, four at a time, then writes the tables.
# This takes many CPU hours and runs outside CI.
transfer-curve-run: build
	python3 tools/transfer_curve.py --run -j 4

# ---------------------------------------------------------------- tests
unit:
	$(PYTHON) -m pytest -q tests

# The self-checking testbench around the model and the reset test, each on
# the RTL and on the gate netlist, as the two figures of sign-off's logic bench
logic: $(RTL)/riccap_ctrl.v
	iverilog -g2012 -o $(RTL)/ctrl_tb.vvp rtl/riccap_ctrl.sv model/riccap_model.sv tests/rtl/riccap_ctrl_tb.sv
	iverilog -g2012 $(GATES) -o $(RTL)/ctrl_gl.vvp $(RTL)/riccap_ctrl.v model/riccap_model.sv tests/rtl/riccap_ctrl_tb.sv
	iverilog -g2012 -o $(RTL)/reset_tb.vvp rtl/riccap_ctrl.sv tests/rtl/riccap_reset_tb.sv
	iverilog -g2012 $(GATES) -o $(RTL)/reset_gl.vvp $(RTL)/riccap_ctrl.v tests/rtl/riccap_reset_tb.sv
	vvp -n $(RTL)/ctrl_tb.vvp > $(RTL)/ctrl_tb.log
	vvp -n $(RTL)/ctrl_gl.vvp > $(RTL)/ctrl_gl.log
	vvp -n $(RTL)/reset_tb.vvp > $(RTL)/reset_tb.log
	vvp -n $(RTL)/reset_gl.vvp > $(RTL)/reset_gl.log
	awk '/^failures = [0-9]+$$/ && FILENAME ~ /ctrl_/ { failures += $$3; found[FILENAME]++ } \
	  /^reset_unknowns = [0-9]+$$/ && FILENAME ~ /reset_/ { unknowns += $$3; found[FILENAME]++ } \
	  END { for (i = 1; i < ARGC; i++) if (found[ARGV[i]] != 1) { \
	          print "logic: " ARGV[i] " lacks its final figure" > "/dev/stderr"; exit 1 } \
	        print "failures = " failures; print "reset_unknowns = " unknowns }' \
	  $(RTL)/ctrl_tb.log $(RTL)/ctrl_gl.log $(RTL)/reset_tb.log $(RTL)/reset_gl.log

# ---------------------------------------------------------------- flow
# riccap_ctrl through the stock OpenROAD flow, slack and violations
flow:
	bash flow/run.sh

# ---------------------------------------------------------------- sign-off
signoff: build
	signoff run $(CONFIG)

test: build unit logic signoff

# Block benches at the corner crossings, outside CI; writes doc/crossings.md
crossings:
	bash tools/crossings.sh

clean:
	rm -rf build
