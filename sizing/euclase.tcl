#!/usr/bin/env tclsh
# ------------------------------------------------------------------
# euclase.tcl   sizing engine commands
# ------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
foreach part {kit spice netlist characterise fit ondemand benchmark report paper mismatch predict size accuracy} {
    source [file join $here $part.tcl]
}
source [file join $here .. benches hsnm.tcl]
source [file join $here .. benches write_settle.tcl]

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
                                        the characterisation report
  mismatch ?-sizes FILE? ?-tables DIR?  threshold sigma of each device and the cell's sigmas
  size ?-tables DIR? ?-output FILE? ?-report FILE? ?-jobs N? ?-out DIR?
                                        cell sizes from the paper's ratios
  predict ?-sizes FILE? ?-tables DIR? ?-output FILE? ?-jobs N?
                                        margins at tt, ss and ff with their sources
  accuracy ?-sizes FILE? ?-tables DIR? ?-schematic FILE? ?-extracted FILE|none? ?-name NAME?
           ?-jobs N? ?-out DIR? ?-output FILE? ?-pending FILE? predictions against cell_static in ngspice}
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
        characterise::read_caps [file join $folder caps.txt] $grid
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

# Fitted tables of tt, ss and ff
proc euclase::tables {folder} {
    set tables {}
    foreach corner {tt ss ff} {
        dict set tables $corner [fit::read_table [file join [path $folder] $corner.txt]]
    }
    return $tables
}

proc euclase::mismatch {arguments} {
    set options [options {-sizes cells/bitcell9t.sizes.tcl -tables results/fits} $arguments]
    set sizes [netlist::read_sizes [path [dict get $options -sizes]]]
    set sigmas [predict::sigmas $sizes]
    foreach kind {nfet pfet} {
        set source [::mismatch::expression ${kind}_01v8]
        dict for {name value} [dict get $source coefficients] {
            puts [format "%-22s = %s (%s in %s, delvto of %s)" ${kind}_01v8_coefficient $value $name \
                [dict get $source parameters $name file] [dict get $source file]]
        }
    }
    foreach device $predict::devices {
        set size [dict get $sizes $device]
        puts [format "%-22s = %.3f  (%s %.3f/%.3f)" sigma_vth_mv_$device [expr {1000.0 * [dict get $sigmas $device]}] \
            [dict get $size kind] [dict get $size w] [dict get $size l]]
    }
    set tables [ondemand::complete [tables [dict get $options -tables]] [ondemand::sizes_of $sizes]]
    set figures [predict::corner $sizes [dict get $tables tt] $sigmas]
    foreach name {hsnm_sigma_mv write_margin_sigma_mv read_sigma_pct} {
        puts [format "%-22s = %.3f" $name [dict get $figures $name]]
    }
}

proc euclase::size {arguments} {
    set options [options {-tables results/fits -output cells/bitcell9t.sizes.tcl -report ""
        -jobs 2 -out build/engine/size} $arguments]
    set ondemand::jobs [dict get $options -jobs]
    set tables [tables [dict get $options -tables]]
    set result [size::search $tables]
    set command "tclsh sizing/euclase.tcl size $arguments"
    size::write [path [dict get $options -output]] [dict get $result sizes]
    if {[dict get $options -report] ne ""} {
        set trade [size::trade $result $tables [path [dict get $options -out]] [dict get $options -jobs]]
        size::write_report [path [dict get $options -report]] $result [string trim $command] $trade
    }
    foreach group {pulldown pullup write read} {
        puts [format "%-9s %.3f/%.3f" $group {*}[size::group_size [dict get $result sizes] $group]]
    }
    puts "[llength [dict get $result steps]] steps"
}

# Predictions of every corner, with the mismatch figures at each
proc euclase::predictions {sizes tables} {
    set tables [ondemand::complete $tables [ondemand::sizes_of $sizes]]
    set sigmas [predict::sigmas $sizes]
    set result {}
    dict for {corner rows} $tables {
        set figures [predict::corner $sizes $rows $sigmas]
        dict set figures write_settle_devices_us [predict::devices_settle $sizes $rows]
        dict set result $corner $figures
    }
    return [list $sigmas $result]
}

