#!/usr/bin/env tclsh
# ------------------------------------------------------------------
# pattern.tcl   row weights and pattern errors of cim_array
# ------------------------------------------------------------------

# A read expects the sum of the weights of the rows in its mask rather
# than the number of those rows. The weights are in units of the mean
# single-row drop. The counts of the set and clear reads are in units
# of the full read over 16, because one count of a read with eight or
# sixteen active rows drops RBL by up to 6% more than a row alone (ff),
# and the full read, with every row active, carries the same gain. The
# reader is shared with standby_wake.tcl.
#
# The front-end figures take the charge of a count from the ramp after
# fe_0: a bench current of ramp_amps for ramp_fe_k takes RBL from the
# level of count 0 down to the level of count k, and counts 0 and 16
# are the end points of the straight line the other counts are held to.

source [file join [file dirname [file normalize [info script]]] .. sizing spice.tcl]

namespace eval pattern {
    variable title "* held RBL drops, V"
    variable rows 16
    variable sets 8

    # A read is an error once its count lies more than this far from
    # the count it expects
    variable limit 0.5
}

proc pattern::names {} {
    variable rows
    variable sets
    set reads {ref}
    for {set i 0} {$i < $rows} {incr i} {
        lappend reads row_$i
    }
    lappend reads full zero_idle zero_all pattern_idle offset_one offset_zero
    for {set k 0} {$k <= $rows} {incr k} {
        lappend reads fe_$k
    }
    set counted {}
    for {set k 0} {$k < $sets} {incr k} {
        lappend counted set_$k clear_$k
    }
    return [list [concat $reads $counted] $counted]
}

# Lines of the front end that are neither drops nor counts
proc pattern::front_names {} {
    variable rows
    set names {}
    for {set k 0} {$k <= $rows} {incr k} {
        lappend names window_fe_$k loop_fe_$k loop_other_fe_$k
    }
    lappend names ramp_amps count_charge ramp_offset_one ramp_offset_zero
    for {set k 1} {$k <= $rows} {incr k} {
        lappend names ramp_fe_$k
    }
    return $names
}

# ------------------------------ input -----------------------------

# Drop of one line as a finite double
proc pattern::volts {text where owner} {
    if {![regexp $spice::number $text]} {
        error "$owner: $where: not a number: $text"
    }
    set value [expr {double($text)}]
    if {$value in {Inf -Inf}} {
        error "$owner: $where: value out of range: $text"
    }
    return $value
}

# Expected count or mask of one line as a whole number
proc pattern::whole {name text where owner} {
    if {![regexp {^(0|[1-9][0-9]*)$} $text]} {
        error "$owner: $where: $name $text is not a whole number of zero or more"
    }
    return $text
}

proc pattern::ones {mask} {
    set count 0
    for {} {$mask} {set mask [expr {$mask >> 1}]} {
        incr count [expr {$mask & 1}]
    }
    return $count
}

# Drops of 'reads', with the expected count and mask of each read in
# 'counted' and the finite number of each line in 'others', from a file
# whose first line is the title
proc pattern::read {path owner reads counted {others {}}} {
    variable title
    variable rows
    set text [spice::read_text $path $owner]
    set lines [split [string trimright $text] \n]

    set first [string trim [lindex $lines 0]]
    if {$first ne $title} {
        error "$owner: $path line 1: not the title '$title': $first"
    }

    set seen {}
    set drops {}
    set expects {}
    set masks {}
    set values {}
    set index 1
    foreach line [lrange $lines 1 end] {
        incr index
        set where "$path line $index"
        if {[string trim $line] eq ""} {
            error "$owner: $where is blank"
        }
        if {![regexp {^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$} $line -> name field]} {
            error "$owner: $where: not a line 'name = value': [string trim $line]"
        }
        if {[dict exists $seen $name]} {
            error "$owner: $where: $name given twice, first on line [dict get $seen $name]"
        }
        dict set seen $name $index

        if {[regexp {^drop_(\w+)$} $name -> read] && $read in $reads} {
            dict set drops $read [volts $field $where $owner]
        } elseif {[regexp {^expect_(\w+)$} $name -> read] && $read in $counted} {
            dict set expects $read [whole $name $field $where $owner]
        } elseif {[regexp {^mask_(\w+)$} $name -> read] && $read in $counted} {
            set mask [whole $name $field $where $owner]
            if {$mask >> $rows} {
                set bit $rows
                while {$mask >> ($bit + 1)} {
                    incr bit
                }
                error "$owner: $where: $name $mask sets bit $bit, beyond row [expr {$rows - 1}]"
            }
            dict set masks $read $mask
        } elseif {$name in $others} {
            dict set values $name [volts $field $where $owner]
        } else {
            error "$owner: $where: unknown name $name"
        }
    }

    # presence and pairing
    foreach read $reads {
        if {![dict exists $drops $read]} {
            error "$owner: $path holds no drop_$read"
        }
    }
    foreach name $others {
        if {![dict exists $values $name]} {
            error "$owner: $path holds no $name"
        }
    }
    foreach read $counted {
        foreach {kind table} [list expect $expects mask $masks] {
            if {![dict exists $table $read]} {
                error "$owner: $path holds drop_$read but no ${kind}_$read"
            }
        }
        set expected [dict get $expects $read]
        set mask [dict get $masks $read]
        set ones [ones $mask]
        if {$expected != $ones} {
            error "$owner: $path line [dict get $seen expect_$read]: expect_$read $expected, but mask_$read $mask has $ones [expr {$ones == 1 ? "bit" : "bits"}] set"
        }
    }

    return [dict create drops $drops expects $expects masks $masks values $values lines $seen]
}

# ---------------------------- figures -----------------------------

