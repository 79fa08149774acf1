#!/usr/bin/env tclsh
# ------------------------------------------------------------------
# write_trip.tcl   static write trip of a bitcell9t netlist
# ------------------------------------------------------------------

namespace eval write_trip {
    variable here [file dirname [file normalize [info script]]]
    variable deck [file join $here write_trip.sp]
    variable figures {write_margin_mv write_margin_w1_mv write_margin_w0_mv write_flipped trip_w1_mv trip_w0_mv}
}
source [file join $write_trip::here .. sizing kit.tcl]
source [file join $write_trip::here .. sizing spice.tcl]

# The trip is a typical figure, so the corner is fixed at tt
proc write_trip::prepare {folder cell args} {
    variable deck
    if {![file readable $cell]} {
        error "write_trip: cannot read $cell"
    }
    return [spice::prepare $folder [spice::body $deck] tt includes [list $cell] {*}$args]
}

# Figures of a finished run, every one of them required
proc write_trip::result {folder} {
    variable figures
    return [spice::expect $folder $figures]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] > 2} {
        puts stderr "usage: write_trip.tcl ?CELL? ?FOLDER?"
        exit 2
    }
    set cell [lindex [concat $argv [list [file join $write_trip::here .. cells bitcell9t.spice]]] 0]
    set folder [expr {[llength $argv] > 1 ? [lindex $argv 1] : [file join $write_trip::here .. build write_trip]}]
    if {[catch {
        write_trip::prepare $folder [file normalize $cell]
        spice::run_all [list $folder]
        set result [write_trip::result $folder]
    } message]} {
        puts stderr $message
        exit 1
    }
    dict for {name value} $result {
        puts [format "%-20s = %s" $name $value]
    }
}
