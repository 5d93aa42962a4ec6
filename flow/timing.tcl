# one corner loaded at a time, as sign-off times a block
proc required {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "timing: $name is not set"
    }
    return $::env($name)
}

set check [required TIMING_CHECK]
if {$check ni {setup hold}} {
    error "timing: TIMING_CHECK is $check, not setup or hold"
}
set delay [expr {$check eq "setup" ? "max" : "min"}]

# libraries
foreach liberty [required TIMING_LIBERTY] {
    if {![file readable $liberty]} {
        error "timing: cannot read $liberty"
    }
    read_liberty $liberty
}

# design: the routed database with its extracted parasitics, or a plain netlist
if {[info exists ::env(TIMING_ODB)]} {
    read_db [required TIMING_ODB]
    read_spef [required TIMING_SPEF]
} else {
    foreach lef [required TIMING_LEF] {
        read_lef $lef
    }
    read_verilog [required TIMING_NETLIST]
    link_design [required TIMING_TOP]
}
read_sdc [required TIMING_SDC]
set_propagated_clock [all_clocks]

# worst slack of the check, in ns
set paths [find_timing_paths -path_delay $delay -group_path_count 1 -sort_by_slack]
if {[llength $paths] == 0} {
    error "timing: no constrained $check path"
}
set slack [expr {[get_property [lindex $paths 0] slack] / 1e3}]

# Derate, measured as the stretch of the worst register-to-register arrival with the derate cleared. That
# path starts on a clock edge at time zero, so its arrival holds no undelayed input or output budget.
proc worst_arrival {delay args} {
    set paths [find_timing_paths -from [all_registers -clock_pins] -path_delay $delay -group_path_count 1 \
        -sort_by_slack {*}$args]
    if {[llength $paths] == 0} {
        error "timing: no register-to-register path"
    }
    set path [lindex $paths 0]
    return [list [get_property $path endpoint] [get_property [lindex [get_property $path points] end] arrival]]
}

lassign [worst_arrival $delay -to [all_registers -data_pins]] endpoint derated
unset_timing_derate
lassign [worst_arrival $delay -to $endpoint] endpoint plain
if {$plain <= 0} {
    error "timing: arrival of [get_full_name $endpoint] is $plain"
}
set stretch [expr {100.0 * ($derated / $plain - 1.0)}]
set derate [expr {$check eq "setup" ? $stretch : -$stretch}]

puts [format "%s_slack_ns = %.4f" $check $slack]
puts [format "%s_derate_pct = %.3f" $check $derate]
