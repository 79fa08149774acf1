# ------------------------------------------------------------------
# accuracy.tcl   engine predictions against cell_static in ngspice
# ------------------------------------------------------------------

namespace eval accuracy {
    variable corners {tt ss ff}
    variable samples 40
    variable limit   0.25
    variable vdd     0.40

    # Figures that cell_static must print in every run
    variable figures {hsnm_mv write_margin_mv read_current_na read_current_end_na}

    # Compared figures: name, where it is compared and its unit. The
    # schematic has no wiring, so where the engine predicts the cell
    # without it, that prediction is compared with the schematic.
    variable compared {
        hsnm_mv               {from corners  unit mV}
        read_current_na       {from corners  unit nA}
        read_current_end_na   {from corners  unit nA}
        write_trip_mv         {from corners  unit mV}
        hsnm_mean_mv          {from mismatch unit mV}
        hsnm_sigma_mv         {from mismatch unit mV}
        write_trip_mean_mv    {from mismatch unit mV}
        write_margin_sigma_mv {from mismatch unit mV}
        read_sigma_pct        {from mismatch unit %}
        write_settle_us       {from corners  unit us schematic write_settle_devices_us}
        write_settle_spread   {from mismatch unit {}}
    }
}

# ------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------

# Folders of every run: the schematic and the extracted cell at each
# corner, and the mismatch samples of the schematic at tt
proc accuracy::prepare {root schematic extracted} {
    variable corners
    variable samples
    foreach path [list $schematic $extracted] {
        if {![file readable $path]} {
            error "accuracy: cannot read $path"
        }
    }
    set body [spice::body [file join $::euclase::root benches cell_static.sp]]
    set runs {}
    foreach corner $corners {
        dict set runs schematic_$corner [spice::prepare [file join $root schematic_$corner] $body $corner \
            includes [list $schematic]]
        dict set runs extracted_$corner [spice::prepare [file join $root extracted_$corner] $body $corner \
            includes [list $extracted]]
    }
    for {set seed 1} {$seed <= $samples} {incr seed} {
        dict set runs sample_$seed [spice::prepare [file join $root sample_$seed] $body tt \
            seed $seed includes [list $schematic]]
    }
    return $runs
}

proc accuracy::statistics {values} {
    set count [llength $values]
    if {$count < 2} {
        error "accuracy: statistics need two samples or more, got $count"
    }
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value}]
    }
    set mean [expr {$sum / $count}]
    set squares 0.0
    foreach value $values {
        set squares [expr {$squares + ($value - $mean) ** 2}]
    }
    return [list mean $mean sigma [expr {sqrt($squares / ($count - 1))}]]
}

# ngspice figures of finished runs, in the names of the predictions. A
# run that did not print a figure, or printed a garbled one, fails.
proc accuracy::measured {runs} {
    variable corners
    variable figures
    variable vdd
    set result {}
    set samples {}
    dict for {name folder} $runs {
        set values [spice::expect $folder $figures]
        foreach figure $figures {
            set value [dict get $values $figure]
            if {![regexp $spice::number $value]} {
                error "accuracy: $name printed $figure = $value"
            }
        }
        if {[catch {write_settle::measure [file join $folder write_settle.txt]} settle]} {
            error "accuracy: $name: $settle"
        }
        set values [dict merge $values $settle]
        dict set values write_trip_mv [expr {1000.0 * $vdd - [dict get $values write_margin_mv]}]
        if {[regexp {^sample_\d+$} $name]} {
            lappend samples $values
            continue
        }
        lassign [split $name _] netlist corner
        foreach figure {hsnm_mv read_current_na read_current_end_na write_trip_mv write_settle_us} {
            dict set result $netlist $corner $figure [dict get $values $figure]
        }
    }
    foreach netlist {schematic extracted} {
        foreach corner $corners {
            if {![dict exists $result $netlist $corner]} {
                error "accuracy: no run of the $netlist cell at $corner"
            }
        }
    }
    set column {}
    foreach figure {hsnm_mv write_margin_mv read_current_na} {
        set values {}
        foreach sample $samples {
            lappend values [dict get $sample $figure]
        }
        dict set column $figure [statistics $values]
    }

    # The settling time spreads about as a log-normal, so its spread is
    # the sigma of its log. A sample that did not settle has no log.
    set logs {}
    foreach sample $samples {
        if {![dict get $sample write_settled]} {
            error "accuracy: a mismatch sample did not settle within the trace"
        }
        lappend logs [expr {log([dict get $sample write_settle_us])}]
    }
    dict set result mismatch write_settle_spread [dict get [statistics $logs] sigma]
    dict set result samples [llength $samples]
    dict set result mismatch hsnm_mean_mv [dict get $column hsnm_mv mean]
    dict set result mismatch hsnm_sigma_mv [dict get $column hsnm_mv sigma]
    dict set result mismatch write_trip_mean_mv [expr {1000.0 * $vdd - [dict get $column write_margin_mv mean]}]
    dict set result mismatch write_margin_sigma_mv [dict get $column write_margin_mv sigma]
    dict set result mismatch read_sigma_pct [expr {100.0 * [dict get $column read_current_na sigma]
        / [dict get $column read_current_na mean]}]
    return $result
}