proc pattern::measure {path} {
    variable rows
    variable limit
    lassign [names] reads counted
    set input [read $path pattern $reads $counted [front_names]]
    set drops [dict get $input drops]

    # row weights
    set ref [dict get $drops ref]
    set singles {}
    for {set i 0} {$i < $rows} {incr i} {
        lappend singles [expr {[dict get $drops row_$i] - $ref}]
    }
    set unit [expr {[tcl::mathop::+ {*}$singles] / double($rows)}]
    if {$unit <= 0} {
        error "pattern: $path: mean single-row drop of [format %.4f [expr {$unit * 1e3}]] mV is not above zero"
    }
    set weights [lmap single $singles {expr {$single / $unit}}]
    set spread [expr {[tcl::mathfunc::max {*}$weights] - [tcl::mathfunc::min {*}$weights]}]

    set share [expr {([dict get $drops zero_all] - [dict get $drops zero_idle]) / $unit}]

    # counts of the set and clear reads
    set full [expr {([dict get $drops full] - $ref) / double($rows)}]
    if {$full <= 0} {
        error "pattern: $path: full read less ref of [format %.4f [expr {$full * $rows * 1e3}]] mV is not above zero"
    }
    set idle [dict get $drops pattern_idle]
    set errors 0
    set worst 0.0
    foreach read $counted {
        set count [expr {([dict get $drops $read] - $idle) / $full}]
        set mask [dict get $input masks $read]
        set expected 0.0
        for {set i 0} {$i < $rows} {incr i} {
            if {($mask >> $i) & 1} {
                set expected [expr {$expected + [lindex $weights $i]}]
            }
        }
        set miss [expr {abs($count - $expected)}]
        if {$miss > $limit} {
            incr errors
        }
        set worst [expr {max($worst, $miss)}]
    }

    set figures [dict create unit_mv [format %.4f [expr {$unit * 1e3}]]]
    dict set figures read_gain [format %.4f [expr {$full / $unit}]]
    for {set i 0} {$i < $rows} {incr i} {
        dict set figures weight_$i [format %.4f [lindex $weights $i]]
    }
    dict set figures weight_spread        [format %.4f $spread]
    dict set figures zero_share_counts    [format %.4f $share]
    dict set figures pattern_errors       $errors
    dict set figures pattern_worst_counts [format %.4f $worst]
    return [dict merge $figures [front $path $input]]
}

# Value of one line that must be above zero
proc pattern::positive {path input name} {
    set value [dict get $input values $name]
    if {$value <= 0} {
        error "pattern: $path line [dict get $input lines $name]: $name $value is not above zero"
    }
    return $value
}

# Charge, loop, offset and drift figures of the front end
proc pattern::front {path input} {
    variable rows
    set drops [dict get $input drops]
    set values [dict get $input values]
    set lines [dict get $input lines]

    # charge of each count
    set amps [positive $path $input ramp_amps]
    set design [positive $path $input count_charge]
    set charges {0.0}
    for {set k 1} {$k <= $rows} {incr k} {
        lappend charges [expr {$amps * [dict get $values ramp_fe_$k]}]
    }
    set count [expr {[lindex $charges end] / double($rows)}]
    if {$count <= 0} {
        error "pattern: $path line [dict get $lines ramp_fe_$rows]: charge to count $rows of [format %.4f [expr {$count * $rows * 1e15}]] fC is not above zero"
    }
    set inl 0.0
    for {set k 0} {$k <= $rows} {incr k} {
        set inl [expr {max($inl, abs([lindex $charges $k] - $k * $count) / $count)}]
    }

    # loop delay against the window, read by read
    set share -1.0
    for {set k 0} {$k <= $rows} {incr k} {
        set window [positive $path $input window_fe_$k]
        foreach name [list loop_fe_$k loop_other_fe_$k] {
            set loop [dict get $values $name]
            set where "$path line [dict get $lines $name]"
            if {$loop < 0} {
                error "pattern: $where: $name of [format %.3f [expr {$loop * 1e9}]] ns is negative"
            }
            if {$loop >= $window} {
                error "pattern: $where: $name of [format %.3f [expr {$loop * 1e9}]] ns is not shorter than window_fe_$k of [format %.3f [expr {$window * 1e9}]] ns"
            }
        }
        set ratio [expr {[dict get $values loop_fe_$k] / $window}]
        if {$ratio > $share} {
            set share $ratio
            set worst $k
        }
    }

    # weight offset and drift of one row
    set offset [expr {$amps * ([dict get $values ramp_offset_one] - [dict get $values ramp_offset_zero]) / $count}]
    set step [expr {[dict get $drops fe_1] - [dict get $drops fe_0]}]
    if {$step <= 0} {
        error "pattern: $path: drop_fe_1 less drop_fe_0 of [format %.4f [expr {$step * 1e3}]] mV is not above zero"
    }
    set drift [expr {([dict get $drops row_0] - [dict get $drops ref]) / $step - 1}]

    set figures [dict create]
    dict set figures charge_fc            [format %.4f [expr {$count * 1e15}]]
    dict set figures charge_ratio         [format %.4f [expr {$count / $design}]]
    dict set figures front_inl_counts     [format %.4f $inl]
    dict set figures loop_share           [format %.4f $share]
    dict set figures loop_ns              [format %.3f [expr {[dict get $values loop_fe_$worst] * 1e9}]]
    dict set figures loop_other_ns        [format %.3f [expr {[dict get $values loop_other_fe_$worst] * 1e9}]]
    dict set figures window_ns            [format %.3f [expr {[dict get $values window_fe_$worst] * 1e9}]]
    dict set figures weight_offset_counts [format %.4f $offset]
    dict set figures read_drift           [format %.4f $drift]
    return $figures
}

# ------------------------------ main ------------------------------

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    spice::post pattern pattern::measure pattern.txt $argv
}
