#!/usr/bin/env tclsh
# ------------------------------------------------------------------
# counter_traces.tcl   writes the counter_*.txt traces of test_counter
# ------------------------------------------------------------------

namespace eval traces {
    variable columns {time v(ck) v(start) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(vdd)}

    # times in us
    variable period 10.0
    variable edge   0.1
}

# ---------------------------- samples -----------------------------

# Bit levels of one read, as fractions of the supply
proc traces::levels {code} {
    set levels {}
    for {set bit 0} {$bit < 7} {incr bit} {
        lappend levels [expr {($code >> $bit) & 1 ? 1.0 : 0.0}]
    }
    return $levels
}

proc traces::row {time ck start levels supply} {
    set values [list [format %.9g [expr {$time * 1e-6}]] [format %g [expr {$ck * $supply}]] [format %g [expr {$start * $supply}]]]
    foreach level $levels {
        lappend values [format %g [expr {$level * $supply}]]
    }
    lappend values [format %g $supply]
    return " [join $values { }]"
}

# Lines of one trace. START is high to 4 us and CK falls at every
# multiple of the period from the first, crossing half the supply on
# the multiple, and rises half a period later. The code read after
# each fall holds from that fall to the next one. 'change' is a
# command that takes the read index and its bit levels and returns
# the levels to write.
proc traces::lines {edges supply change header} {
    variable period
    variable edge
    set half [expr {$edge / 2.0}]
    set lines [list $header]

    set levels [{*}$change 0 [levels 127]]
    lappend lines [row 0.0 1 1 $levels $supply] [row 4.0 1 1 $levels $supply]
    lappend lines [row [expr {4.0 + $edge}] 1 0 $levels $supply]
    lappend lines [row [expr {$period - $half}] 1 0 $levels $supply]

    for {set read 1} {$read <= $edges} {incr read} {
        set levels [{*}$change $read [levels [expr {(127 - $read) % 128}]]]
        set fall [expr {$read * $period}]
        set middle [expr {$fall + $period / 2.0}]
        lappend lines [row [expr {$fall + $half}] 0 0 $levels $supply]
        lappend lines [row $middle 0 0 $levels $supply]
        lappend lines [row [expr {$middle + $edge}] 1 0 $levels $supply]
        lappend lines [row [expr {$fall + $period - $half}] 1 0 $levels $supply]
    }
    return $lines
}

# ----------------------------- changes ----------------------------

proc traces::same {read levels} {
    return $levels
}

# One read given a code of its own
proc traces::code_at {target code read levels} {
    if {$read == $target} {
        return [levels $code]
    }
    return $levels
}

proc traces::stuck {bit value read levels} {
    return [lreplace $levels $bit $bit $value]
}

# Levels of single bits at single reads, as {read bit level ...}
proc traces::level_at {changes read levels} {
    foreach {target bit level} $changes {
        if {$read == $target} {
            set levels [lreplace $levels $bit $bit $level]
        }
    }
    return $levels
}

# ------------------------------ main ------------------------------

proc traces::write {folder name lines} {
    set channel [open [file join $folder counter_$name.txt] w]
    puts $channel [join $lines \n]
    close $channel
}

proc traces::main {folder} {
    variable columns
    set header " [join $columns { }]"

    write $folder clean [lines 128 0.4 traces::same $header]
    write $folder one_wrong [lines 128 0.4 {traces::code_at 40 86} $header]
    write $folder stuck_bit [lines 128 0.4 {traces::stuck 3 0.0} $header]
    write $folder mid_level [lines 128 0.4 {traces::level_at {60 2 0.5}} $header]
    write $folder inside_levels [lines 128 0.4 {traces::level_at {20 0 0.81 21 0 0.19}} $header]
    write $folder past_levels [lines 128 0.4 {traces::level_at {20 0 0.79 21 0 0.21}} $header]
    write $folder supply_column [lines 128 0.45 {traces::level_at {30 0 0.756}} $header]
    write $folder few_edges [lines 127 0.4 traces::same $header]

    write $folder empty {}
    write $folder header_only [list $header]

    # START never falls
    set lines [lines 128 0.4 traces::same $header]
    set held [list [lindex $lines 0]]
    foreach line [lrange $lines 1 end] {
        set fields [regexp -all -inline {\S+} $line]
        lappend held " [join [lreplace $fields 2 2 0.4] { }]"
    }
    write $folder start_high $held

    # a letter in place of a digit on line 200
    set lines [lines 128 0.4 traces::same $header]
    set fields [regexp -all -inline {\S+} [lindex $lines 199]]
    lset fields 5 [string map {e l} [format %e [lindex $fields 5]]]
    write $folder garbled [lreplace $lines 199 199 " [join $fields { }]"]

    # no supply column
    set lines [lines 128 0.4 traces::same " [join [lrange $columns 0 end-1] { }]"]
    set short [list [lindex $lines 0]]
    foreach line [lrange $lines 1 end] {
        lappend short " [join [lrange [regexp -all -inline {\S+} $line] 0 end-1] { }]"
    }
    write $folder missing_column $short
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    traces::main [expr {[llength $argv] ? [lindex $argv 0] : [file dirname [file normalize [info script]]]}]
}