# ------------------------------------------------------------------
# Comparison
# ------------------------------------------------------------------

# Relative error of a prediction against ngspice
proc accuracy::error_of {predicted simulated} {
    foreach value [list $predicted $simulated] {
        if {![regexp $spice::number $value]} {
            error "accuracy: $value is not a number"
        }
    }
    if {$simulated == 0} {
        error "accuracy: an ngspice figure of zero has no relative error"
    }
    return [expr {($predicted - $simulated) / abs($simulated)}]
}

# Whether an error lies inside the acceptance band
proc accuracy::accepted {error} {
    variable limit
    if {![regexp $spice::number $error]} {
        error "accuracy: error $error is not a number"
    }
    return [expr {abs($error) <= $limit}]
}

# Rows of the comparison: figure, corner, netlist, both values, error
proc accuracy::compare {predictions measured} {
    variable corners
    variable compared
    set rows {}
    dict for {figure where} $compared {
        if {[dict get $where from] eq "mismatch"} {
            if {![dict exists $measured mismatch $figure]} {
                error "accuracy: ngspice gave no $figure"
            }
            if {![dict exists $predictions tt $figure]} {
                error "accuracy: the engine predicted no $figure"
            }
            set predicted [dict get $predictions tt $figure]
            set simulated [dict get $measured mismatch $figure]
            set error [error_of $predicted $simulated]
            lappend rows [list figure $figure corner tt netlist schematic samples [dict get $measured samples] \
                predicted $predicted simulated $simulated error $error accepted [accepted $error]]
            continue
        }
        foreach netlist {schematic extracted} {
            foreach corner $corners {
                if {![dict exists $measured $netlist $corner $figure]} {
                    error "accuracy: ngspice gave no $figure of the $netlist cell at $corner"
                }
                set key $figure
                if {[dict exists $where $netlist]} {
                    set key [dict get $where $netlist]
                }
                if {![dict exists $predictions $corner $key]} {
                    error "accuracy: the engine predicted no $key at $corner"
                }
                set predicted [dict get $predictions $corner $key]
                set simulated [dict get $measured $netlist $corner $figure]
                set error [error_of $predicted $simulated]
                lappend rows [list figure $figure corner $corner netlist $netlist samples 0 \
                    predicted $predicted simulated $simulated error $error accepted [accepted $error]]
            }
        }
    }
    return $rows
}

# Row with the largest error magnitude
proc accuracy::worst {rows} {
    if {![llength $rows]} {
        error "accuracy: no rows to take the worst from"
    }
    set worst ""
    foreach row $rows {
        if {$worst eq "" || abs([dict get $row error]) > abs([dict get $worst error])} {
            set worst $row
        }
    }
    return $worst
}

# ------------------------------------------------------------------
# Pending rows
# ------------------------------------------------------------------

