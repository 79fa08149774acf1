#!/usr/bin/env tclsh
# ------------------------------------------------------------------
# linearity.tcl   codes, INL and DNL of cim_column
# ------------------------------------------------------------------

# The codes of counts 0 to 16 come from linearity.txt and the held drops
# of the same run from pattern.txt, which pattern.tcl reads. The line of
# the end-point fit runs through counts 0 and 16. The count 0 with every
# input one after zeros were written over ones is held to the count 0
# with every input zero and the same weights, and that miss counts in
# inl_lsb as well.

source [file join [file dirname [file normalize [info script]]] pattern.tcl]

namespace eval linearity {
    variable rows 16

    # DONE must lead the read of the code by this many ring periods, so
    # that the last ripple of the counter has ended
    variable ripple 2

    variable supply 0.4
}

proc linearity::conversions {} {
    variable rows
    set names {}
    for {set k 0} {$k <= $rows} {incr k} {
        lappend names fe_$k
    }
    return [concat $names zero_all offset_zero]
}

# ------------------------------ input -----------------------------

proc linearity::number {text where} {
    if {![regexp $spice::number $text]} {
        error "linearity: $where: not a number: $text"
    }
    set value [expr {double($text)}]
    if {$value in {Inf -Inf}} {
        error "linearity: $where: value out of range: $text"
    }
    return $value
}

proc linearity::read {path} {
    set text [spice::read_text $path linearity]
    set expected [dict create preset whole ring_us positive energy_fj positive schedule_done whole]
    foreach name [conversions] {
        dict set expected code_$name whole
        dict set expected conversion_us_$name positive
        dict set expected done_margin_us_$name any
        dict set expected done_level_$name any
    }

    set values {}
    set lines {}
    set index 0
    foreach line [split [string trimright $text] \n] {
        incr index
        set where "$path line $index"
        if {[string trim $line] eq ""} {
            error "linearity: $where is blank"
        }
        if {![regexp {^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$} $line -> name field]} {
            error "linearity: $where: not a line 'name = value': [string trim $line]"
        }
        if {![dict exists $expected $name]} {
            error "linearity: $where: unknown name $name"
        }
        if {[dict exists $lines $name]} {
            error "linearity: $where: $name given twice, first on line [dict get $lines $name]"
        }
        dict set lines $name $index
        set value [number $field $where]
        switch [dict get $expected $name] {
            whole {
                if {$value != round($value) || $value < 0} {
                    error "linearity: $where: $name $field is not a whole number of zero or more"
                }
                set value [expr {int(round($value))}]
            }
            positive {
                if {$value <= 0} {
                    error "linearity: $where: $name $field is not above zero"
                }
            }
        }
        dict set values $name $value
    }
    dict for {name kind} $expected {
        if {![dict exists $values $name]} {
            error "linearity: $path holds no $name"
        }
    }
    return [dict create values $values lines $lines]
}

# Every code lies within the counter, and every conversion ended in its
# slot with DONE high, the ripple's time ahead of the read
proc linearity::check {path input} {
    variable ripple
    variable supply
    set values [dict get $input values]
    set lines [dict get $input lines]
    set preset [dict get $values preset]
    set ring [dict get $values ring_us]
    if {[dict get $values schedule_done] != 1} {
        error "linearity: $path line [dict get $lines schedule_done]: the transient stopped before the end of the schedule"
    }
    foreach name [conversions] {
        set code [dict get $values code_$name]
        if {$code > $preset} {
            error "linearity: $path line [dict get $lines code_$name]: code_$name $code lies above the preset $preset"
        }
        set level [dict get $values done_level_$name]
        if {$level < $supply / 2} {
            error "linearity: $path line [dict get $lines done_level_$name]: DONE of $name is [format %.4f $level] V at the read, so the conversion did not end in its slot"
        }
        set margin [dict get $values done_margin_us_$name]
        if {$margin < $ripple * $ring} {
            error "linearity: $path line [dict get $lines done_margin_us_$name]: DONE of $name leads the read by [format %.3f $margin] us, less than $ripple ring periods of [format %.3f $ring] us"
        }
    }
}

# ---------------------------- figures -----------------------------