proc euclase::predict {arguments} {
    set options [options {-sizes cells/bitcell9t.sizes.tcl -tables results/fits -output "" -jobs 2} $arguments]
    set ondemand::jobs [dict get $options -jobs]
    set sizes [netlist::read_sizes [path [dict get $options -sizes]]]
    set tables [ondemand::complete [tables [dict get $options -tables]] [ondemand::sizes_of $sizes]]
    lassign [predictions $sizes $tables] sigmas result
    dict for {corner figures} $result {
        dict for {name value} $figures {
            puts [format "%-4s %-23s = %-10.5g %s" $corner $name $value \
                [predict::source $name $sizes [dict get $tables $corner]]]
        }
    }
    if {[dict get $options -output] ne ""} {
        predict::write_report [path [dict get $options -output]] $sizes $tables $result $sigmas \
            [string trim "tclsh sizing/euclase.tcl predict $arguments"]
    }
}

proc euclase::accuracy {arguments} {
    # The predictions of one sizing against cell_static in ngspice. A
    # run replaces only its own section of the report (-name, committed
    # for the committed cell) and its own rows of the pending list.
    # -extracted none runs the schematic alone, for a sizing without a
    # layout. The schematic must be of the sizes, and the report and the
    # pending list are read before the runs, so that each fails early.
    set options [options {-sizes cells/bitcell9t.sizes.tcl -tables results/fits
        -schematic cells/bitcell9t.spice -extracted build/signoff/cim_column/netlists/bitcell9t.spice
        -name committed -jobs 2 -out "" -output "" -pending ""} $arguments]
    set name [::accuracy::check_name [dict get $options -name]]
    set out [dict get $options -out]
    if {$out eq ""} {
        set out [expr {$name eq $::accuracy::committed ? "build/engine/accuracy" : "build/engine/accuracy_$name"}]
    }
    set extracted [dict get $options -extracted]
    if {$extracted ne "none"} {
        set extracted [path $extracted]
    }
    set netlists [::accuracy::netlists_of $extracted]
    set sizes [netlist::read_sizes [path [dict get $options -sizes]]]
    set schematic [path [dict get $options -schematic]]
    ::accuracy::check_schematic $schematic $sizes
    set runs [::accuracy::prepare [path $out] $schematic $extracted]
    if {[dict get $options -output] ne ""} {
        ::accuracy::kept_sections [path [dict get $options -output]] $name
    }
    if {[dict get $options -pending] ne ""} {
        kit::read_file [path [dict get $options -pending]]
    }
    lassign [predictions $sizes [tables [dict get $options -tables]]] sigmas predicted
    if {[catch {spice::run_all [dict values $runs] [dict get $options -jobs]} message]} {
        error "accuracy: $message"
    }
    set rows [::accuracy::compare $predicted [::accuracy::measured $runs $netlists] $netlists]
    foreach row $rows {
        puts [::accuracy::row_line $row]
    }
    set tally [::accuracy::tally $rows]
    puts "[dict get $tally rows] comparisons, [dict get $tally agreements] agree, [dict get $tally misses] miss"
    set command [string trim "tclsh sizing/euclase.tcl accuracy $arguments"]
    if {[dict get $options -output] ne ""} {
        ::accuracy::write_report [path [dict get $options -output]] $rows $sizes $command \
            name $name netlists $netlists pending [dict get $options -pending]
    }
    if {[dict get $options -pending] ne ""} {
        set pending [path [dict get $options -pending]]
        set text [::accuracy::pending [kit::read_file $pending] $rows $name]
        set channel [open $pending w]
        puts -nonewline $channel $text
        close $channel
    }
}

# ------------------------------ main ------------------------------

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set command [lindex $argv 0]
    if {$command ni {kit characterise fit benchmark report mismatch size predict accuracy}} {
        puts stderr $euclase::usage
        exit 2
    }
    if {[catch {euclase::$command [lrange $argv 1 end]} message]} {
        puts stderr $message
        exit 1
    }
}
