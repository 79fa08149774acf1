#!/usr/bin/env tclsh
# ------------------------------------------------------------------
# array_decks.tcl   writes the pattern and standby_wake decks
# ------------------------------------------------------------------

# Usage: tclsh benches/array_decks.tcl ?FOLDER? ?LARGEST_STEP?
# Both decks drive cim_array through its ports with piecewise-linear
# sources built from one schedule of writes and reads, so the times of
# every edge are kept here and typed out into the decks.

source [file join [file dirname [file normalize [info script]]] .. sizing netlist.tcl]

namespace eval decks {
    variable rows 16
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # Times in us at tt, each multiplied by pace in the deck (below).
    # PRE is high except from just after the start of a read to its
    # sample. A write holds WCLK high for write_high and takes
    # write_period in all. WWL falls through the row driver's 0.84/0.15
    # nfet, which takes about 30 us at ss, so D and the row selects only
    # change at the start of a period. A read starts no sooner than
    # write_wait after the rise of the last write's WCLK, the stated
    # write-to-read wait, which covers the cell's 50 us settling bound.
    # START rises start_at into a read and is held start_width, longer
    # than the replica latch takes to set at ss. The window then ends on
    # its own, before the sample at every corner. A read with a ramp
    # sinks ramp_amps from RBL for ramp after its sample, and the read
    # after it gets ramp_precharge more, as RBL starts near VSS.
    variable timing {
        edge          0.1
        write_setup   2
        write_high    25
        write_period  60
        write_wait    60
        precharge     2
        start_at      7
        start_width   10
        sample        32
        read_period   39
        ramp          30
        ramp_precharge 10
        settle_wait   400
        standby       200
        standby_settle 20
        wake          20
    }

    # The schedule is written for the bench's unit stack at tt, which
    # carries pace_na. The deck multiplies every time by pace, the
    # larger of one and pace_na over the unit current that it measures,
    # so that a slow corner keeps the same schedule on a longer scale.
    # At ss the pfets of the latch and precharge are slower than the
    # cell by much more than at tt, which the times above allow for.
    variable pace_na 1.82

    variable signals {}
    variable levels {}
    variable reads {}
    variable now 0.0
    variable last_write -1e9
    variable clock pace
}

proc decks::span {name} {
    variable timing
    return [dict get $timing $name]
}

# ----------------------------- schedule ---------------------------

proc decks::reset {names {extra RAMP}} {
    variable signals
    variable levels
    variable reads
    variable now
    variable last_write
    set signals {}
    set levels {}
    set reads {}
    set now 1.0
    set last_write -1e9
    foreach name [concat $names $extra] {
        set level [expr {$name eq "PRE"}]
        dict set signals $name [list 0 $level]
        dict set levels $name $level
    }
}

# A step of one signal at time t (us) to level 0 or 1
proc decks::set_level {name t level} {
    variable signals
    variable levels
    if {[dict get $levels $name] == $level} {
        return
    }
    set old [dict get $levels $name]
    set end [expr {$t + [span edge]}]
    dict lappend signals $name $t $old $end $level
    dict set levels $name $level
}

proc decks::bits {word} {
    variable rows
    set result {}
    for {set i 0} {$i < $rows} {incr i} {
        lappend result [expr {($word >> $i) & 1}]
    }
    return $result
}

# Write data to every row whose bit is set in rowmask
proc decks::write {data rowmask} {
    variable now
    variable last_write
    set start $now
    set_level D $start $data
    set i 0
    foreach bit [bits $rowmask] {
        set_level ROW$i $start $bit
        incr i
    }
    set rise [expr {$start + [span write_setup]}]
    set_level WCLK $rise 1
    set_level WCLK [expr {$rise + [span write_high]}] 0
    set last_write $rise
    set now [expr {$start + [span write_period]}]
}

# One read with the inputs of inmask, sampled at the end of its window.
# With ramp 1 the bench then sinks ramp_amps from RBL for the time ramp
# before the precharge.
proc decks::sense {name inmask {expected ""} {mask ""} {ramp 0}} {
    variable now
    variable last_write
    variable reads
    set earliest [expr {$last_write + [span write_wait]}]
    if {$now < $earliest} {
        set now $earliest
    }
    set start $now
    set i 0
    foreach bit [bits $inmask] {
        set_level IN$i $start $bit
        incr i
    }
    set_level PRE [expr {$start + [span precharge]}] 0
    set window [expr {$start + [span start_at]}]
    set_level START $window 1
    set_level START [expr {$window + [span start_width]}] 0
    set sample [expr {$start + [span sample]}]
    set tail 0
    set extra 0
    if {$ramp} {
        set_level RAMP $sample 1
        set tail [span ramp]
        set extra [span ramp_precharge]
        set_level RAMP [expr {$sample + $tail}] 0
    }
    set_level PRE [expr {$sample + $tail + 0.5}] 1
    lappend reads [list $name $sample $window $expected $mask]
    set now [expr {$start + [span read_period] + $tail + $extra}]
}

