# ----------------------------------------------------------------------------
# constraint.sdc  Timing of the routed block
# ----------------------------------------------------------------------------
# The block has no flip-flops, so a virtual clock times its ports.

current_design hazel_ring_block

set period   5.0
set io_share 0.2

create_clock -name virtual_clock -period $period
set_input_delay  [expr {$period * $io_share}] -clock virtual_clock [all_inputs]
set_output_delay [expr {$period * $io_share}] -clock virtual_clock [all_outputs]

# ports driven and loaded as by kit inverters
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [all_inputs]
set_load 0.005 [all_outputs]
