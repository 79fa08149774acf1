#!/usr/bin/env tclsh
# ------------------------------------------------------------------
# pattern_cases.tcl   writes the pattern_*.txt cases of test_pattern
# ------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] line_edits.tcl]
namespace import edits::find edits::replace edits::value edits::remove edits::before

namespace eval cases {
    variable rows 16
    variable title "* held RBL drops, V"

    # Set reads in the order of the deck, each the weights of one bit
    # plane of the row number or of its complement
    variable masks {43690 21845 52428 13107 61680 3855 65280 255}

    # drops in V
    variable ref        -0.0012
    variable unit       0.015
    variable zero_idle  -0.0011
    variable idle       0.0005
}

# ----------------------------- drops ------------------------------

# Weights of the clean file, rows 3 and 12 off the mean
proc cases::clean_weights {} {
    variable rows
    set weights [lrepeat $rows 1.0]
    lset weights 3 1.04
    lset weights 12 0.96
    return $weights
}

proc cases::volts {value} {
    return [format %.9g $value]
}

# Lines of one file. 'offsets' moves set_K or clear_K by that many
# counts from the count it expects, 'share' is the count that zero_all
# lies above zero_idle, 'scale' multiplies the single-row drop and
# 'gain' the drop of one count in the full, set and clear reads.
proc cases::lines {weights offsets share {scale 1.0} {gain 1.0}} {
    variable rows
    variable title
    variable masks
    variable ref
    variable zero_idle
    variable idle
    set unit [expr {$cases::unit * $scale}]

    set lines [list $title]
    lappend lines "drop_ref = [volts $ref]"
    for {set i 0} {$i < $rows} {incr i} {
        lappend lines "drop_row_$i = [volts [expr {$ref + $unit * [lindex $weights $i]}]]"
    }
    lappend lines "drop_full = [volts [expr {$ref + $unit * $gain * [tcl::mathop::+ {*}$weights]}]]"
    lappend lines "drop_zero_idle = [volts $zero_idle]"
    lappend lines "drop_zero_all = [volts [expr {$zero_idle + $unit * $share}]]"
    lappend lines "drop_pattern_idle = [volts $idle]"

    set index 0
    foreach mask $masks {
        set expected 0.0
        set ones 0
        for {set i 0} {$i < $rows} {incr i} {
            if {($mask >> $i) & 1} {
                set expected [expr {$expected + [lindex $weights $i]}]
                incr ones
            }
        }
        foreach {read count want bits} [list set_$index $expected $ones $mask clear_$index 0.0 0 0] {
            set offset [expr {[dict exists $offsets $read] ? [dict get $offsets $read] : 0.0}]
            lappend lines "drop_$read = [volts [expr {$idle + $unit * $gain * ($count + $offset)}]]"
            lappend lines "expect_$read = $want"
            lappend lines "mask_$read = $bits"
        }
        incr index
    }
    return $lines
}

# ------------------------------ main ------------------------------

proc cases::write {folder name lines} {
    edits::write [file join $folder pattern_$name.txt] $lines
}

proc cases::main {folder} {
    variable rows
    set weights [clean_weights]
    set clean [lines $weights {set_0 0.10 set_1 0.10 set_2 0.10 set_3 0.10 set_4 0.10 set_5 0.10 set_6 0.30 set_7 0.10
        clear_0 0.05 clear_1 0.05 clear_2 0.05 clear_3 -0.04 clear_4 0.05 clear_5 0.05 clear_6 0.05 clear_7 0.05} 0.2]
    write $folder clean $clean

    # spread of 0.06 in four orders
    foreach {case largest smallest} {largest_first 0 7 largest_last 15 7 smallest_first 7 0 smallest_last 7 15} {
        set order [lrepeat $rows 1.0]
        lset order $largest 1.03
        lset order $smallest 0.97
        write $folder $case [lines $order {} 0.2]
    }

    # reads at the error bound
    write $folder set_past [lines $weights {set_5 -0.501} 0.2]
    write $folder set_inside [lines $weights {set_5 -0.499} 0.2]
    write $folder clear_past [lines $weights {clear_2 0.501} 0.2]
    write $folder clear_inside [lines $weights {clear_2 0.499} 0.2]

    # weight-zero share either side of one count
    write $folder share_above [lines $weights {} 1.001]
    write $folder share_below [lines $weights {} 0.999]

    # multi-row reads 8% above the rows alone, with a set read just past
    # and just inside the bound in units of the full read
    write $folder read_gain [lines $weights {} 0.2 1.0 1.08]
    write $folder read_gain_past [lines $weights {set_5 -0.501} 0.2 1.0 1.08]
    write $folder read_gain_inside [lines $weights {set_5 -0.499} 0.2 1.0 1.08]

    # single-row drops that are not above zero
    write $folder unit_zero [lines $weights {} 0.2 0.0]
    write $folder unit_negative [lines $weights {} 0.2 -1.0]

    # garbled lines
    write $folder empty {}
    write $folder no_title [lrange $clean 1 end]
    write $folder blank_line [before $clean drop_row_2 ""]
    write $folder comment_line [before $clean drop_row_0 "* rows alone"]
    write $folder unparsed [replace $clean drop_row_2 [string map {" = " " "} [lindex $clean [find $clean drop_row_2]]]]
    write $folder name_twice [replace $clean drop_row_4 "drop_row_3 = 0.0138"]
    write $folder unknown_name [concat $clean [list "drop_row_16 = 0.0138"]]
    write $folder unknown_expect [before $clean drop_set_0 "expect_pattern_idle = 0"]
    write $folder not_a_number [value $clean drop_row_4 0.0l38]
    write $folder nan [value $clean drop_row_5 nan]
    write $folder inf [value $clean drop_row_5 inf]
    write $folder overflow [value $clean drop_row_5 1e999]
    write $folder full_at_ref [value $clean drop_full [volts $cases::ref]]

    # expected counts and masks
    write $folder expect_fractional [value $clean expect_set_1 8.0]
    write $folder expect_negative [value $clean expect_clear_1 -1]
    write $folder mask_fractional [value $clean mask_set_2 52428.5]
    write $folder mask_negative [value $clean mask_set_3 -13107]
    write $folder mask_hex [value $clean mask_set_4 0xF0F0]
    write $folder mask_bit_16 [value $clean mask_set_4 [expr {61680 + 65536}]]
    write $folder expect_not_ones [value $clean expect_set_2 7]
    write $folder mask_not_expect [value $clean mask_clear_6 32768]

    # missing lines
    foreach read {ref row_15 full zero_idle zero_all pattern_idle set_0 clear_7} {
        write $folder missing_$read [remove $clean drop_$read]
    }
    write $folder set_without_expect [remove $clean expect_set_3]
    write $folder set_without_mask [remove $clean mask_set_3]
    write $folder clear_without_expect [remove $clean expect_clear_3]
    write $folder clear_without_mask [remove $clean mask_clear_3]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    cases::main [expr {[llength $argv] ? [lindex $argv 0] : [file dirname [file normalize [info script]]]}]
}