# Time from the rise of the last write's WCLK to the start of the next
# read
proc decks::since_write {} {
    variable now
    variable last_write
    return [expr {$now - $last_write}]
}

proc decks::wait {span} {
    variable now
    set now [expr {$now + $span}]
}

# A signal as a pwl source, its times multiplied by pace, levels 0 and 1
# scaled to vdd, or for RAMP a current source of 0 and ramp_amps
proc decks::pwl {name} {
    variable signals
    set high [expr {$name eq "RAMP" ? "{ramp_amps}" : "{vdd}"}]
    set points {}
    foreach {t level} [dict get $signals $name] {
        lappend points [format "{%.3fu*pace}" $t] [expr {$level ? $high : "0"}]
    }
    if {$name eq "RAMP"} {
        set lines [list "iramp rbl 0 pwl("]
    } else {
        set lines [list "v[string tolower $name] [string tolower $name] 0 pwl("]
    }
    foreach {t v} $points {
        lappend lines "+ $t $v"
    }
    lappend lines "+ )"
    return [join $lines \n]
}

proc decks::sources {names} {
    set result {}
    foreach name $names {
        lappend result [pwl $name]
    }
    return [join $result \n]
}

proc decks::port_names {} {
    variable rows
    set names {}
    for {set i 0} {$i < $rows} {incr i} {
        lappend names IN$i
    }
    for {set i 0} {$i < $rows} {incr i} {
        lappend names ROW$i
    }
    return [concat $names {D WCLK PRE START STANDBY}]
}

# The array, and the replica whose window drives its switches
proc decks::instance {} {
    set nets [lmap name [port_names] {string tolower $name}]
    set nets [lsearch -all -inline -not -exact $nets start]
    return [join [list \
        "xdut rbl ftrr winbuf [join $nets] vdd 0 cim_array" \
        "xrep start pre standby winbuf ftrr vdd 0 cim_replica"] \n]
}

# Every cell starts at weight zero (Q high)
proc decks::initial {} {
    variable rows
    set lines {}
    for {set i 0} {$i < $rows} {incr i} {
        lappend lines ".ic v(xdut.q$i)={vdd} v(xdut.qb$i)=0"
    }
    return [join $lines \n]
}

# A copy of the cell's read stack, M9 over M8 at the sizes of the
# sizes file, with both gates at VDD
proc decks::unit_stack {} {
    variable root
    set sizes [netlist::read_sizes [file join $root cells bitcell9t.sizes.tcl]]
    set lines {}
    foreach {device drain source} {M9 unit_top unit_mid M8 unit_mid 0} {
        set size [dict get $sizes $device]
        lappend lines [format "xunit_%s %s vdd %s 0 sky130_fd_pr__nfet_01v8 w=%.3f l=%.3f" \
            [string tolower $device] $drain $source [dict get $size w] [dict get $size l]]
    }
    return $lines
}

proc decks::banner {file words} {
    set rule "* [string repeat - 66]"
    return [join [list $rule [format "* %-18s %s" $file $words] $rule \
        "* Generated by benches/array_decks.tcl. Run it again rather than" \
        "* editing this file."] \n]
}

# A time of the schedule (us at tt) as a control-script vector named
# 'name', in seconds on the deck's pace, or for the column deck the
# moment at which its clock passes that time
proc decks::timed {name t} {
    variable clock
    if {$clock eq "tau"} {
        return "meas tran $name when v(tau)=[format %.3f $t] rise=1"
    }
    return "let $name = [format %.3f $t]e-6 * \$pace"
}

# Measures of the drops of every read, echoed to a file as name = volts
proc decks::read_measures {file} {
    variable reads
    set lines {}
    lappend lines "echo \"* held RBL drops, V\" > $file"
    lappend lines "let precharge_error_mv = 0"
    foreach read $reads {
        lassign $read name sample window expected mask
        lappend lines [timed at_start $window]
        lappend lines "meas tran start_$name find v(rbl) at=\$&at_start"
        lappend lines "let error = (supply - start_$name) * 1000"
        lappend lines "if error > precharge_error_mv" "  let precharge_error_mv = error" "end"
        lappend lines [timed at_sample $sample]
        lappend lines "meas tran level_$name find v(rbl) at=\$&at_sample"
        lappend lines "let drop_$name = supply - level_$name"
        lappend lines "echo \"drop_$name = \$&drop_$name\" >> $file"
        if {$expected ne ""} {
            lappend lines "echo \"expect_$name = $expected\" >> $file"
            lappend lines "echo \"mask_$name = $mask\" >> $file"
        }
    }
    lappend lines "print precharge_error_mv"
    return [join $lines \n]
}

proc decks::read_field {name index} {
    variable reads
    foreach read $reads {
        if {[lindex $read 0] eq $name} {
            return [lindex $read $index]
        }
    }
    error "decks: no read $name"
}

