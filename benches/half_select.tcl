#!/usr/bin/env tclsh
# ------------------------------------------------------------------
# half_select.tcl   write errors, flips and disturb of half_select
# ------------------------------------------------------------------

# flips counts the non-target cells that ever leave their initial state
# plus write_errors, so that a run whose writes fail can never pass.
# A cycle runs from one rising clock edge to the next, its data is the
# data at the last sample with the clock high, and the target is judged
# at the last sample before the next rising edge.

source [file join [file dirname [file normalize [info script]]] .. sizing spice.tcl]

namespace eval half_select {
    # A cell holds the state s (+1 for Q high, -1 for Q low) at a sample
    # where (Q - QB) * s is above this many volts, and differs from it
    # elsewhere. It is the sign of Q - QB, the trip of a balanced cell.
    variable threshold 0.0

    # time, clock, data, WWL, target Q and QB
    variable fixed 6
}

# ------------------------------ input -----------------------------

# Rows of numbers, every row as wide as the first
proc half_select::read_traces {path} {
    variable fixed
    set text [spice::read_text $path half_select]

    set lines [split [string trimright $text] \n]
    set width [llength [regexp -all -inline {\S+} [lindex $lines 0]]]
    if {$width < $fixed + 2 || ($width - $fixed) % 2} {
        error "half_select: $path line 1: expected $fixed columns and pairs of Q and QB, found $width"
    }
    return [spice::rising_rows $lines 1 $width $path half_select]
}

# ----------------------------- cycles -----------------------------

# Pairs of row indices: the last sample of each write window, and the
# last sample of its cycle
proc half_select::cycles {rows path} {
    set clocks [lmap row $rows {lindex $row 1}]
    set low [tcl::mathfunc::min {*}$clocks]
    set high [tcl::mathfunc::max {*}$clocks]
    set middle [expr {($low + $high) / 2.0}]

    set rises {}
    set falls {}
    set last [expr {[llength $clocks] - 1}]
    for {set i 1} {$i <= $last} {incr i} {
        set before [expr {[lindex $clocks [expr {$i - 1}]] > $middle}]
        set now [expr {[lindex $clocks $i] > $middle}]
        if {!$before && $now} {
            lappend rises $i
        } elseif {$before && !$now} {
            lappend falls [expr {$i - 1}]
        }
    }
    if {[lindex $clocks 0] > $middle} {
        error "half_select: $path starts inside a write window"
    }
    if {![llength $rises]} {
        error "half_select: $path holds no write window"
    }
    if {[llength $falls] != [llength $rises]} {
        error "half_select: $path ends inside a write window"
    }

    set result {}
    foreach rise $rises fall $falls next [lrange $rises 1 end] {
        set end [expr {$next eq "" ? $last : $next - 1}]
        lappend result [list $fall $end]
    }
    return [list $middle $result]
}

# ---------------------------- figures -----------------------------

proc half_select::measure {path} {
    variable threshold
    variable fixed
    set rows [read_traces $path]
    lassign [cycles $rows $path] middle cycles

    # target: the weight of each window against the state at its end
    set write_errors 0
    set wwl_least ""
    foreach cycle $cycles {
        lassign $cycle window end
        set weight [expr {[lindex $rows $window 2] > $middle}]
        set state [expr {$weight ? -1 : 1}]
        set row [lindex $rows $end]
        if {([lindex $row 4] - [lindex $row 5]) * $state <= $threshold} {
            incr write_errors
        }
        set wwl [lindex $rows $window 3]
        if {$wwl_least eq "" || $wwl < $wwl_least} {
            set wwl_least $wwl
        }
    }

    # the other cells: their state at the first sample, held throughout
    set width [llength [lindex $rows 0]]
    set flipped 0
    set least ""
    set states {}
    for {set column $fixed} {$column < $width} {incr column 2} {
        set cell [expr {($column - $fixed) / 2 + 1}]
        set first [lindex $rows 0]
        set difference [expr {[lindex $first $column] - [lindex $first $column+1]}]
        if {$difference > $threshold} {
            set state 1
        } elseif {-$difference > $threshold} {
            set state -1
        } else {
            error "half_select: $path: cell $cell (columns [expr {$column + 1}] and [expr {$column + 2}]) starts in no state"
        }
        lappend states $state
        set differs 0
        foreach row $rows {
            set held [expr {([lindex $row $column] - [lindex $row $column+1]) * $state}]
            if {$held <= $threshold} {
                set differs 1
            }
            if {$least eq "" || $held < $least} {
                set least $held
            }
        }
        incr flipped $differs
    }
    if {1 ni $states || -1 ni $states} {
        error "half_select: $path: the cells other than the target start in one state only"
    }

    return [dict create \
        cycles [llength $cycles] \
        write_errors $write_errors \
        flips [expr {$flipped + $write_errors}] \
        disturb_mv [format %.3f [expr {$least * 1000}]] \
        wwl_mv [format %.3f [expr {$wwl_least * 1000}]]]
}

# ------------------------------ main ------------------------------

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    spice::post half_select half_select::measure half_select.txt $argv
}
