#!/usr/bin/env tclsh
# ------------------------------------------------------------------
# standby_wake_cases.tcl   writes the standby_wake_*.txt cases
# ------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] line_edits.tcl]
namespace import edits::find edits::replace edits::value edits::remove edits::before

namespace eval cases {
    variable title "* held RBL drops, V"

    # weights one on the odd rows, as in the deck
    variable mask  43690
    variable ones  8

    # drops in V
    variable idle  0.0004
    variable unit  0.0152
}

# ----------------------------- drops ------------------------------

proc cases::volts {value} {
    return [format %.9g $value]
}

# Lines of one file whose first read after wake lies 'moved' counts
# off the read before standby, with 'scale' on the drop of one count
proc cases::lines {moved {scale 1.0}} {
    variable title
    variable mask
    variable ones
    variable idle
    set unit [expr {$cases::unit * $scale}]
    set before [expr {$idle + $ones * $unit}]
    return [list $title \
        "drop_before_idle = [volts $idle]" \
        "drop_before_set = [volts $before]" \
        "expect_before_set = $ones" \
        "mask_before_set = $mask" \
        "drop_after_set = [volts [expr {$before + $moved * $unit}]]" \
        "expect_after_set = $ones" \
        "mask_after_set = $mask"]
}

# ------------------------------ main ------------------------------

proc cases::write {folder name lines} {
    edits::write [file join $folder standby_wake_$name.txt] $lines
}

proc cases::main {folder} {
    set clean [lines 0.1]
    write $folder clean $clean

    # first read after wake at the error bound
    write $folder past_high [lines 0.501]
    write $folder inside_high [lines 0.499]
    write $folder past_low [lines -0.501]
    write $folder inside_low [lines -0.499]

    # masks and counts
    write $folder masks_differ [value $clean mask_after_set 21845]
    write $folder expect_not_ones [value $clean expect_before_set 7]
    write $folder mask_bit_16 [value $clean mask_after_set [expr {43690 + 65536}]]
    write $folder expect_fractional [value $clean expect_after_set 8.5]
    write $folder unit_negative [lines 0.1 -0.25]
    set none [value [value $clean expect_before_set 0] mask_before_set 0]
    write $folder expect_zero [value [value $none expect_after_set 0] mask_after_set 0]

    # missing lines
    foreach name {drop_before_idle drop_before_set drop_after_set expect_after_set mask_before_set} {
        write $folder missing_$name [remove $clean $name]
    }

    # garbled lines
    write $folder empty {}
    write $folder no_title [lrange $clean 1 end]
    write $folder blank_line [before $clean drop_after_set ""]
    write $folder unparsed [replace $clean drop_before_set [string map {" = " " "} [lindex $clean [find $clean drop_before_set]]]]
    write $folder not_a_number [value $clean drop_after_set 0.l2352]
    write $folder nan [value $clean drop_after_set nan]
    write $folder overflow [value $clean drop_before_idle -1e999]
    write $folder name_twice [replace $clean drop_after_set "drop_before_set = 0.12352"]
    write $folder unknown_name [before $clean drop_after_set "drop_standby = 0.0003"]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    cases::main [expr {[llength $argv] ? [lindex $argv 0] : [file dirname [file normalize [info script]]]}]
}