# Edge times of every RWL in one read, at half the supply
proc decks::skew_measures {name} {
    variable rows
    set lines {}
    lappend lines [timed at_start [read_field $name 2]]
    lappend lines "let first_rise = 1"
    lappend lines "let last_rise = 0"
    lappend lines "let first_fall = 1"
    lappend lines "let last_fall = 0"
    lappend lines "let least_width = 1"
    lappend lines "let most_width = 0"
    for {set i 0} {$i < $rows} {incr i} {
        lappend lines "meas tran rise_$i when v(xdut.rwl$i)=\$&half rise=1 td=\$&at_start"
        lappend lines "meas tran fall_$i when v(xdut.rwl$i)=\$&half fall=1 td=\$&at_start"
        lappend lines "let width_$i = fall_$i - rise_$i"
        foreach {edge limit test} {rise first_rise < rise last_rise > fall first_fall < fall last_fall >} {
            lappend lines "if ${edge}_$i $test $limit" "  let $limit = ${edge}_$i" "end"
        }
        lappend lines "if width_$i < least_width" "  let least_width = width_$i" "end"
        lappend lines "if width_$i > most_width" "  let most_width = width_$i" "end"
    }
    lappend lines "let rwl_rise_skew_ns = (last_rise - first_rise) * 1e9"
    lappend lines "let rwl_fall_skew_ns = (last_fall - first_fall) * 1e9"
    lappend lines "let rwl_skew_ns = rwl_rise_skew_ns"
    lappend lines "if rwl_fall_skew_ns > rwl_skew_ns" "  let rwl_skew_ns = rwl_fall_skew_ns" "end"
    lappend lines "let rwl_width_skew_ns = (most_width - least_width) * 1e9"
    lappend lines "let rwl_width_ns = (most_width + least_width) / 2 * 1e9"
    lappend lines "print rwl_rise_skew_ns rwl_fall_skew_ns rwl_skew_ns rwl_width_skew_ns rwl_width_ns"
    return [join $lines \n]
}

# Window and loop of every read whose name starts with 'prefix', from
# the replica's first RWL and the detector output DET. The window runs
# from the rise to the fall of that RWL at half the supply, and the
# loop from the fall of DET at half the supply to the fall of RWL.
# The loop is taken a second time between other levels (DET at 0.3 V,
# RWL at 0.1 V), as a check of the first.
proc decks::loop_measures {file prefix {replica xrep}} {
    variable reads
    set lines {}
    foreach read $reads {
        set name [lindex $read 0]
        if {![string match $prefix* $name]} {
            continue
        }
        lappend lines [timed at_start [lindex $read 2]]
        lappend lines "meas tran rep_rise_$name when v($replica.rwlr1)=\$&half rise=1 td=\$&at_start"
        lappend lines "meas tran rep_fall_$name when v($replica.rwlr1)=\$&half fall=1 td=\$&at_start"
        lappend lines "meas tran det_fall_$name when v($replica.det)=\$&half fall=1 td=\$&at_start"
        lappend lines "meas tran rep_low_$name when v($replica.rwlr1)=0.1 fall=1 td=\$&at_start"
        lappend lines "meas tran det_high_$name when v($replica.det)=0.3 fall=1 td=\$&at_start"
        lappend lines "let window_$name = rep_fall_$name - rep_rise_$name"
        lappend lines "let loop_$name = rep_fall_$name - det_fall_$name"
        lappend lines "let loop_other_$name = rep_low_$name - det_high_$name"
        foreach kind {window loop loop_other} {
            lappend lines "echo \"${kind}_$name = \$&${kind}_$name\" >> $file"
        }
    }
    return [join $lines \n]
}

# Times from the middle of the ramp's rising edge after a read: in the
# reads 'names' to RBL at 0.085 V, the comparator's threshold at tt,
# and after the read 'base' to the level that each read of 'levels'
# held, which gives the charge above that level
proc decks::ramp_measures {file names base levels} {
    set lines {}
    lappend lines "echo \"ramp_amps = \$&ramp_amps\" >> $file"
    lappend lines "echo \"count_charge = \$&count_charge\" >> $file"
    set half_edge [expr {[span edge] / 2}]
    foreach name $names {
        lappend lines [timed at_ramp [expr {[read_field $name 1] + $half_edge}]]
        lappend lines "meas tran ramp_end_$name when v(rbl)=0.085 fall=1 td=\$&at_ramp"
        lappend lines "let ramp_$name = ramp_end_$name - at_ramp"
        lappend lines "echo \"ramp_$name = \$&ramp_$name\" >> $file"
    }
    lappend lines [timed at_ramp [expr {[read_field $base 1] + $half_edge}]]
    foreach name $levels {
        lappend lines "meas tran ramp_end_$name when v(rbl)=\$&level_$name fall=1 td=\$&at_ramp"
        lappend lines "let ramp_$name = ramp_end_$name - at_ramp"
        lappend lines "echo \"ramp_$name = \$&ramp_$name\" >> $file"
    }
    return [join $lines \n]
}

