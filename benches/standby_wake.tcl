#!/usr/bin/env tclsh
# ------------------------------------------------------------------
# standby_wake.tcl   first read of cim_array after wake
# ------------------------------------------------------------------

# The unit is taken from the read before standby, so a drop lost or
# gained across standby shows as counts of that same column.

source [file join [file dirname [file normalize [info script]]] pattern.tcl]

namespace eval standby_wake {
    variable reads   {before_idle before_set after_set}
    variable counted {before_set after_set}
}

# ---------------------------- figures -----------------------------

proc standby_wake::measure {path} {
    variable reads
    variable counted
    set input [pattern::read $path standby_wake $reads $counted]
    set drops [dict get $input drops]
    set lines [dict get $input lines]

    set before [dict get $input masks before_set]
    set after [dict get $input masks after_set]
    if {$before != $after} {
        error "standby_wake: $path line [dict get $lines mask_after_set]: mask_after_set $after differs from mask_before_set $before on line [dict get $lines mask_before_set]"
    }

    set expected [dict get $input expects before_set]
    if {$expected == 0} {
        error "standby_wake: $path line [dict get $lines expect_before_set]: expect_before_set is 0, so the read gives no unit"
    }
    set unit [expr {([dict get $drops before_set] - [dict get $drops before_idle]) / $expected}]
    if {$unit <= 0} {
        error "standby_wake: $path: wake unit of [format %.4f [expr {$unit * 1e3}]] mV is not above zero"
    }
    set moved [expr {([dict get $drops after_set] - [dict get $drops before_set]) / $unit}]

    return [dict create \
        wake_unit_mv           [format %.4f [expr {$unit * 1e3}]] \
        wake_read_error_counts [format %.4f $moved]]
}

# ------------------------------ main ------------------------------

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    spice::post standby_wake standby_wake::measure standby_wake.txt $argv
}
