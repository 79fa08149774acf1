#!/usr/bin/env tclsh
# ------------------------------------------------------------------
# euclase.tcl   sizing engine commands
# ------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
foreach part {kit spice netlist characterise fit benchmark report} {
    source [file join $here $part.tcl]
}

namespace eval euclase {
    variable root [file normalize [file join $::here ..]]
    variable usage {usage: euclase.tcl COMMAND ?-option value ...?

  kit ?-kit NAME?                       least W and L and the layout grid
  characterise ?-corners C? ?-jobs N? ?-out DIR?
                                        one sweep deck per corner
  fit ?-corners C? ?-out DIR? ?-tables DIR?
                                        fitted tables from the sweeps
  benchmark ?-jobs N? ?-out DIR?        one deck per corner against one run per point
  report ?-tables DIR? ?-benchmark FILE? ?-output FILE? ?-run TEXT?
                                        the characterisation report}
}

# Options of one command over its defaults; an unknown one is an error
proc euclase::options {defaults arguments} {
    if {[llength $arguments] % 2} {
        error "euclase: options come in pairs: $arguments"
    }
    foreach {name value} $arguments {
        if {![dict exists $defaults $name]} {
            error "euclase: unknown option $name"
        }
    }
    return [dict merge $defaults $arguments]
}

proc euclase::path {path} {
    variable root
    return [file normalize [file join $root $path]]
}

# ----------------------------- commands ---------------------------

proc euclase::kit {arguments} {
    set options [options {-kit sky130A} $arguments]
    set name [dict get $options -kit]
    foreach device {nfet_01v8 pfet_01v8} {
        set least [kit::least_size $device $name]
        puts [format "%-22s = %s" ${device}_w_min_um [dict get $least w]]
        puts [format "%-22s = %s" ${device}_l_min_um [dict get $least l]]
    }
    puts [format "%-22s = %s" grid_um [kit::grid $name]]
}

proc euclase::characterise {arguments} {
    set options [options {-corners {tt ss ff sf fs} -jobs 2 -out build/engine/characterise} $arguments]
    set root [path [dict get $options -out]]
    set folders {}
    foreach corner [dict get $options -corners] {
        lappend folders [characterise::prepare $root $corner]
    }
    spice::run_all $folders [dict get $options -jobs]
    set grid [characterise::grid]
    foreach folder $folders {
        spice::expect $folder sweep_points
        characterise::read_sweep [file join $folder sweep.txt] $grid
        puts [format "%-4s %d devices, %d gate points, %s" [file tail $folder] \
            [characterise::count $grid] [llength [characterise::gates]] \
            [file join $folder sweep.txt]]
    }
}

proc euclase::fit {arguments} {
    set options [options {-corners {tt ss ff sf fs} -out build/engine/characterise -tables results/fits} $arguments]
    set tables {}
    foreach corner [dict get $options -corners] {
        set rows [fit::corner [file join [path [dict get $options -out]] $corner sweep.txt]]
        dict set tables $corner $rows
        set table [file join [path [dict get $options -tables]] $corner.txt]
        fit::write_table $table $corner $rows
        set line [format "%-4s %d rows" $corner [llength $rows]]
        foreach key {slope_res_dec dibl_res_mv} {
            set worst [fit::worst $rows $key]
            append line [format ", worst %s %.4g (%s %.2f/%.2f)" $key [dict get $worst $key] \
                [dict get $worst device] [dict get $worst w] [dict get $worst l]]
        }
        puts $line
    }

    # strengths beside the labels, against tt
    if {![dict exists $tables tt]} return
    dict for {corner rows} $tables {
        lassign [dict get $report::labels $corner] n_label p_label
        set n [lindex [report::strength $tables $corner nfet_01v8 i_vdd_na_um] 0]
        set p [lindex [report::strength $tables $corner pfet_01v8 i_vdd_na_um] 0]
        puts [format "%-4s label %-7s n %-7s p, measured n %.2f (%s) p %.2f (%s) of tt" $corner \
            $n_label $p_label $n [report::reading $n] $p [report::reading $p]]
    }
}

proc euclase::benchmark {arguments} {
    set options [options {-jobs 1 -out build/engine/benchmark} $arguments]
    set root [path [dict get $options -out]]
    set result [benchmark::run $root [dict get $options -jobs]]
    set channel [open [file join $root result.txt] w]
    dict for {name value} $result {
        puts $channel [format "%-18s = %s" $name $value]
        puts [format "%-18s = %s" $name $value]
    }
    close $channel
}

proc euclase::report {arguments} {
    set options [options {-tables results/fits -benchmark build/engine/benchmark/result.txt
        -output results/characterisation.md -run ""} $arguments]
    report::write [path [dict get $options -output]] [path [dict get $options -tables]] \
        [path [dict get $options -benchmark]] [dict get $options -run]
}

# ------------------------------ main ------------------------------

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set command [lindex $argv 0]
    if {$command ni {kit characterise fit benchmark report}} {
        puts stderr $euclase::usage
        exit 2
    }
    if {[catch {euclase::$command [lrange $argv 1 end]} message]} {
        puts stderr $message
        exit 1
    }
}
