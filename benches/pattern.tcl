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
    lappend reads full zero_idle zero_all pattern_idle
    set counted {}
    for {set k 0} {$k < $sets} {incr k} {
        lappend counted set_$k clear_$k
    }
    return [list [concat $reads $counted] $counted]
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
# 'counted', from a file whose first line is the title
proc pattern::read {path owner reads counted} {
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

    return [dict create drops $drops expects $expects masks $masks lines $seen]
}

# ---------------------------- figures -----------------------------

proc pattern::measure {path} {
    variable rows
    variable limit
    lassign [names] reads counted
    set input [read $path pattern $reads $counted]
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
    return $figures
}

# ------------------------------ main ------------------------------

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    spice::post pattern pattern::measure pattern.txt $argv
}
