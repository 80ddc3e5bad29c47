#-------------------------------------------------------------------------------
# sumloc_ctrl.sdc   constraints of the control logic
#-------------------------------------------------------------------------------

#---- clocks -------------------------------------------------------------------
# clk_ctrl is f_ref/4 at the highest reference (253 MHz). d64 is taken at the
# /64 of a 9 GHz oscillator, above the highest band at the fast corner.
create_clock -name clk_ctrl -period 15.81 [get_ports clk_ctrl]
create_clock -name d64      -period 7.11  [get_ports d64]

set_clock_uncertainty -setup 0.20 [all_clocks]
set_clock_uncertainty -hold  0.05 [all_clocks]

#---- derates ------------------------------------------------------------------
set_timing_derate -late  1.05
set_timing_derate -early 0.95

#---- port electrical ----------------------------------------------------------
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.020 [all_outputs]

#---- register port ------------------------------------------------------------
set port_budget [expr {0.25 * 15.81}]
set register_inputs [get_ports {we addr[*] wdata[*]}]

set_input_delay  -clock clk_ctrl -max $port_budget $register_inputs
set_input_delay  -clock clk_ctrl -min 0.0          $register_inputs

#---- outputs ------------------------------------------------------------------
set_output_delay -clock clk_ctrl -max $port_budget [all_outputs]
set_output_delay -clock clk_ctrl -min 0.0          [all_outputs]

#---- asynchronous inputs ------------------------------------------------------
# win_lo, win_hi and standby change at any time and enter two-flop
# synchronisers, and rst_n reaches only the reset synchronisers. Each gets a
# 2 ns bound to its first flop in place of a setup check, and no hold check.
set async_inputs [get_ports {rst_n win_lo win_hi standby}]

set_input_delay -clock clk_ctrl 0.0 $async_inputs
set_max_delay   2.0 -ignore_clock_latency -from $async_inputs
set_false_path  -hold -from $async_inputs

#---- clock-domain crossings ---------------------------------------------------
# Every path between the two clocks enters a two-flop synchroniser, or gates
# en_pump, en_fll and lock from ref_lost. One d64 period bounds each, which
# keeps the Gray count's bits within one count of each other at the sampling
# flops. The crossings have no hold check.
set_max_delay  7.11 -ignore_clock_latency -from [get_clocks d64]      -to [get_clocks clk_ctrl]
set_max_delay  7.11 -ignore_clock_latency -from [get_clocks clk_ctrl] -to [get_clocks d64]
set_false_path -hold -from [get_clocks d64]      -to [get_clocks clk_ctrl]
set_false_path -hold -from [get_clocks clk_ctrl] -to [get_clocks d64]
