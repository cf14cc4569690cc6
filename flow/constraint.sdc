# ----------------------------------------------------------------------------
# constraint.sdc  riccap_ctrl clocks, ports and derates
# ----------------------------------------------------------------------------

current_design riccap_ctrl

# ---------------------------------------------------------------- clocks
set clk_period  [expr {1.0e9 / 32768.0}]
set ring_period 1000.0

create_clock -name clk -period $clk_period [get_ports clk]

# The shortest ring period is about 5 us (1.5 pF at the fast corner). Both
# ring clocks are constrained at 1 us, so that a short valley pulse and the
# half-period paths of the falling-edge flop still have a wide margin.
create_clock -name ring_clk   -period $ring_period [get_ports ring_clk]
create_clock -name ring_clk_r -period $ring_period [get_ports ring_clk_r]

# The three domains meet only through the synchronizers and the ring reset
set_clock_groups -asynchronous \
    -group [get_clocks clk] -group [get_clocks ring_clk] -group [get_clocks ring_clk_r]

# ---------------------------------------------------------------- ports
set soc_inputs   [get_ports {rst_n start test}]
set ring_inputs  [get_ports {pd_q slip_r slip_s}]
set soc_outputs  [get_ports {busy ready code[*] count[*] range fault}]
set core_outputs [get_ports {en sar dsm dac_code[*] test_sel}]
set ring_outputs [get_ports {bitstream}]

# bit_clk is ring_clk gated by the counting window and clocks the SoC's bit
# counter. It has no budget of its own, and bitstream is budgeted against
# ring_clk.

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Budgets, a fifth of the period outside the block
set clk_outside  [expr {0.2 * $clk_period}]
set ring_outside [expr {0.2 * $ring_period}]

set_input_delay  -clock clk      -max $clk_outside  $soc_inputs
set_input_delay  -clock clk      -min 0.0           $soc_inputs
set_input_delay  -clock ring_clk -max $ring_outside $ring_inputs
set_input_delay  -clock ring_clk -min 0.0           $ring_inputs

set_output_delay -clock clk      -max $clk_outside  $soc_outputs
set_output_delay -clock clk      -min 0.0           $soc_outputs
set_output_delay -clock clk      -max $clk_outside  $core_outputs
set_output_delay -clock clk      -min 0.0           $core_outputs
set_output_delay -clock ring_clk -max $ring_outside $ring_outputs
set_output_delay -clock ring_clk -min 0.0           $ring_outputs

# ---------------------------------------------------------------- derates
set_timing_derate -early 0.95
set_timing_derate -late  1.05
