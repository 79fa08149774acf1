#!/usr/bin/env tclsh
# ------------------------------------------------------------------
# sweep.tcl   cell_static over candidate sizes, corners and mismatch
# ------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
source [file join $here kit.tcl]
source [file join $here spice.tcl]
source [file join $here initial.tcl]
source [file join $here netlist.tcl]

namespace eval sweep {
    variable corners {tt ss ff}
    variable figures {hsnm_mv write_margin_mv read_current_na leakage_na drv_mv}
}

proc sweep::statistics {values} {
    set count [llength $values]
    if {$count < 2} {
        error "sweep: statistics need two samples or more"
    }
    set sum 0.0
    foreach value $values { set sum [expr {$sum + $value}] }
    set mean [expr {$sum / $count}]
    set squares 0.0
    foreach value $values { set squares [expr {$squares + ($value - $mean) ** 2}] }
    set sigma [expr {sqrt($squares / ($count - 1))}]
    set least [tcl::mathfunc::min {*}$values]
    set most [tcl::mathfunc::max {*}$values]
    return [list mean $mean sigma $sigma least $least most $most]
}

# Folders of every run of one candidate, made ready to run
proc sweep::prepare {root name knobs samples} {
    variable corners
    set folder [file join $root $name]
    file mkdir $folder
    set sizes [initial::sizes $knobs]
    set cell [file join $folder bitcell9t.spice]
    set channel [open $cell w]
    puts -nonewline $channel [netlist::text $sizes]
    close $channel
    set body [spice::body [file join $::here .. benches cell_static.sp]]
    set runs {}
    foreach corner $corners {
        lappend runs [spice::prepare [file join $folder $corner] $body $corner includes [list $cell]]
    }
    for {set seed 1} {$seed <= $samples} {incr seed} {
        lappend runs [spice::prepare [file join $folder mc$seed] $body tt seed $seed includes [list $cell]]
    }
    return [list $sizes $runs]
}

proc sweep::summary {root name samples} {
    variable corners
    variable figures
    set folder [file join $root $name]
    set result {}
    foreach corner $corners {
        dict set result $corner [spice::collect [file join $folder $corner]]
    }
    foreach figure $figures {
        set values {}
        for {set seed 1} {$seed <= $samples} {incr seed} {
            set run [spice::collect [file join $folder mc$seed]]
            if {![dict exists $run $figure]} {
                error "sweep: $name mc$seed printed no $figure"
            }
            lappend values [dict get $run $figure]
        }
        dict set result mc $figure [statistics $values]
    }
    return $result
}

proc sweep::report {path candidates results samples command} {
    variable corners
    set lines {}
    lappend lines "# Initial sizing of bitcell9t" ""
    lappend lines "The cell was sized by a sweep of the cell_static bench on candidate sizes, each run at tt, ss and ff and in $samples mismatch samples at tt (seeds 1 to $samples). All runs are at 0.4 V and 27 C on the schematic, with the kit's combined models. The figures below come from the run \`$command\` of [clock format [clock seconds] -format %Y-%m-%d -gmt 1]." ""
    lappend lines "## 1 Candidates" "" "The candidates differ in the knobs of the sizing script. Widths and lengths are in um." ""
    set knob_names [dict keys $initial::knobs]
    lappend lines "| Candidate | [join $knob_names { | }] |"
    lappend lines "|---|[string repeat ---| [llength $knob_names]]"
    foreach {name knobs} $candidates {
        set row {}
        foreach knob $knob_names { lappend row [dict get [dict merge $initial::knobs $knobs] $knob] }
        lappend lines "| $name | [join $row { | }] |"
    }
    lappend lines "" "## 2 Corners" "" "Each corner figure is one run of the bench." ""
    lappend lines "| Candidate | Corner | HSNM (mV) | Write margin (mV) | Read current (nA) | Leakage (nA) | DRV (mV) |"
    lappend lines "|---|---|---|---|---|---|---|"
    foreach {name knobs} $candidates {
        foreach corner $corners {
            set run [dict get $results $name $corner]
            lappend lines [format "| %s | %s | %.1f | %.1f | %.3f | %.4f | %.0f |" $name $corner \
                [dict get $run hsnm_mv] [dict get $run write_margin_mv] [dict get $run read_current_na] \
                [dict get $run leakage_na] [dict get $run drv_mv]]
        }
    }
    lappend lines "" "## 3 Mismatch" "" "The mismatch figures are the mean, the sample sigma and the mean less three sigma over the samples at tt, with the cell-current sigma as a share of its mean." ""
    lappend lines "| Candidate | HSNM mean (mV) | HSNM sigma (mV) | HSNM mean - 3 sigma (mV) | Write margin mean (mV) | Write margin sigma (mV) | Write margin mean - 3 sigma (mV) | Read current sigma/mean (%) | Largest leakage (nA) |"
    lappend lines "|---|---|---|---|---|---|---|---|---|"
    foreach {name knobs} $candidates {
        set mc [dict get $results $name mc]
        set hsnm [dict get $mc hsnm_mv]
        set write [dict get $mc write_margin_mv]
        set read [dict get $mc read_current_na]
        lappend lines [format "| %s | %.1f | %.1f | %.1f | %.1f | %.1f | %.1f | %.1f | %.4f |" $name \
            [dict get $hsnm mean] [dict get $hsnm sigma] [expr {[dict get $hsnm mean] - 3 * [dict get $hsnm sigma]}] \
            [dict get $write mean] [dict get $write sigma] [expr {[dict get $write mean] - 3 * [dict get $write sigma]}] \
            [expr {100.0 * [dict get $read sigma] / [dict get $read mean]}] [dict get $mc leakage_na most]]
    }
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set options [dict merge {-samples 40 -jobs 4 -out build/sweep -report ""} $argv]
    set candidates [dict get $options -candidates]
    set samples [dict get $options -samples]
    set root [dict get $options -out]
    set all {}
    foreach {name knobs} $candidates {
        lassign [sweep::prepare $root $name $knobs $samples] sizes runs
        lappend all {*}$runs
    }
    spice::run_all $all [dict get $options -jobs]
    set results {}
    foreach {name knobs} $candidates {
        dict set results $name [sweep::summary $root $name $samples]
        set mc [dict get $results $name mc]
        puts [format "%-6s hsnm %6.1f-3x%5.1f  write %6.1f-3x%5.1f  read sigma %4.1f%%" $name \
            [dict get $mc hsnm_mv mean] [dict get $mc hsnm_mv sigma] [dict get $mc write_margin_mv mean] \
            [dict get $mc write_margin_mv sigma] [expr {100 * [dict get $mc read_current_na sigma] / [dict get $mc read_current_na mean]}]]
        foreach corner $sweep::corners {
            set run [dict get $results $name $corner]
            puts [format "       %s hsnm %6.1f write %6.1f read %6.3f leak %.4f drv %.0f" $corner \
                [dict get $run hsnm_mv] [dict get $run write_margin_mv] [dict get $run read_current_na] [dict get $run leakage_na] [dict get $run drv_mv]]
        }
    }
    if {[dict get $options -report] ne ""} {
        sweep::report [dict get $options -report] $candidates $results $samples "tclsh sizing/sweep.tcl $argv"
    }
}
