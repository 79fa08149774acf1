#!/usr/bin/env tclsh
# ------------------------------------------------------------------
# butterfly.tcl   hold and standby butterfly curves of cell_static
# ------------------------------------------------------------------

# At the u of a lobe's largest gap the two curves' points P_a and P_b
# differ by (d, d), the square's diagonal, so the square runs from P_b
# to P_b + (d, d). Points with a forced node within 1 uV of a rail are
# left out, as in the deck.

source [file join [file dirname [file normalize [info script]]] .. sizing spice.tcl]

namespace eval butterfly {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable modes {hold standby}
    variable columns {
        hold    {v-sweep v(qha) v(qbha) v(qhb) v(qbhb) v(vdd_h)}
        standby {v-sweep v(qsa) v(qbsa) v(qsb) v(qbsb) v(vdd_s)}
    }
    variable least_points 21
    variable rail 1e-6
    variable colours {tt #222222 ss #1f5fbf ff #c0392b sf #2e8b57 fs #8e44ad}
}

# ------------------------------ input -----------------------------

# Rows of {u qa qba qb qbb vdd} of one wrdata file
proc butterfly::read_curves {path mode} {
    variable columns
    variable least_points
    if {![file exists $path]} {
        error "butterfly: no such file $path"
    }
    if {![file readable $path]} {
        error "butterfly: cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {[string trim $text] eq ""} {
        error "butterfly: $path is empty"
    }
    set lines [split [string trim $text] \n]
    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    set expected [dict get $columns $mode]
    if {$header ne $expected} {
        error "butterfly: $path: header is '[join $header]', expected '[join $expected]'"
    }
    set rows {}
    set index 1
    set previous ""
    foreach line [lrange $lines 1 end] {
        incr index
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 6} {
            error "butterfly: $path line $index: expected 6 columns, found [llength $fields]"
        }
        set row {}
        foreach field $fields {
            if {![regexp $spice::number $field]} {
                error "butterfly: $path line $index: not a number: $field"
            }
            set value [expr {double($field)}]
            if {abs($value) > 10.0} {
                error "butterfly: $path line $index: value out of range: $field"
            }
            lappend row $value
        }
        set u [lindex $row 0]
        if {$previous ne "" && $u <= $previous} {
            error "butterfly: $path line $index: u does not rise"
        }
        set previous $u
        if {[lindex $row 5] <= 0.0} {
            error "butterfly: $path line $index: the supply is not positive"
        }
        lappend rows $row
    }
    if {[llength $rows] < $least_points} {
        error "butterfly: $path has [llength $rows] points, fewer than $least_points"
    }
    if {!([lindex $rows 0 0] < 0.0 && [lindex $rows end 0] > 0.0)} {
        error "butterfly: $path does not span both lobes (u from [lindex $rows 0 0] to [lindex $rows end 0])"
    }
    return $rows
}

# ------------------------------ margin ----------------------------

# Both lobes: dict of left and right, each {side_v P_b_q P_b_qb d} or
# {0.0} where the lobe is closed
proc butterfly::lobes {rows} {
    variable rail
    set left [list 0.0]
    set right [list 0.0]
    foreach row $rows {
        lassign $row u qa qba qb qbb vdd
        set inside [expr {$qa > $rail && $qa < $vdd - $rail && $qbb > $rail && $qbb < $vdd - $rail}]
        if {!$inside} continue
        set d [expr {($qa + $qba - $qb - $qbb) / 2.0}]
        if {$u < 0.0 && $d > [lindex $left 0]} {
            set left [list $d $qb $qbb $d]
        }
        if {$u > 0.0 && -$d > [lindex $right 0]} {
            set right [list [expr {-$d}] $qb $qbb $d]
        }
    }
    return [dict create left $left right $right]
}

# ------------------------------- svg ------------------------------

# Points of one curve in pixels, with any point closer than 'step'
# pixels to the last one kept left out (the ends are kept)
proc butterfly::path {points step} {
    set kept {}
    set count [expr {[llength $points] / 2}]
    set index 0
    foreach {x y} $points {
        incr index
        if {[llength $kept] && $index < $count} {
            lassign [lrange $kept end-1 end] x0 y0
            if {hypot($x - $x0, $y - $y0) < $step} continue
        }
        lappend kept [format %.1f $x] [format %.1f $y]
    }
    set text "M[lindex $kept 0],[lindex $kept 1]"
    foreach {x y} [lrange $kept 2 end] {
        append text " $x,$y"
    }
    return $text
}

