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

    # Front end of the clean file: a count takes 21 fC against a design
    # value of 20 fC, counts 5 and 11 lie off the line, reads fe_4 and
    # fe_9 have the longest loops, and each count of the front-end reads
    # drops RBL by 14.4 mV. Times in us.
    variable front {
        amps        20e-9
        design      20e-15
        charge      21e-15
        bows        {5 0.2 11 -0.3}
        window      1.5
        loop        0.3
        other       0.2
        loops       {4 {0.36 1.5} 9 {0.40 2.0}}
        offsets     {2.0 2.21}
        fe_idle     0.0004
        fe_step     0.0144
    }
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
# 'changes' replaces entries of the front end.
proc cases::lines {weights offsets share {scale 1.0} {gain 1.0} {changes {}}} {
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
    return [concat $lines [front_lines $changes]]
}

# Lines of the front end after the other reads. 'bows' moves the level
# of count K by that many counts, and 'loops' gives the loop and window
# of read fe_K in place of 'loop' and 'window'.
proc cases::front_lines {changes} {
    variable rows
    variable front
    set settings [dict merge $front $changes]
    dict with settings {}

    set lines {}
    lappend lines "drop_offset_one = [volts 0.0006]"
    lappend lines "drop_offset_zero = [volts 0.0003]"
    for {set k 0} {$k <= $rows} {incr k} {
        lappend lines "drop_fe_$k = [volts [expr {$fe_idle + $k * $fe_step}]]"
    }

    for {set k 0} {$k <= $rows} {incr k} {
        set held $loop
        set span $window
        if {[dict exists $loops $k]} {
            lassign [dict get $loops $k] held span
        }
        lappend lines "window_fe_$k = [volts [expr {$span * 1e-6}]]"
        lappend lines "loop_fe_$k = [volts [expr {$held * 1e-6}]]"
        lappend lines "loop_other_fe_$k = [volts [expr {($held + $other) * 1e-6}]]"
    }

    lappend lines "ramp_amps = [volts $amps]"
    lappend lines "count_charge = [volts $design]"
    lassign $offsets one zero
    lappend lines "ramp_offset_one = [volts [expr {$one * 1e-6}]]"
    lappend lines "ramp_offset_zero = [volts [expr {$zero * 1e-6}]]"
    for {set k 1} {$k <= $rows} {incr k} {
        set bow [expr {[dict exists $bows $k] ? [dict get $bows $k] : 0.0}]
        lappend lines "ramp_fe_$k = [volts [expr {($k + $bow) * $charge / $amps}]]"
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

    # charge of a count either side of 0.85 and 1.15 of the design value
    foreach {case ratio} {charge_low_past 0.849 charge_low_inside 0.851 charge_high_inside 1.149 charge_high_past 1.151} {
        write $folder $case [lines $weights {} 0.2 1.0 1.0 [list charge [expr {$ratio * 20e-15}]]]
    }

    # end-point error either side of half a count, and the worst count
    # first and last
    write $folder inl_past [lines $weights {} 0.2 1.0 1.0 {bows {8 0.501}}]
    write $folder inl_inside [lines $weights {} 0.2 1.0 1.0 {bows {8 -0.499}}]
    write $folder inl_largest_first [lines $weights {} 0.2 1.0 1.0 {bows {1 -0.4 15 0.3}}]
    write $folder inl_largest_last [lines $weights {} 0.2 1.0 1.0 {bows {1 0.3 15 -0.4}}]

    # loop share either side of a third, and the worst read first and last
    write $folder loop_past [lines $weights {} 0.2 1.0 1.0 {loops {7 {0.5015 1.5}}}]
    write $folder loop_inside [lines $weights {} 0.2 1.0 1.0 {loops {7 {0.4985 1.5}}}]
    write $folder loop_largest_first [lines $weights {} 0.2 1.0 1.0 {loops {0 {0.45 1.5} 16 {0.50 2.0}}}]
    write $folder loop_largest_last [lines $weights {} 0.2 1.0 1.0 {loops {0 {0.50 2.0} 16 {0.45 1.5}}}]

    # signs of the weight offset and of the drift
    write $folder offset_positive [lines $weights {} 0.2 1.0 1.0 {offsets {2.21 2.0}}]
    write $folder drift_negative [lines $weights {} 0.2 1.0 1.0 {fe_step 0.0156}]

    # front-end lines missing, doubled or garbled
    foreach name {drop_offset_one drop_offset_zero drop_fe_0 drop_fe_16 window_fe_0 loop_fe_16 loop_other_fe_8
        ramp_amps count_charge ramp_offset_one ramp_offset_zero ramp_fe_1 ramp_fe_16} {
        write $folder missing_$name [remove $clean $name]
    }
    write $folder ramp_twice [before $clean ramp_fe_4 "ramp_fe_3 = 3.15e-06"]
    write $folder window_twice [before $clean loop_fe_5 "window_fe_5 = 1.5e-06"]
    write $folder count_charge_twice [concat $clean [list "count_charge = 2e-14"]]
    write $folder ramp_fe_0 [before $clean ramp_fe_1 "ramp_fe_0 = 0"]
    write $folder window_fe_17 [concat $clean [list "window_fe_17 = 1.5e-06"]]
    write $folder ramp_suffix [value $clean ramp_fe_7 7.35u]
    write $folder ramp_empty [replace $clean ramp_fe_16 "ramp_fe_16 ="]
    write $folder loop_nan [value $clean loop_fe_2 nan]
    write $folder ramp_amps_nan [value $clean ramp_amps NaN]
    write $folder ramp_inf [value $clean ramp_fe_16 inf]
    write $folder count_charge_overflow [value $clean count_charge 1e999]

    # front-end values that are not above zero, or loops not inside
    # their window
    write $folder ramp_amps_zero [value $clean ramp_amps 0]
    write $folder ramp_amps_negative [value $clean ramp_amps -2e-08]
    write $folder count_charge_zero [value $clean count_charge 0]
    write $folder count_charge_negative [value $clean count_charge -2e-14]
    write $folder window_zero [value $clean window_fe_6 0]
    write $folder window_negative [value $clean window_fe_6 -1.5e-06]
    write $folder charge_zero [value $clean ramp_fe_16 0]
    write $folder charge_negative [value $clean ramp_fe_16 -1.68e-05]
    write $folder loop_negative [value $clean loop_fe_10 -1e-08]
    write $folder loop_other_negative [value $clean loop_other_fe_10 -1e-08]
    write $folder loop_at_window [value $clean loop_fe_3 1.5e-06]
    write $folder loop_beyond_window [value $clean loop_fe_3 1.6e-06]
    write $folder loop_other_beyond_window [value $clean loop_other_fe_12 1.6e-06]
    write $folder fe_step_zero [value $clean drop_fe_1 [volts [dict get $cases::front fe_idle]]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    cases::main [expr {[llength $argv] ? [lindex $argv 0] : [file dirname [file normalize [info script]]]}]
}
