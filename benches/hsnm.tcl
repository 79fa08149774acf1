#!/usr/bin/env tclsh
# ------------------------------------------------------------------
# hsnm.tcl   hold noise margin from written transfer curves
# ------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] .. sizing spice.tcl]

namespace eval hsnm {
    variable least_points 21
}

# ------------------------------ input -----------------------------

# Rows of four numbers: vx, QB with Q forced, vx, Q with QB forced
proc hsnm::read_curves {path} {
    set text [spice::read_text $path hsnm]
    set lines [split [string trimright $text] \n]

    set rows {}
    set index 0
    foreach line $lines {
        incr index
        set row [spice::numbers $line 4 "$path line $index" hsnm]
        foreach value $row {
            if {abs($value) > 1e3} {
                error "hsnm: $path line $index: value out of range: $value"
            }
        }
        lappend rows $row
    }
    return $rows
}

# ---------------------------- geometry ----------------------------

# One curve as u and w, the difference and sum of Q and QB over sqrt 2
proc hsnm::rotate {name points} {
    set root [expr {sqrt(2.0)}]
    set us {}
    set ws {}
    foreach {q qb} $points {
        lappend us [expr {($q - $qb) / $root}]
        lappend ws [expr {($q + $qb) / $root}]
    }
    if {[lindex $us 0] > [lindex $us end]} {
        set us [lreverse $us]
        set ws [lreverse $ws]
    }
    set previous ""
    foreach u $us {
        if {$previous ne "" && $u <= $previous} {
            error "hsnm: curve $name is not single-valued in rotated coordinates near u = [format %.4f $u]"
        }
        set previous $u
    }
    return [list $us $ws]
}

# w of a rotated curve at u, linear between samples
proc hsnm::at {curve u} {
    lassign $curve us ws
    set low 0
    set high [expr {[llength $us] - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $us $middle] <= $u} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set u0 [lindex $us $low]
    set u1 [lindex $us $high]
    set w0 [lindex $ws $low]
    set w1 [lindex $ws $high]
    return [expr {$w0 + ($w1 - $w0) * ($u - $u0) / ($u1 - $u0)}]
}

# ------------------------------ margin ----------------------------