proc butterfly::svg {data corners command date} {
    variable modes
    variable colours
    set size 250.0
    set margin_left 46.0
    set margin_top 78.0
    set gap 70.0
    set width [expr {int($margin_left + 2 * $size + $gap + 20)}]
    set height [expr {int($margin_top + $size + 78)}]
    set lines {}
    lappend lines {<?xml version="1.0" encoding="UTF-8"?>}
    lappend lines "<!-- Generated by doc/butterfly.tcl; do not edit. Run: $command, $date. -->"
    lappend lines "<svg xmlns=\"http://www.w3.org/2000/svg\" width=\"$width\" height=\"$height\" viewBox=\"0 0 $width $height\" font-family=\"sans-serif\" font-size=\"11\">"
    lappend lines "<rect width=\"$width\" height=\"$height\" fill=\"white\"/>"
    set supply [lindex [dict get $data [lindex $corners 0] hold rows] 0 5]
    lappend lines "<text x=\"10\" y=\"16\" font-size=\"12\" font-weight=\"bold\">bitcell9t butterfly curves of cell_static at [format %g $supply] V ([join $corners {, }])</text>"
    lappend lines "<text x=\"10\" y=\"31\" font-size=\"9\" fill=\"#555\">Generated by doc/butterfly.tcl from the cell_static runs of '[xml $command]', $date.</text>"
    set column 0
    foreach mode $modes {
        set x0 [expr {$margin_left + $column * ($size + $gap)}]
        set y0 [expr {$margin_top + $size}]
        set vdd [lindex [dict get $data [lindex $corners 0] $mode rows] 0 5]
        set scale [expr {$size / $vdd}]
        set title [expr {$mode eq "hold" ? "hold, footers at VSS" : "standby, footers at VDD"}]
        lappend lines "<text x=\"[format %.1f [expr {$x0 + $size / 2}]]\" y=\"[format %.1f [expr {$margin_top - 8}]]\" text-anchor=\"middle\" font-weight=\"bold\">$title</text>"
        lappend lines "<rect x=\"$x0\" y=\"$margin_top\" width=\"$size\" height=\"$size\" fill=\"none\" stroke=\"#888\"/>"
        # ticks every 0.1 V
        for {set tick 0} {$tick <= round($vdd * 10)} {incr tick} {
            set volts [expr {$tick / 10.0}]
            set px [format %.1f [expr {$x0 + $volts * $scale}]]
            set py [format %.1f [expr {$y0 - $volts * $scale}]]
            lappend lines "<text x=\"$px\" y=\"[format %.1f [expr {$y0 + 13}]]\" text-anchor=\"middle\" font-size=\"9\">[format %.1f $volts]</text>"
            lappend lines "<text x=\"[format %.1f [expr {$x0 - 4}]]\" y=\"[format %.1f [expr {$py + 3}]]\" text-anchor=\"end\" font-size=\"9\">[format %.1f $volts]</text>"
        }
        lappend lines "<text x=\"[format %.1f [expr {$x0 + $size / 2}]]\" y=\"[format %.1f [expr {$y0 + 27}]]\" text-anchor=\"middle\">Q (V)</text>"
        lappend lines "<text x=\"[format %.1f [expr {$x0 - 30}]]\" y=\"[format %.1f [expr {$margin_top + $size / 2}]]\" text-anchor=\"middle\" transform=\"rotate(-90 [format %.1f [expr {$x0 - 30}]] [format %.1f [expr {$margin_top + $size / 2}]])\">QB (V)</text>"
        foreach corner $corners {
            set colour [dict get $colours $corner]
            set rows [dict get $data $corner $mode rows]
            set points_a {}
            set points_b {}
            foreach row $rows {
                lassign $row u qa qba qb qbb
                lappend points_a [expr {$x0 + $qa * $scale}] [expr {$y0 - $qba * $scale}]
                lappend points_b [expr {$x0 + $qb * $scale}] [expr {$y0 - $qbb * $scale}]
            }
            lappend lines "<path d=\"[path $points_a 1.5]\" fill=\"none\" stroke=\"$colour\" stroke-width=\"1.2\"/>"
            lappend lines "<path d=\"[path $points_b 1.5]\" fill=\"none\" stroke=\"$colour\" stroke-width=\"1.2\" stroke-dasharray=\"4 2\"/>"
            foreach lobe {left right} {
                set found [dict get $data $corner $mode $lobe]
                if {[llength $found] < 4} continue
                lassign $found side qb qbb d
                set q_low [expr {min($qb, $qb + $d)}]
                set qb_high [expr {max($qbb, $qbb + $d)}]
                set side_px [format %.1f [expr {$side * $scale}]]
                lappend lines "<rect x=\"[format %.1f [expr {$x0 + $q_low * $scale}]]\" y=\"[format %.1f [expr {$y0 - $qb_high * $scale}]]\" width=\"$side_px\" height=\"$side_px\" fill=\"$colour\" fill-opacity=\"0.08\" stroke=\"$colour\" stroke-width=\"0.8\"/>"
            }
        }
        # legend of the lobes
        set ly [expr {$y0 + 42}]
        foreach corner $corners {
            set colour [dict get $colours $corner]
            set left [lindex [dict get $data $corner $mode left] 0]
            set right [lindex [dict get $data $corner $mode right] 0]
            lappend lines "<text x=\"$x0\" y=\"[format %.1f $ly]\" font-size=\"9\" fill=\"$colour\">$corner: square [format %.1f [expr {$left * 1e3}]] mV (Q low), [format %.1f [expr {$right * 1e3}]] mV (Q high)</text>"
            set ly [expr {$ly + 11}]
        }
        incr column
    }
    lappend lines "<text x=\"10\" y=\"44\" font-size=\"9\" fill=\"#555\">Solid: QB against forced Q; dashed: Q against forced QB. Squares: the largest of each lobe, as the deck's hsnm figures.</text>"
    lappend lines "</svg>"
    return [join $lines \n]\n
}

