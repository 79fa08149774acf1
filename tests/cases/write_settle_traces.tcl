#!/usr/bin/env tclsh
# ------------------------------------------------------------------
# write_settle_traces.tcl   synthetic wrdata traces of the write_settle tests
# ------------------------------------------------------------------

namespace eval traces {
    variable columns {time v(wwl_ws) v(qws1) v(qbws1) v(qws0) v(qbws0) v(vdd_ws)}

    # times in us
    variable start 1.005
    variable stop  401.0
    variable step  10.0
}

# --------------------------- waveforms ----------------------------

# WWL rises from 1 us to 1.01 us, so it crosses half the supply at
# 'start', and falls from 21.01 us to 21.02 us
proc traces::word_line {supply} {
    return [list 0 0 1 0 1.01 $supply 21.01 $supply 21.02 0]
}

proc traces::falling {supply} {
    variable start
    return [list 0 $supply $start $supply [expr {$start + 10}] 0]
}

# The rising node passes between 5 mV outside and 5 mV inside the band
# edge (the supply less 10 mV) in the 10 us around each crossing, and
# enters and leaves the band in turn. A node without crossings creeps
# to 30 mV below the supply at 300 us and never enters the band.
proc traces::rising {supply crossings} {
    variable start
    variable stop
    set outside [expr {$supply - 0.015}]
    set inside  [expr {$supply - 0.005}]

    if {![llength $crossings]} {
        return [list 0 0 $start 0 300 [expr {$supply - 0.03}] $stop [expr {$supply - 0.02}]]
    }

    set points [list 0 0 $start 0]
    set from $outside
    set to $inside
    foreach crossing $crossings {
        lappend points [expr {$start + $crossing - 5}] $from [expr {$start + $crossing + 5}] $to
        lassign [list $to $from] from to
    }
    lappend points $stop $supply
    return $points
}

# Level at 'time' of a piecewise-linear wave given in us. The
# interpolation runs in seconds and is clamped at ground, so a falling
# node ends at exactly 0 V and not a rounding step below it.
proc traces::level {points time} {
    set before ""
    foreach {point value} $points {
        set point [expr {$point / 1e6}]
        if {$time <= $point} {
            if {$before eq ""} {
                return $value
            }
            return [expr {max(0.0, $level + ($value - $level) * ($time - $before) / ($point - $before))}]
        }
        set before $point
        set level $value
    }
    return $level
}

# ----------------------------- lines ------------------------------

proc traces::header {names} {
    set line " "
    foreach name $names {
        append line [format %-16s $name]
    }
    return $line
}

proc traces::row {fields} {
    return " [join $fields {  }]"
}

# Header and rows of one trace: a sample every 10 us to 400 us, one at
# 401 us and one at every corner of the waves
proc traces::trace {supply w1 w0 {wwl ""}} {
    variable columns
    variable stop
    variable step
    if {$wwl eq ""} {
        set wwl [word_line $supply]
    }
    set waves [list $wwl [falling $supply] [rising $supply $w1] [rising $supply $w0] \
        [falling $supply] [list 0 $supply]]

    set times {}
    for {set index 0} {$index * $step <= $stop} {incr index} {
        lappend times [expr {$index * $step}]
    }
    lappend times $stop
    foreach wave $waves {
        foreach {point value} $wave {
            lappend times $point
        }
    }

    set lines [list [header $columns]]
    foreach time [lsort -real -unique $times] {
        set seconds [expr {$time / 1e6}]
        set fields [list [format %.8e $seconds]]
        foreach wave $waves {
            lappend fields [format %.8e [level $wave $seconds]]
        }
        lappend lines [row $fields]
    }
    return $lines
}

proc traces::write {folder name lines} {
    set channel [open [file join $folder write_settle_$name.txt] w]
    puts $channel [join $lines \n]
    close $channel
}

# ------------------------------ main ------------------------------

if {[llength $argv] != 1} {
    puts stderr "usage: tclsh write_settle_traces.tcl FOLDER"
    exit 2
}
set folder [lindex $argv 0]
file mkdir $folder

# Band crossings of the rising node of each write, in us after WWL
# crosses half the supply
set cases {
    past_bound     0.4    {50.1}        {30}
    inside_bound   0.4    {49.9}        {30}
    w1_larger      0.4    {120}         {80}
    w0_larger      0.4    {80}          {120}
    dip            0.4    {40 95 150}   {60}
    never_settles  0.4    {60}          {}
    supply_column  0.45   {70}          {90}
}
foreach {name supply w1 w0} $cases {
    traces::write $folder $name [traces::trace $supply $w1 $w0]
}

# Malformed cases, edited from w1_larger
set good [traces::trace 0.4 {120} {80}]

traces::write $folder empty {""}
traces::write $folder header_only [lrange $good 0 0]

set lines $good
lset lines 0 [traces::header {time v(wwl_ws) v(qbws1) v(qws1) v(qws0) v(qbws0) v(vdd_ws)}]
traces::write $folder swapped_header $lines

# a letter for a digit on line 12
set lines $good
set fields [regexp -all -inline {\S+} [lindex $lines 11]]
lset fields 3 [string range [lindex $fields 3] 0 end-1]l
lset lines 11 [traces::row $fields]
traces::write $folder not_a_number $lines

# no supply column on line 16
set lines $good
set fields [regexp -all -inline {\S+} [lindex $lines 15]]
lset lines 15 [traces::row [lrange $fields 0 end-1]]
traces::write $folder short_line $lines

# line 21 repeats line 20
set lines $good
lset lines 20 [lindex $lines 19]
traces::write $folder time_repeats $lines

traces::write $folder wwl_never_rises [traces::trace 0.4 {120} {80} {0 0}]
traces::write $folder wwl_starts_high [traces::trace 0.4 {120} {80} {0 0.4 21.01 0.4 21.02 0}]
