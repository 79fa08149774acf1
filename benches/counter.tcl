#!/usr/bin/env tclsh
# ------------------------------------------------------------------
# counter.tcl   count errors and states of the counter bench
# ------------------------------------------------------------------

# The code is read once after the fall of START and once after every
# falling CK edge that follows it, at the sample nearest to the middle
# of the interval up to the next falling edge, or up to the end of the
# trace after the last edge. The read after START must be the preset of
# 127, and each later read one less, with 0 followed by 127 again.

source [file join [file dirname [file normalize [info script]]] .. sizing spice.tcl]

namespace eval counter {
    variable columns {time v(ck) v(start) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(vdd)}
    variable bits 7
    variable reads 129

    # A bit is read as zero below this fraction of the supply and as one
    # above its complement. Anything between is an error and never
    # rounded to either value.
    variable margin 0.2
}

# ------------------------------ input -----------------------------

# Rows of {time ck start d0 .. d6 vdd} of the wrdata file
proc counter::read_trace {path} {
    variable columns
    set rows [spice::read_wrdata $path counter $columns]
    foreach row $rows {
        if {[lindex $row end] <= 0.0} {
            error "counter: $path: supply at or below zero at [lindex $row 0] s"
        }
    }
    return $rows
}

# ------------------------------ edges -----------------------------

# Times at which the signal in 'column' falls through half the supply
proc counter::falls {rows column} {
    set times {}
    set previous ""
    foreach row $rows {
        set time [lindex $row 0]
        set level [expr {[lindex $row $column] - [lindex $row end] / 2.0}]
        if {$previous ne ""} {
            lassign $previous time_before level_before
            if {$level_before >= 0.0 && $level < 0.0} {
                lappend times [expr {$time_before + ($time - $time_before) * $level_before / ($level_before - $level)}]
            }
        }
        set previous [list $time $level]
    }
    return $times
}

# Index of the row whose time is nearest to 'time'
proc counter::nearest {rows time} {
    set low 0
    set high [expr {[llength $rows] - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $rows $middle 0] <= $time} {
            set low $middle
        } else {
            set high $middle
        }
    }
    if {$time - [lindex $rows $low 0] <= [lindex $rows $high 0] - $time} {
        return $low
    }
    return $high
}

# ------------------------------ codes -----------------------------

# Code held by one row, or "" when a bit sits between the levels
proc counter::code {row} {
    variable bits
    variable margin
    set supply [lindex $row end]
    set code 0
    for {set bit 0} {$bit < $bits} {incr bit} {
        set level [expr {[lindex $row [expr {3 + $bit}]] / $supply}]
        if {$level > 1.0 - $margin} {
            incr code [expr {1 << $bit}]
        } elseif {$level >= $margin} {
            return ""
        }
    }
    return $code
}

# ---------------------------- figures -----------------------------

proc counter::measure {path} {
    variable bits
    variable reads
    set rows [read_trace $path]

    set starts [falls $rows 2]
    if {![llength $starts]} {
        error "counter: $path: START never falls through half the supply"
    }
    set start [lindex $starts 0]
    set edges [lmap time [falls $rows 1] {
        if {$time <= $start} continue
        set time
    }]

    set bounds [list $start {*}$edges [lindex $rows end 0]]
    if {[llength $bounds] - 1 < $reads} {
        error "counter: $path: [llength $edges] falling CK edges after START give [expr {[llength $bounds] - 1}] reads, fewer than $reads"
    }

    set size [expr {1 << $bits}]
    set errors 0
    set states {}
    set expected [expr {$size - 1}]
    foreach from [lrange $bounds 0 end-1] to [lrange $bounds 1 end] {
        set code [code [lindex $rows [nearest $rows [expr {($from + $to) / 2.0}]]]]
        if {$code ne ""} {
            dict set states $code 1
        }
        if {$code ne $expected} {
            incr errors
        }
        set expected [expr {($expected - 1) % $size}]
    }

    return [dict create \
        counter_errors $errors \
        counter_states [dict size $states] \
        counter_reads [expr {[llength $bounds] - 1}]]
}

# ------------------------------ main ------------------------------

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    spice::post counter counter::measure counter.txt $argv
}
