#!/usr/bin/env tclsh
# ------------------------------------------------------------------
# converter.tcl   gain, pedestal and linearity of cim_converter
# ------------------------------------------------------------------

# The counter counts down from its preset, so the code rises with the
# count. INL and DNL need every count from 0 to 16, so the three-count
# form of the bench prints neither.

source [file join [file dirname [file normalize [info script]]] .. sizing spice.tcl]

namespace eval converter {
    variable counts 17
    variable required {preset ring_period_ns code_0 code_16}
}

# ------------------------------ input -----------------------------

# Value of one line as a finite double
proc converter::value {text where} {
    if {![regexp $spice::number $text]} {
        error "converter: $where: not a number: $text"
    }
    set value [expr {double($text)}]
    if {$value in {Inf -Inf}} {
        error "converter: $where: value out of range: $text"
    }
    return $value
}

# Preset, ring period, and the codes and delays by count
proc converter::read {path} {
    variable counts
    variable required
    set text [spice::read_text $path converter]
    set lines [split [string trimright $text] \n]

    set seen {}
    set codes {}
    set delays {}
    set index 0
    foreach line $lines {
        incr index
        set where "$path line $index"
        if {[string trim $line] eq ""} {
            error "converter: $where is blank"
        }
        if {![regexp {^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$} $line -> name field]} {
            error "converter: $where: not a line 'name = value': [string trim $line]"
        }
        if {[dict exists $seen $name]} {
            error "converter: $where: $name given twice, first on line [dict get $seen $name]"
        }
        dict set seen $name $index
        set value [value $field $where]

        if {$name in {preset ring_period_ns}} {
            set $name $value
        } elseif {[regexp {^code_(0|[1-9][0-9]*)$} $name -> count]} {
            dict set codes $count $value
        } elseif {[regexp {^delay_(0|[1-9][0-9]*)_ns$} $name -> count]} {
            dict set delays $count $value
        } else {
            error "converter: $where: unknown name $name"
        }
        if {[info exists count] && $count >= $counts} {
            error "converter: $where: count $count is outside 0 to [expr {$counts - 1}]"
        }
        unset -nocomplain count
    }

    # presence and pairing
    foreach name $required {
        if {![dict exists $seen $name]} {
            error "converter: $path holds no $name"
        }
    }
    foreach count [dict keys $codes] {
        if {![dict exists $delays $count]} {
            error "converter: $path holds code_$count but no delay_${count}_ns"
        }
    }
    foreach count [dict keys $delays] {
        if {![dict exists $codes $count]} {
            error "converter: $path holds delay_${count}_ns but no code_$count"
        }
    }

    # ranges
    if {$preset != floor($preset) || $preset <= 0} {
        error "converter: $path line [dict get $seen preset]: preset [format %g $preset] is not a whole number above zero"
    }
    if {$ring_period_ns <= 0} {
        error "converter: $path line [dict get $seen ring_period_ns]: ring_period_ns [format %g $ring_period_ns] is not above zero"
    }
    dict for {count code} $codes {
        if {$code != floor($code) || $code < 0 || $code > $preset} {
            error "converter: $path line [dict get $seen code_$count]: code_$count [format %g $code] is not a whole number from 0 to [format %.0f $preset]"
        }
    }

    return [dict create preset $preset ring_period_ns $ring_period_ns codes $codes delays $delays]
}

# ---------------------------- figures -----------------------------

# Codes per count between the end points, negative on a reversed converter
proc converter::gain {codes} {
    return [expr {([dict get $codes 16] - [dict get $codes 0]) / 16.0}]
}

# End-point INL and DNL in LSB over every count
proc converter::linearity {codes gain} {
    variable counts
    set origin [dict get $codes 0]
    set inl 0.0
    set dnl 0.0
    for {set count 0} {$count < $counts} {incr count} {
        set code [dict get $codes $count]
        set inl [expr {max($inl, abs($code - $origin - $count * $gain) / $gain)}]
        if {$count > 0} {
            set step [expr {$code - [dict get $codes [expr {$count - 1}]]}]
            set dnl [expr {max($dnl, abs($step / $gain - 1.0))}]
        }
    }
    return [list $inl $dnl]
}

proc converter::measure {path} {
    variable counts
    set input [read $path]
    set codes [dict get $input codes]
    set delays [dict values [dict get $input delays]]

    set gain [gain $codes]
    set pedestal [expr {[dict get $input preset] - [dict get $codes 16]}]

    # The delay spread is in counts of gain ring periods each, which has
    # no meaning for a gain at or below zero.
    if {$gain <= 0} {
        error "converter: $path: gain of [format %.4f $gain] codes per count, so delay_spread_counts is undefined"
    }
    set spread_ns [expr {[tcl::mathfunc::max {*}$delays] - [tcl::mathfunc::min {*}$delays]}]
    set spread [expr {$spread_ns / ($gain * [dict get $input ring_period_ns])}]

    set figures [dict create \
        gain_codes          [format %.4f $gain] \
        pedestal_codes      [format %.0f $pedestal] \
        delay_spread_counts [format %.6f $spread]]
    if {[dict size $codes] == $counts} {
        lassign [linearity $codes $gain] inl dnl
        dict set figures converter_inl_lsb [format %.4f $inl]
        dict set figures converter_dnl_lsb [format %.4f $dnl]
    }
    return $figures
}

# ------------------------------ main ------------------------------

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    spice::post converter converter::measure converter.txt $argv
}