# Parameters, sources, the array, the replica and the unit stack that
# sets the pace, up to the transient of length 'stop' (us at tt). The
# largest time step is a parameter, so that a run can halve it.
proc decks::head {stop largest_step} {
    variable pace_na
    set names [concat [port_names] RAMP]
    return [list \
        "" \
        ".param vdd=0.4" \
        ".param pace=1" \
        ".param ramp_amps=20n" \
        ".param count_charge=22.9f" \
        ".param largest_step=$largest_step" \
        ".csparam supply={vdd} ramp_amps={ramp_amps} count_charge={count_charge}" \
        ".csparam largest_step={largest_step}" \
        "" \
        "* ---------------------------- sources -----------------------------" \
        "" \
        "vvdd vdd 0 {vdd}" \
        [sources $names] \
        "" \
        "* ------------------------------ cells -----------------------------" \
        "" \
        [instance] \
        [initial] \
        "" \
        "* A unit stack of the bench sets the pace of the schedule." \
        "vunit unit_top 0 {vdd}" \
        {*}[unit_stack] \
        "" \
        "* ---------------------------- analysis ----------------------------" \
        "" \
        ".control" \
        "set num_threads=1" \
        "set noaskquit" \
        "let half = supply / 2" \
        "op" \
        "let unit_na = -i(vunit) * 1e9" \
        "let pace_value = $pace_na / unit_na" \
        "if pace_value < 1" "  let pace_value = 1" "end" \
        "print unit_na pace_value" \
        "alterparam pace = \$&pace_value" \
        "set pace = \"\$&pace_value\"" \
        "reset" \
        [timed stop_time $stop] \
    ]
}

# ------------------------------ pattern ---------------------------

# Four bit planes of the row number and their complements give every
# row a sequence of eight values that no other row has. A read with the
# inputs equal to the weights must find every one, and a read with the
# complement must find none, so a cell with the wrong value moves one
# of the two by a whole count whichever way it is wrong.
proc decks::pattern_schedule {} {
    variable rows
    reset [port_names]
    set all [expr {(1 << $rows) - 1}]

    # Rows alone, every weight one. The first reads wait settle_wait
    # after the write, because for about 500 us a read reads more than
    # later ones (3.5% at ss), the same for every row in the order read.
    # The first is a count 0 with a ramp, for the weight offset.
    write 1 $all
    wait [span settle_wait]
    set delay [since_write]
    sense offset_one 0 "" "" 1
    sense ref 0
    for {set i 0} {$i < $rows} {incr i} {
        sense row_$i [expr {1 << $i}]
    }
    sense full $all

    # Front end: count k with the inputs of rows 0 to k - 1, every
    # weight one, from 0 to 16 in order, all read more than 1 ms after
    # the write. The ramp after count 0 gives the charge that takes RBL
    # down to the level of each count.
    sense fe_0 0 "" "" 1
    for {set k 1} {$k <= $rows} {incr k} {
        sense fe_$k [expr {(1 << $k) - 1}]
    }

    # zeros written over ones, then a count 0 with a ramp at the same
    # time after the write as the one with every weight one
    write 0 $all
    sense zero_idle 0
    sense zero_all $all
    wait [expr {$delay - [since_write]}]
    sense offset_zero 0 "" "" 1

    set index 0
    for {set plane 0} {$plane < 4} {incr plane} {
        set word 0
        for {set i 0} {$i < $rows} {incr i} {
            if {($i >> $plane) & 1} {
                set word [expr {$word | (1 << $i)}]
            }
        }
        foreach weights [list $word [expr {$all ^ $word}]] {
            write 1 $weights
            write 0 [expr {$all ^ $weights}]
            if {$index == 0} {
                sense pattern_idle 0
            }
            set ones [llength [lsearch -all [bits $weights] 1]]
            sense set_$index $weights $ones $weights
            sense clear_$index [expr {$all ^ $weights}] 0 0
            incr index
        }
    }
}

proc decks::pattern_deck {largest_step} {
    variable now
    pattern_schedule
    set deck [list \
        "* pattern testbench" \
        [banner pattern.sp "write-and-read patterns and the front end of the column"] \
        {*}[head $now $largest_step] \
        "tran 0.1u \$&stop_time 0 \$&largest_step" \
        "" \
        "* drops of every read" \
        [read_measures pattern.txt] \
        "" \
        "* window and loop of the front-end reads" \
        [loop_measures pattern.txt fe_] \
        "" \
        "* Share of the window of count 16 from its start to the rise of the" \
        "* detector's sense node DN through half the supply" \
        [timed at_start [read_field fe_16 2]] \
        "meas tran sense_rise when v(xrep.dn)=\$&half rise=1 td=\$&at_start" \
        "let replica_share = (sense_rise - rep_rise_fe_16) / window_fe_16" \
        "print replica_share" \
        "" \
        "* ramps after the reads of count 0" \
        [ramp_measures pattern.txt {offset_one offset_zero} fe_0 [lmap k {1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16} {set k fe_$k}]] \
        "" \
        "* RWL edges with every input one" \
        [skew_measures full] \
        "" \
        "* Footer with sixteen rows reading, in the middle of the window of" \
        "* row 15, after the Y nodes have discharged and while RBL is still" \
        "* above 0.25 V at every corner." \
        "let footer_time = (rise_15 + fall_15) / 2" \
        "meas tran footer_level find v(ftrr) at=\$&footer_time" \
        "meas tran footer_rbl find v(rbl) at=\$&footer_time" \
        "let footer_drop_mv = footer_level * 1000" \
        "print footer_drop_mv footer_rbl" \
        ".endc" \
        "" \
        ".end"]
    return [join $deck \n]\n
}

