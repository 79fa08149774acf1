#!/usr/bin/env tclsh
# ------------------------------------------------------------------
# wiring_bounds.tcl   cell_static with the extracted wiring scaled
# ------------------------------------------------------------------

# signoff's res and cap settings leave the extracted wiring at its
# nominal value, so the R and C crossings are bounded here instead: no
# wiring at ss and twice the wiring at ff.

set here [file dirname [file normalize [info script]]]
source [file join $here .. sizing kit.tcl]
source [file join $here .. sizing spice.tcl]

namespace eval wiring {
    variable root [file normalize [file join $::here ..]]
    variable figures {hsnm_mv write_margin_mv leakage_na drv_mv read_current_na rbl_share_counts rbl_edge_counts}
    variable cases {ss_no_wiring ss 0 ff_double_wiring ff 2}
}

# ---------------------------- netlist -----------------------------

# Every wiring capacitor of the extracted cell is a line 'Cname a b value'
proc wiring::scaled {source factor} {
    if {![file readable $source]} {
        error "wiring: cannot read $source"
    }
    set channel [open $source r]
    set lines [split [read $channel] \n]
    close $channel

    set out {}
    set count 0
    foreach line $lines {
        if {[regexp -nocase {^c\S*\s} $line]} {
            set fields [regexp -all -inline {\S+} $line]
            if {[llength $fields] != 4 || ![regexp $spice::number [lindex $fields 3]]} {
                error "wiring: unparsed capacitor line: $line"
            }
            lset fields 3 [expr {[lindex $fields 3] * $factor}]
            set line [join $fields]
            incr count
        }
        lappend out $line
    }
    if {$count == 0} {
        error "wiring: no capacitor in $source"
    }
    return [list [join $out \n] $count]
}

# ------------------------------ main ------------------------------

proc wiring::main {arguments} {
    variable root
    variable figures
    variable cases
    set options [dict merge [list -jobs 2 -folder [file join $root build wiring] \
        -cell [file join $root build extracted bitcell9t.spice]] $arguments]
    set folder [dict get $options -folder]
    file delete -force $folder
    file mkdir $folder

    set body [spice::body [file join $root benches cell_static.sp]]
    set runs {}
    foreach {name corner factor} $cases {
        lassign [scaled [dict get $options -cell] $factor] text count
        set cell [file join $folder $name.spice]
        set channel [open $cell w]
        puts $channel $text
        close $channel
        dict set runs $name [spice::prepare [file join $folder $name] $body $corner includes [list $cell]]
    }
    spice::run_all [dict values $runs] [dict get $options -jobs]

    puts "| Case | Capacitors scaled | [join $figures { | }] |"
    puts "|[string repeat ---| [expr {[llength $figures] + 2}]]"
    foreach {name corner factor} $cases {
        set values [spice::expect [dict get $runs $name] $figures]
        set row [list $name "$count x $factor"]
        foreach figure $figures {
            lappend row [format %.4g [dict get $values $figure]]
        }
        puts "| [join $row { | }] |"
    }
}

# Sourced by the tests for its procedures alone
if {[info script] eq $::argv0} {
    if {[catch {wiring::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
