# ------------------------------------------------------------------------------
# pll_ctrl.sdc: timing constraints of the PLL controller (ps, fF)
# ------------------------------------------------------------------------------

current_design pll_ctrl

set ref_period      4000
set fb_period       500
set bus_input_max   1200
set bus_output_max  1200
set core_input_max  1000
set core_output_max 1000
set flag_input_max  800
set flag_input_min  100
set port_min        0
set bus_load        2
set core_load       4
set port_driver     BUFx2_ASAP7_75t_R

set bus_inputs   [get_ports {reg_write reg_addr[*] reg_wdata[*]}]
set bus_outputs  [get_ports {reg_rdata[*]}]
set core_inputs  [get_ports {rst_n}]
set flag_input   [get_ports {phase_flag}]
set core_outputs [get_ports {en_bias en_vco en_pump en_preset sel_lo sel_hi dac_mag[*] dac_neg
                             hold tail_bypass band[*] trim[*] ndiv[*] lock cal_done cal_fail}]

# ------------------------------------------------------------------------------
# Clocks
# ------------------------------------------------------------------------------

create_clock -name REF -period $ref_period [get_ports ref_clk]

# FB is the ring over N. Its fastest is the ring's top at ff (9.6 GHz, band 0
# with VCTRL at the pump's upper rail, model bench) over N = 8, a period of
# 833 ps, so 500 ps leaves a margin above anything the ring can reach.
create_clock -name FB -period $fb_period [get_ports fb]

set_clock_uncertainty -setup 20 [all_clocks]
set_clock_uncertainty -hold  10 [all_clocks]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# ------------------------------------------------------------------------------
# Drive and load
# ------------------------------------------------------------------------------

set_driving_cell -lib_cell $port_driver -pin Y [all_inputs]
set_load $bus_load  $bus_outputs
set_load $core_load $core_outputs

# ------------------------------------------------------------------------------
# Port delays on REF
# ------------------------------------------------------------------------------

# The budgets count from the mean REF arrival at the registers once the tree is
# built, and from the ideal edge before it.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival REF]

set_input_delay  {*}$outside -max $bus_input_max   $bus_inputs
set_input_delay  {*}$outside -min $port_min        $bus_inputs
set_output_delay {*}$outside -max $bus_output_max  $bus_outputs
set_output_delay {*}$outside -min $port_min        $bus_outputs

set_input_delay  {*}$outside -max $core_input_max  $core_inputs
set_input_delay  {*}$outside -min $port_min        $core_inputs
set_output_delay {*}$outside -max $core_output_max $core_outputs
set_output_delay {*}$outside -min $port_min        $core_outputs

# The flag sampler clocks on REF or FB delayed by 100 to 500 ps over corners,
# plus its own clock to output and the wire. A change after an FB edge far from
# REF is asynchronous and is taken by the two-stage synchroniser.
set_input_delay  {*}$outside -max $flag_input_max  $flag_input
set_input_delay  {*}$outside -min $flag_input_min  $flag_input

# ------------------------------------------------------------------------------
# Crossings
# ------------------------------------------------------------------------------

# The Gray count is the only path from FB to REF. It is bounded to one FB period
# instead of cut, so that the first REF stage never sees two of its bits move
# at once. Hold is not checked across the asynchronous boundary.
set_max_delay $fb_period -ignore_clock_latency -from [get_clocks FB] -to [get_clocks REF]
set_false_path -hold -from [get_clocks FB] -to [get_clocks REF]

# rst_n reaches the FB domain only at the asynchronous resets of its own
# two-stage synchroniser, and FB has no phase relation to REF.
set_false_path -from [get_ports rst_n] -to [get_clocks FB]

# ------------------------------------------------------------------------------
# On-chip variation
# ------------------------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late  1.05