# ------------------------------ standby ---------------------------

# A written pattern is read, the column goes into standby, a write of
# the complement and a START are tried there, and after the stated
# wake time the pattern is read again.
proc decks::standby_schedule {} {
    variable rows
    variable now
    variable standby
    reset [port_names]
    set all [expr {(1 << $rows) - 1}]
    set word 0
    for {set i 1} {$i < $rows} {incr i 2} {
        set word [expr {$word | (1 << $i)}]
    }
    set ones [llength [lsearch -all [bits $word] 1]]

    write 1 $word
    write 0 [expr {$all ^ $word}]
    sense before_idle 0
    sense before_set $word $ones $word

    set start $now
    set_level STANDBY $start 1
    set now [expr {$start + [span standby_settle]}]
    write 1 [expr {$all ^ $word}]
    write 0 $word
    foreach bit [bits $all] i [row_numbers] {
        set_level IN$i $now $bit
    }
    set_level START [expr {$now + 2}] 1
    set_level START [expr {$now + 2 + [span start_width]}] 0
    set fall [expr {$start + [span standby]}]
    set_level STANDBY $fall 0
    set now [expr {$fall + [span wake]}]
    sense after_set $word $ones $word
    set now [expr {$now + [span write_period]}]
    dict set standby start $start
    dict set standby fall $fall
    dict set standby word $word
}

proc decks::row_numbers {} {
    variable rows
    set result {}
    for {set i 0} {$i < $rows} {incr i} {
        lappend result $i
    }
    return $result
}

proc decks::standby_deck {largest_step} {
    variable now
    variable standby
    variable rows
    standby_schedule
    set start [dict get $standby start]
    set fall [dict get $standby fall]
    set word [dict get $standby word]
    set lost [list [timed at_end [expr {$now - 1}]]]
    foreach bit [bits $word] i [row_numbers] {
        lappend lost "meas tran state_$i find v(xdut.qb$i) at=\$&at_end"
        if {$bit} {
            lappend lost "if state_$i < half" "  let weights_lost = weights_lost + 1" "end"
        } else {
            lappend lost "if state_$i > half" "  let weights_lost = weights_lost + 1" "end"
        }
    }
    set deck [list \
        "* standby_wake testbench" \
        [banner standby_wake.sp "standby, wake and a read of cim_array"] \
        {*}[head $now $largest_step] \
        "tran 0.1u \$&stop_time 0 \$&largest_step" \
        "" \
        "* drops of every read" \
        [read_measures standby_wake.txt] \
        "" \
        "* footers, RWL, WWL and WINBUF in standby, after the footers rise" \
        [timed at_settled [expr {$start + [span standby_settle]}]] \
        [timed at_fall $fall] \
        [timed at_start $start] \
        "meas tran ftrr_least min v(ftrr) from=\$&at_settled to=\$&at_fall" \
        "meas tran ftrw_least min v(xdut.ftrw) from=\$&at_settled to=\$&at_fall" \
        "let footer_high_mv = ftrr_least * 1000" \
        "if ftrw_least < ftrr_least" "  let footer_high_mv = ftrw_least * 1000" "end" \
        "meas tran rwl_standby max v(xdut.rwl0) from=\$&at_settled to=\$&at_fall" \
        "meas tran wwl_standby max v(xdut.wwl0) from=\$&at_settled to=\$&at_fall" \
        "meas tran winbuf_standby max v(winbuf) from=\$&at_settled to=\$&at_fall" \
        "let rwl_standby_mv = rwl_standby * 1000" \
        "let wwl_standby_mv = wwl_standby * 1000" \
        "let winbuf_standby_mv = winbuf_standby * 1000" \
        "" \
        "* wake, from the fall of STANDBY to both footers within 1 mV of VSS" \
        "meas tran standby_fall when v(standby)=\$&half fall=1 td=\$&at_start" \
        "meas tran ftrr_low when v(ftrr)=1m fall=1 td=\$&at_fall" \
        "meas tran ftrw_low when v(xdut.ftrw)=1m fall=1 td=\$&at_fall" \
        "let wake_ns = (ftrr_low - standby_fall) * 1e9" \
        "if ftrw_low > ftrr_low" "  let wake_ns = (ftrw_low - standby_fall) * 1e9" "end" \
        "" \
        "* cells whose weight differs from the one written" \
        "let weights_lost = 0" \
        {*}$lost \
        "print footer_high_mv rwl_standby_mv wwl_standby_mv winbuf_standby_mv wake_ns weights_lost" \
        ".endc" \
        "" \
        ".end"]
    return [join $deck \n]\n
}