# Side of the largest square in each lobe, in the units of the curves.
# Curve a is QB against forced Q, curve b is Q against forced QB.
proc hsnm::lobes {forced_a output_a forced_b output_b} {
    variable least_points
    foreach name {a b} {
        set forced [set forced_$name]
        set output [set output_$name]
        if {[llength $forced] != [llength $output]} {
            error "hsnm: curve $name has [llength $forced] forced values and [llength $output] outputs"
        }
        if {[llength $forced] < $least_points} {
            error "hsnm: curve $name has [llength $forced] points, fewer than $least_points"
        }
        set previous ""
        foreach value $forced {
            if {$previous ne "" && $value <= $previous} {
                error "hsnm: the forced sweep of curve $name does not rise steadily"
            }
            set previous $value
        }
    }

    # Both sweeps must cover the other curve's outputs, else a lobe is cut
    foreach {name other} {a b b a} {
        set forced [set forced_$name]
        set output [set output_$other]
        set span [expr {[lindex $forced end] - [lindex $forced 0]}]
        set slack [expr {0.005 * $span}]
        if {[lindex $forced 0] > [tcl::mathfunc::min {*}$output] + $slack
            || [lindex $forced end] < [tcl::mathfunc::max {*}$output] - $slack} {
            error "hsnm: the sweep of curve $name does not span the outputs of curve $other, so the butterfly does not hold both lobes"
        }
    }

    set points_a {}
    foreach q $forced_a qb $output_a {
        lappend points_a $q $qb
    }
    set points_b {}
    foreach qb $forced_b q $output_b {
        lappend points_b $q $qb
    }
    set curve_a [rotate a $points_a]
    set curve_b [rotate b $points_b]

    # Common range of u
    set start [expr {max([lindex $curve_a 0 0], [lindex $curve_b 0 0])}]
    set end [expr {min([lindex $curve_a 0 end], [lindex $curve_b 0 end])}]
    if {!($start < 0.0 && $end > 0.0)} {
        error "hsnm: the curves do not span both lobes (common u from [format %.4f $start] to [format %.4f $end])"
    }

    # Gap at every sample of either curve; the gap is linear in between
    set grid [list $start $end]
    foreach u [concat [lindex $curve_a 0] [lindex $curve_b 0]] {
        if {$u > $start && $u < $end} {
            lappend grid $u
        }
    }
    set grid [lsort -real -unique $grid]
    set gaps {}
    foreach u $grid {
        lappend gaps [expr {[at $curve_a $u] - [at $curve_b $u]}]
    }

    # Runs of one sign of the gap, with the u where each run begins and ends.
    # The lobe of Q low has curve a outside (positive gap) and begins left
    # of u = 0. The lobe of Q high has curve b outside and ends right of it.
    # Runs outside the stable points are left out, and a closed lobe has no
    # run of its sense, so it reads zero.
    set runs {}
    set sign 0
    set count [llength $grid]
    for {set index 0} {$index < $count} {incr index} {
        set u [lindex $grid $index]
        set gap [lindex $gaps $index]
        set now [expr {$gap > 0.0 ? 1 : ($gap < 0.0 ? -1 : 0)}]
        if {$now != $sign} {
            if {$sign != 0} {
                set cross [crossing $grid $gaps $index]
                lappend runs [list $sign $begin $cross $peak]
            }
            if {$now != 0} {
                set begin [expr {$index == 0 ? $u : [crossing $grid $gaps $index]}]
                set peak 0.0
            }
            set sign $now
        }
        if {$now != 0} {
            set peak [expr {max($peak, abs($gap))}]
        }
    }
    if {$sign != 0} {
        lappend runs [list $sign $begin $end $peak]
    }

    set left 0.0
    set right 0.0
    foreach run $runs {
        lassign $run sign begin finish peak
        if {$sign > 0 && $begin < 0.0} {
            set left [expr {max($left, $peak)}]
        }
        if {$sign < 0 && $finish > 0.0} {
            set right [expr {max($right, $peak)}]
        }
    }

    # The square's diagonal lies along w, so its side is the gap over sqrt 2
    set root [expr {sqrt(2.0)}]
    set left [expr {$left / $root}]
    set right [expr {$right / $root}]
    return [list hsnm [expr {min($left, $right)}] left $left right $right]
}

# u where the gap changes sign between samples index - 1 and index
proc hsnm::crossing {grid gaps index} {
    set u0 [lindex $grid [expr {$index - 1}]]
    set u1 [lindex $grid $index]
    set g0 [lindex $gaps [expr {$index - 1}]]
    set g1 [lindex $gaps $index]
    if {$g0 == $g1} {
        return $u1
    }
    return [expr {$u0 + ($u1 - $u0) * $g0 / ($g0 - $g1)}]
}

# Figures in mV of a file written by wrdata, curves in volts
proc hsnm::measure {path} {
    set rows [read_curves $path]
    set forced_a {}
    set output_a {}
    set forced_b {}
    set output_b {}
    foreach row $rows {
        lassign $row va qb vb q
        lappend forced_a $va
        lappend output_a $qb
        lappend forced_b $vb
        lappend output_b $q
    }
    if {[catch {lobes $forced_a $output_a $forced_b $output_b} result]} {
        error "$result in $path"
    }
    return [list \
        hsnm_mv       [expr {[dict get $result hsnm] * 1000.0}] \
        hsnm_left_mv  [expr {[dict get $result left] * 1000.0}] \
        hsnm_right_mv [expr {[dict get $result right] * 1000.0}]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: hsnm.tcl VTC_FILE"
        exit 2
    }
    if {[catch {hsnm::measure [lindex $argv 0]} figures]} {
        puts stderr $figures
        exit 1
    }
    dict for {name value} $figures {
        puts [format "%-16s = %.4f" $name $value]
    }
}