# End-point INL in LSB of codes 0 to n, with the line through the first
# and the last
proc linearity::inl {codes} {
    set last [expr {[llength $codes] - 1}]
    set gain [expr {double([lindex $codes end] - [lindex $codes 0]) / $last}]
    set worst 0.0
    for {set k 0} {$k <= $last} {incr k} {
        set miss [expr {abs([lindex $codes $k] - [lindex $codes 0] - $k * $gain) / $gain}]
        set worst [expr {max($worst, $miss)}]
    }
    return $worst
}

# Figures of the codes alone
proc linearity::figures {codes zero_all offset_zero preset} {
    variable rows
    if {[llength $codes] != $rows + 1} {
        error "linearity: [llength $codes] codes, not [expr {$rows + 1}]"
    }
    set gain [expr {double([lindex $codes end] - [lindex $codes 0]) / $rows}]
    if {$gain <= 0} {
        error "linearity: code of count $rows less code of count 0 is [expr {[lindex $codes end] - [lindex $codes 0]}], so the gain is not above zero"
    }

    set sweep [inl $codes]
    set zero [expr {abs($zero_all - $offset_zero) / $gain}]

    set steps {}
    set dnl 0.0
    for {set k 0} {$k < $rows} {incr k} {
        set step [expr {[lindex $codes $k+1] - [lindex $codes $k]}]
        lappend steps $step
        set dnl [expr {max($dnl, abs($step / $gain - 1))}]
    }

    # the largest n whose counts 0 to n rise and keep within 1 LSB of
    # their own line; a span past 1 LSB may be followed by a longer one
    # within it
    set usable 0
    for {set n 1} {$n <= $rows} {incr n} {
        if {[lindex $steps $n-1] < 1} {
            break
        }
        if {[inl [lrange $codes 0 $n]] <= 1} {
            set usable $n
        }
    }

    set figures [dict create]
    for {set k 0} {$k <= $rows} {incr k} {
        dict set figures code_$k [lindex $codes $k]
    }
    dict set figures code_zero_all        $zero_all
    dict set figures code_offset_zero     $offset_zero
    dict set figures gain_codes           [format %.4f $gain]
    dict set figures pedestal_codes       [expr {$preset - [lindex $codes end]}]
    dict set figures inl_sweep_lsb        [format %.4f $sweep]
    dict set figures zero_all_lsb         [format %.4f $zero]
    dict set figures inl_lsb              [format %.4f [expr {max($sweep, $zero)}]]
    dict set figures dnl_lsb              [format %.4f $dnl]
    dict set figures min_step             [tcl::mathfunc::min {*}$steps]
    dict set figures usable_counts        $usable
    dict set figures weight_offset_counts [format %.4f [expr {([lindex $codes 0] - $offset_zero) / $gain}]]
    return $figures
}

proc linearity::measure {path} {
    variable rows
    set input [read $path]
    check $path $input
    set values [dict get $input values]
    set codes {}
    for {set k 0} {$k <= $rows} {incr k} {
        lappend codes [dict get $values code_fe_$k]
    }
    if {[lindex $codes end] <= [lindex $codes 0]} {
        error "linearity: $path line [dict get $input lines code_fe_$rows]: code_fe_$rows [lindex $codes end] is not above code_fe_0 [lindex $codes 0], so the gain is not above zero"
    }
    set figures [figures $codes [dict get $values code_zero_all] \
        [dict get $values code_offset_zero] [dict get $values preset]]
    dict set figures energy_fj [format %.2f [dict get $values energy_fj]]
    dict set figures conversion_us [format %.2f [dict get $values conversion_us_fe_0]]
    dict set figures ring_period_us [format %.4f [dict get $values ring_us]]

    # pattern and front-end figures of the same run; the weight offset
    # of the codes replaces the one of the ramp times
    set front [pattern::measure [file join [file dirname $path] pattern.txt]]
    dict set front ramp_offset_counts [dict get $front weight_offset_counts]
    dict unset front weight_offset_counts
    return [dict merge $front $figures]
}

# ------------------------------ main ------------------------------

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    spice::post linearity linearity::measure linearity.txt $argv
}