# ------------------------------ column ----------------------------

# The column deck runs on a clock of its own, tau, which the bench
# integrates at one us a us divided by the pace, and which stands still
# from WAIT until DONE while a conversion runs. A conversion then takes
# what it needs at every corner and sample, and the schedule resumes
# when it ends. The sources are functions of tau, which sets no
# breakpoints, so their edges last at most one time step.
namespace eval decks {
    # DONE leads the read of the code by ripple (us of tau), so that the
    # counter's last ripple (7.9 us at tt and 19.9 us at ss) has ended
    variable ripple 30
    variable conversions {}
}

# A read of the column that converts
proc decks::convert {name inmask} {
    variable now
    variable last_write
    variable reads
    variable conversions
    variable ripple
    set earliest [expr {$last_write + [span write_wait]}]
    if {$now < $earliest} {
        set now $earliest
    }
    set start $now
    set i 0
    foreach bit [bits $inmask] {
        set_level IN$i $start $bit
        incr i
    }
    set_level PRE [expr {$start + [span precharge]}] 0
    set window [expr {$start + [span start_at]}]
    set_level START $window 1
    set_level START [expr {$window + [span start_width]}] 0
    set sample [expr {$start + [span sample]}]
    set_level WAIT $sample 1
    set rise [expr {$sample + $ripple}]
    set_level WAIT [expr {$rise - 0.5}] 0
    set_level PRE $rise 1
    lappend reads [list $name $sample $window "" ""]
    lappend conversions [list $name $window [expr {$rise - 1}] $rise]
    set now [expr {$rise - [span sample] + [span read_period] + [span ramp_precharge]}]
}

proc decks::column_schedule {} {
    variable rows
    variable conversions
    reset [port_names] WAIT
    set conversions {}
    set all [expr {(1 << $rows) - 1}]

    # rows alone, every weight one, held drops only
    write 1 $all
    wait [span settle_wait]
    sense ref 0
    for {set i 0} {$i < $rows} {incr i} {
        sense row_$i [expr {1 << $i}]
    }
    sense full $all

    # Counts 0 to 16, every weight one, each converted. Count 0 is the
    # reference of the others and is read just before them.
    for {set k 0} {$k <= $rows} {incr k} {
        convert fe_$k [expr {(1 << $k) - 1}]
    }

    # zeros written over ones, then a count 0 with every input one and
    # the count 0 with every input zero that serves it
    write 0 $all
    convert zero_all $all
    convert offset_zero 0

    # bit planes of the row number and their complements, held drops
    set index 0
    for {set plane 0} {$plane < 4} {incr plane} {
        set word 0
        for {set i 0} {$i < $rows} {incr i} {
            if {($i >> $plane) & 1} {
                set word [expr {$word | (1 << $i)}]
            }
        }
        foreach weights [list $word [expr {$all ^ $word}]] {
            write 1 $weights
            write 0 [expr {$all ^ $weights}]
            if {$index == 0} {
                sense pattern_idle 0
            }
            set ones [llength [lsearch -all [bits $weights] 1]]
            sense set_$index $weights $ones $weights
            sense clear_$index [expr {$all ^ $weights}] 0 0
            incr index
        }
    }
}

# A signal as a function of tau, levels 0 and 1 scaled to vdd
proc decks::tau_source {name} {
    variable signals
    set points {}
    foreach {t level} [dict get $signals $name] {
        lappend points [format %.3f $t] $level
    }
    lappend points 1e9 [lindex $points end]
    set lines [list "b[string tolower $name] [string tolower $name] 0 v = {vdd} * pwl(v(tau),"]
    set pairs {}
    foreach {t level} $points {
        lappend pairs "$t, $level"
    }
    for {set i 0} {$i < [llength $pairs]} {incr i 6} {
        set chunk [join [lrange $pairs $i [expr {$i + 5}]] ", "]
        set last [expr {$i + 6 >= [llength $pairs]}]
        lappend lines "+ $chunk[expr {$last ? ")" : ","}]"
    }
    return [join $lines \n]
}

