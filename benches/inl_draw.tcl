#!/usr/bin/env tclsh
# ------------------------------------------------------------------
# inl_draw.tcl   worst-of-40 front-end INL from a mismatch draw
# ------------------------------------------------------------------

# Usage: tclsh benches/inl_draw.tcl SIGMA SEEDS ?STEPS?
# Each seed draws 40 columns of 16 cells whose read currents scatter by
# the relative SIGMA. Count k takes the first k cells, each cell's share
# scaled by the step of count k in STEPS, a file of 16 steps in counts
# (the charge of count k less count k - 1, over the mean step) from a
# run without mismatch. Without STEPS every step is one. The figures
# are the mean worst end-point INL over the seeds and the share of
# seeds whose worst column passes 0.5, 0.65 and 0.8 count.

namespace eval draw {
    variable rows 16
    variable columns 40
    variable bounds {0.5 0.65 0.8}
}

proc draw::number {text what} {
    if {![string is double -strict $text] || ![regexp {^[-+0-9.eE]+$} $text]} {
        error "inl_draw: $what is not a number: $text"
    }
    set value [expr {double($text)}]
    if {$value != $value || $value in {Inf -Inf}} {
        error "inl_draw: $what is not finite: $text"
    }
    return $value
}

proc draw::steps {path} {
    variable rows
    if {![file readable $path]} {
        error "inl_draw: cannot read $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set steps {}
    set index 0
    foreach line [split [string trim $text] \n] {
        incr index
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set step [number $line "$path line $index"]
        if {$step <= 0} {
            error "inl_draw: $path line $index: a step of $step count is not above zero"
        }
        lappend steps $step
    }
    if {[llength $steps] != $rows} {
        error "inl_draw: $path holds [llength $steps] steps, not $rows"
    }
    return $steps
}

# One normal deviate (Box-Muller) from Tcl's seeded generator
proc draw::normal {} {
    set u [expr {rand()}]
    while {$u == 0.0} {
        set u [expr {rand()}]
    }
    return [expr {sqrt(-2.0 * log($u)) * cos(6.283185307179586 * rand())}]
}

# End-point INL, in counts, of charges Q_0 = 0 .. Q_16
proc draw::inl {charges} {
    variable rows
    set full [lindex $charges end]
    set unit [expr {$full / double($rows)}]
    set worst 0.0
    for {set k 0} {$k <= $rows} {incr k} {
        set error [expr {abs([lindex $charges $k] - $k * $unit) / $unit}]
        set worst [expr {max($worst, $error)}]
    }
    return $worst
}

proc draw::run {sigma seeds steps} {
    variable rows
    variable columns
    variable bounds
    expr {srand(20261224)}
    set total 0.0
    set passes [lrepeat [llength $bounds] 0]
    for {set seed 0} {$seed < $seeds} {incr seed} {
        set worst 0.0
        for {set column 0} {$column < $columns} {incr column} {
            set charges {0.0}
            set sum 0.0
            foreach step $steps {
                set sum [expr {$sum + $step * (1.0 + $sigma * [normal])}]
                lappend charges $sum
            }
            set worst [expr {max($worst, [inl $charges])}]
        }
        set total [expr {$total + $worst}]
        set i 0
        foreach bound $bounds {
            if {$worst <= $bound} {
                lset passes $i [expr {[lindex $passes $i] + 1}]
            }
            incr i
        }
    }
    set figures [dict create mean_worst_counts [format %.4f [expr {$total / $seeds}]]]
    foreach bound $bounds count $passes {
        dict set figures pass_[string map {. _} $bound] [format %.4f [expr {double($count) / $seeds}]]
    }
    return $figures
}

# ------------------------------ main ------------------------------

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {$argc < 2 || $argc > 3} {
        puts stderr "usage: tclsh inl_draw.tcl SIGMA SEEDS ?STEPS?"
        exit 2
    }
    if {[catch {
        set sigma [draw::number [lindex $argv 0] SIGMA]
        if {$sigma < 0} {
            error "inl_draw: SIGMA $sigma is below zero"
        }
        set seeds [lindex $argv 1]
        if {![regexp {^[1-9][0-9]*$} $seeds]} {
            error "inl_draw: SEEDS $seeds is not a whole number above zero"
        }
        if {$argc == 3} {
            set steps [draw::steps [lindex $argv 2]]
        } else {
            set steps [lrepeat $draw::rows 1.0]
        }
        set figures [draw::run $sigma $seeds $steps]
    } message]} {
        puts stderr $message
        exit 1
    }
    dict for {name value} $figures {
        puts "$name = $value"
    }
}
