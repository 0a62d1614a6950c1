# ==============================================================================
# lna_seq.sdc   Constraints of the test-mode sequencer
# ==============================================================================

current_design lna_seq

# ---- Clock --------------------------------------------------------------------
set period   20.0
set io_share 0.2

create_clock -name clk -period $period [get_ports CLK]
set_clock_uncertainty 0.2 [get_clocks clk]
set_clock_transition  0.15 [get_clocks clk]

# ---- Derate -------------------------------------------------------------------
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ---- Ports --------------------------------------------------------------------
set inputs  [all_inputs -no_clocks]
set outputs [all_outputs]

set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [all_inputs]
# SEL_IN and SEL_OUT each drive two 16 um tap switches in lna_det, about 70 fF
set_load 0.07 $outputs

# Inputs are asynchronous and synchronised inside, so their delay is a wiring budget
set_input_delay  [expr {$period * $io_share}] -clock clk $inputs
set_output_delay [expr {$period * $io_share}] -clock clk $outputs