# The held drop of every read is taken as CONV starts to rise, before
# the ramp turns on, and the code of a conversion just before its
# precharge
proc decks::column_measures {} {
    variable reads
    variable conversions
    set lines {}
    lappend lines "echo \"* held RBL drops, V\" > pattern.txt"
    lappend lines "echo \"preset = 127\" > linearity.txt"
    lappend lines "let precharge_error_mv = 0"
    foreach read $reads {
        lassign $read name sample window expected mask
        lappend lines [timed at_start $window]
        lappend lines "meas tran start_$name find v(xdut.rbl) at=\$&at_start"
        lappend lines "let error = (supply - start_$name) * 1000"
        lappend lines "if error > precharge_error_mv" "  let precharge_error_mv = error" "end"
        lappend lines "meas tran conv_$name when v(xdut.conv)=\$&low rise=1 td=\$&at_start"
        lappend lines "meas tran level_$name find v(xdut.rbl) at=\$&conv_$name"
        lappend lines "let drop_$name = supply - level_$name"
        lappend lines "echo \"drop_$name = \$&drop_$name\" >> pattern.txt"
        if {$expected ne ""} {
            lappend lines "echo \"expect_$name = $expected\" >> pattern.txt"
            lappend lines "echo \"mask_$name = $mask\" >> pattern.txt"
        }
    }
    lappend lines "* Count 0 of the sweep and the count 0 with weights zero also serve" \
        "* as the pattern deck's offset and idle reads." \
        "echo \"drop_offset_one = \$&drop_fe_0\" >> pattern.txt" \
        "echo \"drop_zero_idle = \$&drop_offset_zero\" >> pattern.txt" \
        "print precharge_error_mv"

    lappend lines "" "* ring period over ten cycles of count 0" \
        "meas tran ring_from when v(xdut.ck)=\$&half fall=3 td=\$&conv_fe_0" \
        "meas tran ring_to when v(xdut.ck)=\$&half fall=13 td=\$&conv_fe_0" \
        "let ring_us = (ring_to - ring_from) / 10 * 1e6" \
        "echo \"ring_us = \$&ring_us\" >> linearity.txt"

    lappend lines "" "* codes, trips and DONE of every conversion"
    foreach conversion $conversions {
        lassign $conversion name window read rise
        lappend lines [timed at_start $window] [timed at_read $read]
        lappend lines "meas tran trip_$name when v(xdut.trip)=\$&half rise=1 td=\$&at_start"
        lappend lines "meas tran done_$name when v(done)=\$&half rise=1 td=\$&at_start"
        lappend lines "let code = 0" "let weight = 1"
        lappend lines "foreach bit d0 d1 d2 d3 d4 d5 d6" \
            "  meas tran level_\$bit find v(\$bit) at=\$&at_read" \
            "  let code = code + weight * (level_\$bit gt half)" \
            "  let weight = weight * 2" "end"
        lappend lines "meas tran done_level find v(done) at=\$&at_read"
        lappend lines "let conversion_us = (trip_$name - conv_$name) * 1e6"
        lappend lines "let done_margin_us = (at_read - done_$name) * 1e6"
        foreach {key value} [list code_$name code conversion_us_$name conversion_us \
                done_margin_us_$name done_margin_us done_level_$name done_level] {
            lappend lines "echo \"$key = \$&$value\" >> linearity.txt"
        }
    }
    return [join $lines \n]
}

# Front end from the ramp of count 0, which passes the held level of
# every other count. The charge uses the current of a bench copy of the
# ramp, whose devices carry mismatch of their own in a sample.
proc decks::column_front {} {
    variable rows
    set lines {}
    lappend lines "meas tran copy_current avg i(vcopy) from=1u to=2u"
    lappend lines "let ramp_amps = -copy_current"
    lappend lines "echo \"ramp_amps = \$&ramp_amps\" >> pattern.txt"
    lappend lines "echo \"count_charge = \$&count_charge\" >> pattern.txt"
    for {set k 1} {$k <= $rows} {incr k} {
        lappend lines "meas tran cross_fe_$k when v(xdut.rbl)=\$&level_fe_$k fall=1 td=\$&conv_fe_0"
        lappend lines "let ramp_fe_$k = cross_fe_$k - conv_fe_0"
        lappend lines "echo \"ramp_fe_$k = \$&ramp_fe_$k\" >> pattern.txt"
    }
    foreach {name read} {offset_one fe_0 offset_zero offset_zero} {
        lappend lines "let ramp_$name = trip_$read - conv_$read"
        lappend lines "echo \"ramp_$name = \$&ramp_$name\" >> pattern.txt"
    }
    return [join $lines \n]
}

# Supply energy of one operation at count 8, from the precharge that
# ends count 7 to three ring periods after DONE
proc decks::column_energy {} {
    variable conversions
    foreach conversion $conversions {
        lassign $conversion name window read rise
        if {$name eq "fe_7"} {
            set from $rise
        }
    }
    return [join [list \
        [timed energy_from $from] \
        "let energy_to = done_fe_8 + 3 * ring_us * 1e-6" \
        "meas tran supply_charge integ i(vvdd) from=\$&energy_from to=\$&energy_to" \
        "let energy_fj = -supply_charge * supply * 1e15" \
        "echo \"energy_fj = \$&energy_fj\" >> linearity.txt"] \n]
}

