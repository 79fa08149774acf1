# ------------------------------------------------------------------
# benchmark.tcl   one deck per corner against one run per point
# ------------------------------------------------------------------

namespace eval benchmark {
    variable corners {tt ss ff}
    variable devices {{nfet 1.26 1.00} {pfet 0.42 0.35}}
    variable drain   0.40
    variable step    0.05

    # sizes of one on-demand deck: the write devices and the pull-down
    # of the sized cell
    variable ondemand_sizes {{nfet 2.835 1.000} {nfet 0.600 0.220}}
}

# Device lines of the subset, single devices only
proc benchmark::lines {} {
    variable devices
    variable drain
    set lines [list "vgate gn 0 0" "egate gp 0 gn 0 -1"]
    foreach device $devices {
        lassign $device kind w l
        lappend lines {*}[lrange [characterise::devices $kind $w $l $drain] 0 2]
    }
    return $lines
}

proc benchmark::names {} {
    variable devices
    variable drain
    set names {}
    foreach device $devices {
        lassign $device kind w l
        lappend names [lindex [characterise::columns [characterise::tag $kind $w $l $drain]] 0]
    }
    return $names
}

# One deck per corner that sweeps the subset
proc benchmark::batch {root corner} {
    variable step
    set lines [lines]
    lappend lines "" ".control" "dc vgate 0 $characterise::gate_top $step"
    lappend lines "set wr_singlescale" "set wr_vecnames" "option numdgt=7"
    lappend lines "wrdata subset.txt [join [names]]"
    lappend lines "let points = length(v(gn))" "print points" ".endc"
    return [spice::prepare [file join $root batch $corner] [join $lines \n] $corner gmin $characterise::gmin]
}

# One deck per corner, device and gate point, each with an operating point
proc benchmark::point {root corner index gate} {
    set lines [lines]
    set lines [lreplace $lines 0 0 "vgate gn 0 $gate"]
    set name [lindex [names] $index]
    lappend lines "" ".control" "op" "let current = abs($name)" "print current" ".endc"
    return [spice::prepare [file join $root point $corner d${index}_$gate] [join $lines \n] $corner gmin $characterise::gmin]
}

proc benchmark::elapsed {folders jobs} {
    set start [clock milliseconds]
    spice::run_all $folders $jobs
    return [expr {([clock milliseconds] - $start) / 1000.0}]
}

# Times of the three methods and the largest disagreement of the two
# that share the subset
proc benchmark::run {root jobs} {
    variable corners
    variable devices
    variable step
    variable ondemand_sizes
    file delete -force $root

    set full {}
    foreach corner $corners {
        lappend full [characterise::prepare [file join $root full] $corner]
    }
    set batch {}
    foreach corner $corners {
        lappend batch [batch $root $corner]
    }
    set points {}
    foreach corner $corners {
        for {set index 0} {$index < [llength $devices]} {incr index} {
            foreach gate [characterise::gates $step] {
                lappend points [list $corner $index $gate [point $root $corner $index $gate]]
            }
        }
    }

    set full_s [elapsed $full $jobs]
    set batch_s [elapsed $batch $jobs]
    set point_s [elapsed [lmap entry $points {lindex $entry 3}] $jobs]

    # one on-demand deck of the cell's write size per corner, and the
    # sizing end to end, each from an empty cache
    set saved [list $ondemand::cache $ondemand::jobs]
    set ondemand::jobs $jobs
    set ondemand_s {}
    foreach corner $corners {
        set ondemand::cache [file join $root ondemand]
        set start [clock milliseconds]
        ondemand::complete [dict create $corner {}] {} $ondemand_sizes
        lappend ondemand_s ondemand_${corner}_s [format %.1f [expr {([clock milliseconds] - $start) / 1000.0}]]
    }
    set ondemand::cache [file join $root size]
    set tables {}
    foreach corner {tt ss ff} {
        dict set tables $corner [fit::read_table [euclase::path results/fits/$corner.txt]]
    }
    set start [clock milliseconds]
    set sized [size::search $tables]
    set size_s [expr {([clock milliseconds] - $start) / 1000.0}]
    set decks [llength [glob -nocomplain -directory [file join $root size tt] *.txt]]
    lassign $saved ondemand::cache ondemand::jobs

    # both methods must give the same currents
    set gates [characterise::gates $step]
    set swept {}
    foreach corner $corners {
        set folder [file join $root batch $corner]
        spice::expect $folder points
        dict set swept $corner [characterise::read_columns [file join $folder subset.txt] $gates]
    }
    set worst 0.0
    foreach entry $points {
        lassign $entry corner index gate folder
        set single [dict get [spice::expect $folder current] current]
        set name [lindex [names] $index]
        if {![dict exists $swept $corner $name]} {
            error "benchmark: the batch run of $corner has no $name"
        }
        set value [expr {abs([lindex [dict get $swept $corner $name] [lsearch -exact $gates $gate]])}]
        set difference [expr {abs($single - $value) / max(abs($value), 1e-30)}]
        set worst [expr {max($worst, $difference)}]
    }

    set grid [characterise::grid]
    set sweep_points [expr {[llength $corners] * [llength [characterise::tags $grid]] * 2 * [llength [characterise::gates]]}]
    set per_point [expr {$point_s / [llength $points]}]
    return [dict create \
        jobs               $jobs \
        subset_points      [llength $points] \
        full_s             [format %.1f $full_s] \
        batch_s            [format %.1f $batch_s] \
        point_s            [format %.1f $point_s] \
        subset_ratio       [format %.1f [expr {$point_s / $batch_s}]] \
        full_sweep_points  $sweep_points \
        full_point_s       [format %.0f [expr {$per_point * $sweep_points}]] \
        full_ratio         [format %.0f [expr {$per_point * $sweep_points / $full_s}]] \
        largest_difference [format %.2e $worst] \
        ondemand_sizes     [llength $ondemand_sizes] \
        ondemand_points    [expr {[llength $ondemand_sizes] * [llength $characterise::drains] * 2 * [llength [characterise::gates]]}] \
        ondemand_point_s   [format %.0f [expr {$per_point * [llength $ondemand_sizes] * [llength $characterise::drains] * 2 * [llength [characterise::gates]]}]] \
        size_s             [format %.1f $size_s] \
        size_steps         [llength [dict get $sized steps]] \
        size_entries       $decks {*}$ondemand_s]
}