proc accuracy::pending_key {row} {
    return "euclase:accuracy:[dict get $row figure]:[dict get $row corner]:[dict get $row netlist]"
}

# The pending list with its accuracy rows replaced by this comparison's
# misses, each with both values
proc accuracy::pending {text rows} {
    set kept {}
    foreach line [split [string trimright $text \n] \n] {
        if {[string match "euclase:accuracy:*" $line]} continue
        lappend kept $line
    }
    foreach row $rows {
        if {[dict get $row accepted]} continue
        set unit [dict get $accuracy::compared [dict get $row figure] unit]
        lappend kept [format "%-40s predicted %s against %s in ngspice (%+.1f%%), outside the 25%% band" \
            [pending_key $row] [string trim [format "%.4g %s" [dict get $row predicted] $unit]] \
            [string trim [format "%.4g %s" [dict get $row simulated] $unit]] [expr {100.0 * [dict get $row error]}]]
    }
    return [join $kept \n]\n
}

# ------------------------------------------------------------------
# Report
# ------------------------------------------------------------------

proc accuracy::write_report {path rows sizes command} {
    variable samples
    set misses 0
    foreach row $rows {
        if {![dict get $row accepted]} {
            incr misses
        }
    }
    set worst [worst $rows]
    set lines {}
    lappend lines "<!-- Generated by sizing/euclase.tcl accuracy. -->" ""
    lappend lines "# Accuracy of the engine's predictions" ""
    lappend lines "The predictions of the engine for the bitcell9t sizes below were compared with the cell_static testbench in ngspice. The schematic and the cell extracted by \`signoff run\` (its netlist with parasitic capacitance) were each run at tt, ss and ff, and the schematic in $samples mismatch samples at tt (seeds 1 to $samples). Every run is at 0.4 V and 27 C with gmin at 1e-15 S and one thread. The figures come from the run \`$command\` of [clock format [clock seconds] -format %Y-%m-%d -gmt 1]."
    lappend lines ""
    lappend lines "## 1 Sizes" "" "The compared cell has the sizes below (um)." ""
    lappend lines "| Device | Kind | W | L |" "|---|---|---|---|"
    foreach device [lsort [dict keys $sizes]] {
        set size [dict get $sizes $device]
        lappend lines [format "| %s | %s | %.3f | %.3f |" $device [dict get $size kind] [dict get $size w] [dict get $size l]]
    }
    lappend lines "" "## 2 Comparison" ""
    lappend lines "Each prediction is accepted when it lies within 25% of ngspice. The error is the prediction less the ngspice figure, over the ngspice figure. The mismatch rows compare the engine's propagated sigma with the sample sigma of the $samples runs, whose own sampling error is about 11% (one sigma). write_settle_spread is the sigma of the natural log of the settling time. The engine predicts write_settle_us with the wiring of the committed layout, which the extracted cell has, and compares its prediction for the devices alone with the schematic." ""
    lappend lines "| Figure | Corner | Netlist | Predicted | ngspice | Error | Accepted |" "|---|---|---|---|---|---|---|"
    foreach row $rows {
        set unit [dict get $accuracy::compared [dict get $row figure] unit]
        set netlist [dict get $row netlist]
        if {[dict get $row samples]} {
            set netlist "$netlist, [dict get $row samples] samples"
        }
        lappend lines [format "| %s | %s | %s | %.4g %s | %.4g %s | %+.1f%% | %s |" [dict get $row figure] \
            [dict get $row corner] $netlist [dict get $row predicted] $unit [dict get $row simulated] $unit \
            [expr {100.0 * [dict get $row error]}] [expr {[dict get $row accepted] ? "yes" : "no"}]]
    }
    lappend lines ""
    lappend lines [format "The largest error is %+.1f%% (%s at %s, %s). %s" [expr {100.0 * [dict get $worst error]}] \
        [dict get $worst figure] [dict get $worst corner] [dict get $worst netlist] \
        [expr {$misses ? "$misses of [llength $rows] comparisons miss the band, and each is a row of signoff/pending." : "Every comparison lies inside the band."}]]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}
