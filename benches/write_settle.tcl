#!/usr/bin/env tclsh
# ------------------------------------------------------------------
# write_settle.tcl   write settling time of cell_static
# ------------------------------------------------------------------

# A write has settled at the last crossing of its rising node into the
# band below the supply, so a node that dips out of the band again
# counts from its return. A node still outside the band at the last
# sample reads the span of the trace after the rise of WWL.

source [file join [file dirname [file normalize [info script]]] .. sizing spice.tcl]

namespace eval write_settle {
    variable columns {time v(wwl_ws) v(qws1) v(qbws1) v(qws0) v(qbws0) v(vdd_ws)}
    variable band 0.01

    # rising node of each write: QB of writing one, Q of writing zero
    variable rising {w1 3 w0 4}
}

# ------------------------------ input -----------------------------

# Rows of {time wwl q1 qb1 q0 qb0 vdd} of the wrdata file
proc write_settle::read_trace {path} {
    variable columns
    return [spice::read_wrdata $path write_settle $columns]
}

# ------------------------------ timing ----------------------------

# Time at which WWL first crosses half the supply
proc write_settle::rise {rows path} {
    set previous ""
    foreach row $rows {
        lassign $row time wwl
        set level [expr {$wwl - [lindex $row end] / 2.0}]
        if {$previous eq ""} {
            if {$level >= 0.0} {
                error "write_settle: $path starts with WWL already high"
            }
        } elseif {$level >= 0.0} {
            lassign $previous time_before level_before
            return [expr {$time_before + ($time - $time_before) * $level_before / ($level_before - $level)}]
        }
        set previous [list $time $level]
    }
    error "write_settle: $path: WWL never rises to half the supply"
}

# Settling time of the node in 'column' after 'start', and whether it
# settled inside the trace
proc write_settle::settle {rows column start path name} {
    variable band
    set last ""
    set index 0
    foreach row $rows {
        if {[lindex $row $column] < [lindex $row end] - $band} {
            set last $index
        }
        incr index
    }
    if {$last eq ""} {
        error "write_settle: $path: the rising node of $name never sits below the supply less $band V"
    }

    if {$last == [llength $rows] - 1} {
        return [list [expr {[lindex $rows end 0] - $start}] 0]
    }
    set below [lindex $rows $last]
    set above [lindex $rows $last+1]
    set before [expr {[lindex $below $column] - [lindex $below end] + $band}]
    set after [expr {[lindex $above $column] - [lindex $above end] + $band}]
    set time [expr {[lindex $below 0] + ([lindex $above 0] - [lindex $below 0]) * $before / ($before - $after)}]
    if {$time <= $start} {
        error "write_settle: $path: the rising node of $name is within $band V of the supply before WWL rises"
    }
    return [list [expr {$time - $start}] 1]
}

# ---------------------------- figures -----------------------------

proc write_settle::measure {path} {
    variable rising
    set rows [read_trace $path]
    set start [rise $rows $path]

    set settled 1
    set times {}
    dict for {name column} $rising {
        lassign [settle $rows $column $start $path $name] time inside
        dict set times $name [expr {$time * 1e6}]
        set settled [expr {$settled && $inside}]
    }

    set worst [tcl::mathfunc::max {*}[dict values $times]]
    return [dict create \
        write_settle_us [format %.3f $worst] \
        write_settle_w1_us [format %.3f [dict get $times w1]] \
        write_settle_w0_us [format %.3f [dict get $times w0]] \
        write_settled $settled]
}

# ------------------------------ main ------------------------------

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    spice::post write_settle write_settle::measure write_settle.txt $argv
}