proc butterfly::xml {text} {
    return [string map {& &amp; < &lt; > &gt; \" &quot;} $text]
}

# ------------------------------- main -----------------------------

proc butterfly::main {arguments} {
    variable root
    variable modes
    variable colours
    set corners {tt ss ff}
    set output [file join $root doc butterfly.svg]
    set command "signoff run signoff/cim_column.toml"
    set folder [file join $root build signoff cim_column spec cell_static]
    set given 0
    while {[llength $arguments]} {
        set arguments [lassign $arguments option]
        switch -- $option {
            -corners {
                set arguments [lassign $arguments value]
                set corners [split $value ,]
            }
            -output {
                set arguments [lassign $arguments output]
            }
            -command {
                set arguments [lassign $arguments command]
            }
            default {
                if {[string match -* $option] || $given} {
                    error "usage: butterfly.tcl ?-corners tt,ss,ff? ?-output FILE? ?-command TEXT? ?FOLDER?"
                }
                set folder $option
                set given 1
            }
        }
    }
    if {![llength $corners] || $output eq "" || $command eq ""} {
        error "usage: butterfly.tcl ?-corners tt,ss,ff? ?-output FILE? ?-command TEXT? ?FOLDER?"
    }
    set data [dict create]
    set newest 0
    foreach corner $corners {
        if {![dict exists $colours $corner]} {
            error "butterfly: unknown corner $corner"
        }
        foreach mode $modes {
            set path [file join $folder $corner butterfly_$mode.txt]
            set rows [read_curves $path $mode]
            set newest [expr {max($newest, [file mtime $path])}]
            dict set data $corner $mode [dict merge [dict create rows $rows] [lobes $rows]]
        }
    }
    set date [clock format $newest -format "%Y-%m-%d %H:%M UTC" -timezone :UTC]
    foreach corner $corners {
        foreach mode $modes {
            set left [lindex [dict get $data $corner $mode left] 0]
            set right [lindex [dict get $data $corner $mode right] 0]
            puts [format "lobe_%s_left_mv_%s = %.4f" $mode $corner [expr {$left * 1e3}]]
            puts [format "lobe_%s_right_mv_%s = %.4f" $mode $corner [expr {$right * 1e3}]]
            puts [format "hsnm_%s_mv_%s = %.4f" $mode $corner [expr {min($left, $right) * 1e3}]]
        }
    }
    set channel [open $output w]
    puts -nonewline $channel [svg $data $corners $command $date]
    close $channel
}

if {[catch {butterfly::main $argv} message]} {
    puts stderr $message
    exit 1
}
