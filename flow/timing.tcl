# ------------------------------------------------------------------------------
# timing.tcl: one-corner timing and power of the routed controller
# ------------------------------------------------------------------------------

set reports $::env(FLOW_REPORTS)
set mode    $::env(FLOW_MODE)
file mkdir $reports

proc to_file {path script} {
    sta::redirect_file_begin $path
    set failed [catch {uplevel 1 $script} message]
    sta::redirect_file_end
    if {$failed} {
        error $message
    }
}

proc write_text {path text} {
    set handle [open $path w]
    puts $handle $text
    close $handle
}

# ------------------------------------------------------------------------------
# Design
# ------------------------------------------------------------------------------

# The kit's Liberty has timing groups on output ports, which OpenSTA ignores
suppress_message STA 1212

foreach library $::env(FLOW_LIBERTY) {
    read_liberty $library
}
read_db $::env(FLOW_ODB)

# The SDC's loads are timed only once the SPEF is read after them, and its port
# budgets need the clock arrivals of the extracted tree, so the SPEF is read on
# both sides of it.
read_spef $::env(FLOW_SPEF)
set ::clock_tree_built 1
source $::env(FLOW_SDC)
read_spef $::env(FLOW_SPEF)

to_file $reports/units.rpt {report_units}

# ------------------------------------------------------------------------------
# Power
# ------------------------------------------------------------------------------

# In lock FB runs at the reference rate, so it is given REF's period here.
# Every input other than the clocks toggles at the stated rate per REF cycle.
if {$mode eq "power"} {
    create_clock -name FB -period [get_property [get_clocks REF] period] [get_ports fb]
    set_propagated_clock [all_clocks]
    set_power_activity -input -activity $::env(FLOW_INPUT_ACTIVITY) -clock [get_clocks REF]
    write_text $reports/activity.rpt "input_activity $::env(FLOW_INPUT_ACTIVITY) per REF cycle"
    to_file $reports/clocks.rpt {report_clock_properties}
    to_file $reports/power.rpt {report_power -digits 6}
    exit
}

# ------------------------------------------------------------------------------
# Slack and constraints
# ------------------------------------------------------------------------------

to_file $reports/setup.rpt      {report_worst_slack -max -digits 4}
to_file $reports/hold.rpt       {report_worst_slack -min -digits 4}
to_file $reports/checks_max.rpt {report_checks -path_delay max -group_path_count 5 -digits 4}
to_file $reports/checks_min.rpt {report_checks -path_delay min -group_path_count 5 -digits 4}

# check_setup prints nothing when every endpoint is constrained, so the report
# is framed to tell that apart from a check that never ran.
to_file $reports/unconstrained.rpt {
    puts "begin check_setup -unconstrained_endpoints"
    check_setup -verbose -unconstrained_endpoints
    puts "end check_setup"
}

# ------------------------------------------------------------------------------
# Derate
# ------------------------------------------------------------------------------

# The worst register-to-register path of each kind is timed with the SDC's
# derate, then again on the same pins with every derate at 1.
set registers [all_registers -clock_pins]
set data_pins [all_registers -data_pins]
set selections {}
foreach {kind delay} {late max early min} {
    set ends [find_timing_paths -path_delay $delay -from $registers -to $data_pins]
    if {[llength $ends] == 0} {
        error "no register-to-register $delay path"
    }
    set worst [lindex [lsort -real -index 0 [lmap end $ends {list [get_property $end slack] $end}]] 0 1]
    set points    [get_property $worst points]
    set selection [list -from [get_property [lindex $points 0] pin] -to [get_property [lindex $points end] pin]]
    foreach point [lrange $points 1 end-1] {
        lappend selection -through [get_property $point pin]
    }
    dict set selections $kind [list $delay $selection]
    to_file $reports/derate_${kind}_on.rpt {
        report_checks -path_delay $delay {*}$selection -format full_clock_expanded -digits 6
    }
}

set_timing_derate -early 1.0
set_timing_derate -late  1.0
dict for {kind entry} $selections {
    lassign $entry delay selection
    to_file $reports/derate_${kind}_off.rpt {
        report_checks -path_delay $delay {*}$selection -format full_clock_expanded -digits 6
    }
}

# ------------------------------------------------------------------------------
# Cell area
# ------------------------------------------------------------------------------

# Fillers, tap cells and end caps are physical only and are left out.
set physical {CORE_SPACER CORE_WELLTAP ENDCAP ENDCAP_PRE ENDCAP_POST ENDCAP_TOPLEFT ENDCAP_TOPRIGHT
              ENDCAP_BOTTOMLEFT ENDCAP_BOTTOMRIGHT}
set block [ord::get_db_block]
set units [[$block getDb] getDbuPerMicron]
set area  0.0
set count 0
foreach instance [$block getInsts] {
    set master [$instance getMaster]
    if {[$master getType] in $physical} continue
    set area [expr {$area + double([$master getWidth]) * [$master getHeight] / ($units * $units)}]
    incr count
}
write_text $reports/area.rpt [format "cells %d\ncell_area_um2 %.4f" $count $area]