proc decks::column_deck {largest_step} {
    variable now
    variable rows
    variable pace_na
    variable clock
    variable conversions
    column_schedule
    set clock tau
    set nets [lmap name [port_names] {string tolower $name}]
    set initial {}
    for {set i 0} {$i < $rows} {incr i} {
        lappend initial ".ic v(xdut.xarray.q$i)={vdd} v(xdut.xarray.qb$i)=0"
    }
    set copy {}
    foreach string {a b c} {
        set top copy
        for {set i 1} {$i <= 8} {incr i} {
            set bottom [expr {$i == 8 ? 0 : "copy$string$i"}]
            lappend copy "xcopy$string$i $top $bottom vdd vdd 0 cim_unit"
            set top copy$string$i
        }
    }
    set sources {}
    foreach name [concat [port_names] WAIT] {
        lappend sources [tau_source $name]
    }
    set deck [list \
        "* linearity testbench" \
        [banner linearity.sp "pattern reads and counts 0 to 16 of cim_column"] \
        "" \
        ".param vdd=0.4" \
        ".param count_charge=22.9f" \
        ".param largest_step=$largest_step" \
        "" \
        "* reference=1 runs the integration reference: gear, chgtol at 1e-18 C" \
        "* and a tenth of the largest step." \
        ".param reference=0" \
        ".csparam supply={vdd} count_charge={count_charge} largest_step={largest_step}" \
        ".csparam reference={reference}" \
        "" \
        "* ----------------------------- clock ------------------------------" \
        "" \
        "* A unit stack of the bench sets the pace, the larger of one and" \
        "* $pace_na nA over its current." \
        "vunit unit_top 0 {vdd}" \
        {*}[unit_stack] \
        "bpace pace 0 v = max(1, [format %.3f $pace_na]e-9 / max(-i(vunit), 1e-12))" \
        "bhold hold 0 v = max(0, min(1, v(wait) / {vdd} * (1 - v(done) / {vdd})))" \
        "btau 0 tau i = (time > 0) * 1e-6 * (1 - v(hold)) / v(pace)" \
        "ctau tau 0 1p" \
        "rtau tau 0 1e15" \
        "" \
        "* ---------------------------- sources -----------------------------" \
        "" \
        "vvdd vdd 0 {vdd}" \
        {*}$sources \
        "" \
        "* ------------------------------ cells -----------------------------" \
        "" \
        "xdut [join $nets] d0 d1 d2 d3 d4 d5 d6 done vdd 0 cim_column" \
        {*}$initial \
        "" \
        "* A copy of the ramp at 0.3 V gives the current that the front-end" \
        "* charges use." \
        "vcopy copy 0 0.3" \
        {*}$copy \
        "" \
        "* ---------------------------- analysis ----------------------------" \
        "" \
        ".control" \
        "set num_threads=1" \
        "set noaskquit" \
        "let half = supply / 2" \
        "let low = supply / 10" \
        "* The stop bounds a run whose conversion never ends, at 1600 ring" \
        "* periods of half again the period that the unit stack predicts." \
        "op" \
        "let unit_na = -i(vunit) * 1e9" \
        "let pace_value = v(pace)" \
        "let ring_bound = 1.5 * 18.6e-15 / (unit_na * 1e-9)" \
        "let stop_time = [format %.3f $now]e-6 * pace_value + 1600 * ring_bound" \
        "print unit_na pace_value stop_time" \
        "* The window at ff is half that at tt, and a largest step of 0.5 us" \
        "* there scattered the held drops by 20% from count to count, so a" \
        "* unit stack above 2.5 nA halves the step." \
        "let step = largest_step" \
        "if unit_na > 2.5" \
        "  let step = largest_step / 2" \
        "end" \
        "if reference > 0.5" \
        "  option method=gear chgtol=1e-18" \
        "  let step = step / 10" \
        "end" \
        "stop when v(tau) > [format %.3f $now]" \
        "tran 0.1u \$&stop_time 0 \$&step" \
        "let tau_last = v(tau)\[length(v(tau)) - 1\]" \
        "let schedule_done = tau_last ge [format %.3f $now]" \
        "print tau_last schedule_done" \
        "" \
        "* held drops and codes" \
        [column_measures] \
        "echo \"schedule_done = \$&schedule_done\" >> linearity.txt" \
        "" \
        "* window and loop of the counts" \
        [loop_measures pattern.txt fe_ xdut.xreplica] \
        "" \
        "* front end from the ramp of count 0" \
        [column_front] \
        "" \
        [column_energy] \
        ".endc" \
        "" \
        ".end"]
    set clock pace
    return [join $deck \n]\n
}

# ------------------------------- main -----------------------------

set folder [file dirname [file normalize [info script]]]
if {$argc > 2} {
    puts stderr "usage: tclsh array_decks.tcl ?FOLDER? ?LARGEST_STEP?"
    exit 2
}
if {$argc >= 1} {
    set folder [lindex $argv 0]
}
set step [expr {$argc == 2 ? [lindex $argv 1] : "0.5u"}]
set channel [open [file join $folder pattern.sp] w]
puts -nonewline $channel [decks::pattern_deck $step]
close $channel
set channel [open [file join $folder standby_wake.sp] w]
puts -nonewline $channel [decks::standby_deck $step]
close $channel
set channel [open [file join $folder linearity.sp] w]
puts -nonewline $channel [decks::column_deck $step]
close $channel
