# ------------------------------------------------------------------
# size.tcl   bitcell9t sizes from the paper's ratios
# ------------------------------------------------------------------

namespace eval size {
    variable vdd 0.40

    # Device groups that share one size
    variable groups {
        pulldown {M1 M3}
        pullup   {M2 M4}
        write    {M5 M6 M7}
        read     {M8 M9}
    }

    # Bounds of the margins. The guard takes the acceptance band of the
    # predictions off each margin, so a prediction that reads 25% high
    # still leaves the cell inside the specification.
    variable hsnm_least_mv   30.0
    variable write_least_mv  0.0
    variable read_sigma_most 8.0
    variable guard           0.25
    variable read_w_least    0.84

    variable steps_most 40
}

proc size::snap {value grid} {
    return [format %.3f [expr {round($value / $grid) * $grid}]]
}

# ------------------------------------------------------------------
# Starting point
# ------------------------------------------------------------------

# Paper sizes scaled so the narrowest device sits at the kit's least
# width, lengths raised to the kit's least, all on the layout grid
proc size::scaled {{kit sky130A}} {
    set narrowest ""
    dict for {device size} $paper::sizes {
        set w [dict get $size w]
        if {$narrowest eq "" || $w < $narrowest} {
            set narrowest $w
        }
    }
    set least 0.0
    foreach kind {nfet pfet} {
        set least [expr {max($least, [dict get [kit::least_size ${kind}_01v8 $kit] w])}]
    }
    set factor [expr {$least / $narrowest}]
    set grid [kit::grid $kit]
    set result {}
    dict for {device size} $paper::sizes {
        set kind [dict get $size kind]
        set least_l [dict get [kit::least_size ${kind}_01v8 $kit] l]
        dict set result $device [list kind $kind \
            w [snap [expr {[dict get $size w] * $factor}] $grid] \
            l [snap [expr {max([dict get $size l], $least_l)}] $grid]]
    }
    return [list factor $factor sizes $result]
}

# Widths and lengths that a table holds for one device
proc size::table_sizes {rows device} {
    set widths {}
    set lengths {}
    foreach row $rows {
        if {[dict get $row device] ne $device} continue
        lappend widths [dict get $row w]
        lappend lengths [dict get $row l]
    }
    if {![llength $widths]} {
        error "size: the table holds no $device"
    }
    return [list w [lsort -real -unique $widths] l [lsort -real -unique $lengths]]
}

# Scaled sizes moved onto the table, because only a characterised size
# can be predicted: the next width up and the nearest length
proc size::start {scaled rows} {
    variable groups
    variable read_w_least
    set result {}
    dict for {device size} $scaled {
        set kind [dict get $size kind]
        set table [table_sizes $rows ${kind}_01v8]
        set want_w [dict get $size w]
        if {$device in [dict get $groups read]} {
            set want_w [expr {max($want_w, $read_w_least)}]
        }
        set w ""
        foreach width [dict get $table w] {
            if {$width >= $want_w - 1e-9} {
                set w $width
                break
            }
        }
        if {$w eq ""} {
            error "size: $device at $want_w um is wider than the table"
        }
        set l ""
        foreach length [dict get $table l] {
            if {$l eq "" || abs($length - [dict get $size l]) < abs($l - [dict get $size l])} {
                set l $length
            }
        }
        dict set result $device [list kind $kind w [format %.3f $w] l [format %.3f $l]]
    }
    return $result
}

# ------------------------------------------------------------------
# Knobs
# ------------------------------------------------------------------

proc size::group_size {sizes group} {
    variable groups
    set first [lindex [dict get $groups $group] 0]
    return [list [dict get $sizes $first w] [dict get $sizes $first l]]
}

proc size::set_group {sizes group w l} {
    variable groups
    foreach device [dict get $groups $group] {
        dict set sizes $device w [format %.3f $w]
        dict set sizes $device l [format %.3f $l]
    }
    return $sizes
}

# Next value above 'value' in a sorted list, or empty at the top
proc size::next {values value} {
    foreach entry $values {
        if {$entry > $value + 1e-9} {
            return $entry
        }
    }
    return ""
}

# One step of a knob, or an empty result where it has no room left.
# Pull-up length and write width move alone. The pull-down area grows
# in length first and then in width, and the read stack likewise.
proc size::step {sizes knob rows} {
    set table [table_sizes $rows [expr {$knob eq "pullup" ? "pfet_01v8" : "nfet_01v8"}]]
    switch -- $knob {
        pullup {
            lassign [group_size $sizes pullup] w l
            set l [next [dict get $table l] $l]
            if {$l eq ""} { return "" }
            return [set_group $sizes pullup $w $l]
        }
        write {
            lassign [group_size $sizes write] w l
            set w [next [dict get $table w] $w]
            if {$w eq ""} { return "" }
            return [set_group $sizes write $w $l]
        }
        pulldown - read {
            lassign [group_size $sizes $knob] w l
            set longer [next [dict get $table l] $l]
            if {$longer ne ""} {
                return [set_group $sizes $knob $w $longer]
            }
            set wider [next [dict get $table w] $w]
            if {$wider eq ""} { return "" }
            return [set_group $sizes $knob $wider $l]
        }
        default {
            error "size: unknown knob $knob"
        }
    }
}

# ------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------

# Margins of one set of sizes: tt with mismatch, ss and ff nominal
proc size::evaluate {sizes tables} {
    set sigmas [predict::sigmas $sizes]
    set result {}
    foreach corner {tt ss ff} {
        if {![dict exists $tables $corner]} {
            error "size: no table of $corner"
        }
        dict set result $corner [predict::corner $sizes [dict get $tables $corner] $sigmas [expr {$corner eq "tt"}]]
    }
    return $result
}

# Failing margins after the guard, as a dict of name and guarded value
proc size::failures {figures} {
    variable vdd
    variable hsnm_least_mv
    variable write_least_mv
    variable read_sigma_most
    variable guard
    variable read_w_least
    set keep [expr {1.0 - $guard}]
    set grow [expr {1.0 + $guard}]
    set failed {}
    dict for {corner values} $figures {
        set hsnm [expr {$keep * [dict get $values hsnm_mv]}]
        if {!($hsnm >= $hsnm_least_mv)} {
            dict set failed hsnm_$corner $hsnm
        }
        set margin [expr {1000.0 * $vdd - $grow * [dict get $values write_trip_mv]}]
        if {!($margin > $write_least_mv)} {
            dict set failed write_$corner $margin
        }
        if {![dict exists $values hsnm_mean_mv]} continue
        set hsnm [expr {$keep * [dict get $values hsnm_mean_mv] - 3.0 * [dict get $values hsnm_sigma_mv]}]
        if {!($hsnm >= $hsnm_least_mv)} {
            dict set failed hsnm_mc $hsnm
        }
        set trip [expr {1000.0 * $vdd - [dict get $values write_margin_mean_mv]}]
        set margin [expr {1000.0 * $vdd - $grow * $trip - 3.0 * [dict get $values write_margin_sigma_mv]}]
        if {!($margin > $write_least_mv)} {
            dict set failed write_mc $margin
        }
        if {!([dict get $values read_sigma_pct] <= $read_sigma_most)} {
            dict set failed read_sigma [dict get $values read_sigma_pct]
        }
    }
    return $failed
}

# Knobs that the failures call for, in order. A weak write takes a
# longer pull-up while one is left, then wider write devices. A low
# hold margin takes more pull-down area. The read stack moves alone.
proc size::remedies {failed} {
    set knobs {}
    set names [dict keys $failed]
    if {[lsearch -glob $names write_*] >= 0} {
        lappend knobs {pullup write}
    } elseif {[lsearch -glob $names hsnm_*] >= 0} {
        lappend knobs {pulldown}
    }
    if {"read_sigma" in $names} {
        lappend knobs {read}
    }
    return $knobs
}

# ------------------------------------------------------------------
# Search
# ------------------------------------------------------------------

# Steps from the paper's sizes until every guarded margin holds. Each
# step is logged with its sizes, figures and failures.
proc size::search {tables {kit sky130A}} {
    variable steps_most
    set scaled [scaled $kit]
    set sizes [start [dict get $scaled sizes] [dict get $tables tt]]
    set log {}
    for {set count 0} {$count < $steps_most} {incr count} {
        set figures [evaluate $sizes $tables]
        set failed [failures $figures]
        set entry [dict create sizes $sizes figures $figures failed $failed knobs {}]
        if {![dict size $failed]} {
            lappend log $entry
            return [dict create factor [dict get $scaled factor] scaled [dict get $scaled sizes] \
                sizes $sizes steps $log]
        }
        set moved {}
        foreach choices [remedies $failed] {
            set done 0
            foreach knob $choices {
                set next [step $sizes $knob [dict get $tables tt]]
                if {$next ne ""} {
                    set sizes $next
                    lappend moved $knob
                    set done 1
                    break
                }
            }
            if {!$done} {
                error "size: [join $choices { and }] have no room left, and [join [dict keys $failed] {, }] still fail"
            }
        }
        dict set entry knobs $moved
        lappend log $entry
    }
    error "size: the margins still fail after $steps_most steps"
}

# ------------------------------------------------------------------
# Output
# ------------------------------------------------------------------

proc size::write {path sizes} {
    variable groups
    variable read_w_least
    foreach device [dict get $groups read] {
        if {[dict get $sizes $device w] < $read_w_least - 1e-9} {
            error "size: read devices must be at least $read_w_least um wide, $device is [dict get $sizes $device w] um"
        }
    }
    set lines {}
    lappend lines "# [string repeat - 66]"
    lappend lines "# bitcell9t.sizes.tcl   bitcell9t device sizes"
    lappend lines "# [string repeat - 66]"
    lappend lines ""
    lappend lines "# Generated by sizing/euclase.tcl size from the fitted tables in"
    lappend lines "# results/fits. Run it again rather than editing this file."
    lappend lines ""
    lappend lines "set bitcell9t_sizes \{"
    foreach device [lsort [dict keys $sizes]] {
        set size [dict get $sizes $device]
        lappend lines [format "    %-3s \{kind %s  w %6.3f  l %6.3f\}" $device \
            [dict get $size kind] [dict get $size w] [dict get $size l]]
    }
    lappend lines "\}"
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

proc size::write_report {path result command} {
    variable guard
    variable groups
    set lines {}
    lappend lines "<!-- Generated by sizing/euclase.tcl size. -->" ""
    lappend lines "# Sizing of bitcell9t" ""
    lappend lines "The engine sizes bitcell9t from the paper's starting sizes (An Ultra-Low Energy Subthreshold SRAM Bitcell for Energy Constrained Biomedical Applications, Sections 4 and 7). Every margin is predicted from the fitted device tables, at tt with mismatch and at ss and ff without, and the sizes move one knob at a time until each margin holds with the guard below. The figures come from the run \`$command\` of [clock format [clock seconds] -format %Y-%m-%d -gmt 1]."
    lappend lines "" "## 1 Starting point" ""
    lappend lines [format "The paper's sizes are scaled by %.3f so that the narrowest device sits at the kit's least width, and snapped to the layout grid. Each is then moved to the next characterised width up and the nearest characterised length, because only those can be predicted. Read devices are at least 0.84 um wide. Sizes are W/L in um." [dict get $result factor]]
    lappend lines "" "| Device | Paper | Scaled | Start |" "|---|---|---|---|"
    set start [dict get [lindex [dict get $result steps] 0] sizes]
    foreach device [lsort [dict keys $paper::sizes]] {
        set paper [dict get $paper::sizes $device]
        set scaled [dict get $result scaled $device]
        set first [dict get $start $device]
        lappend lines [format "| %s | %.2f/%.2f | %.3f/%.3f | %.2f/%.2f |" $device [dict get $paper w] [dict get $paper l] \
            [dict get $scaled w] [dict get $scaled l] [dict get $first w] [dict get $first l]]
    }
    lappend lines "" "## 2 Targets" ""
    lappend lines [format "A margin holds when the prediction, with %d%% of it taken off (the acceptance band of the predictions), still meets the specification's bound. The hold margin must be at least 30 mV at tt, ss and ff and in mean less three sigma. The write margin must stay above 0 mV with the trip raised by %d%%, at every corner and in mean less three sigma. The read-current sigma must be at most 8%% of the mean, which keeps the mismatch term of the worst end-point INL of 40 samples near 0.4 LSB." [expr {round(100 * $guard)}] [expr {round(100 * $guard)}]]
    lappend lines "" "## 3 Steps" ""
    lappend lines "Each step is given below with its sizes (pull-down, pull-up, write and read, W/L in um), the guarded margins that fail and the knob that it moves." ""
    lappend lines "| Step | Pull-down | Pull-up | Write | Read | Failing (guarded) | Moved |" "|---|---|---|---|---|---|---|"
    set index 0
    foreach entry [dict get $result steps] {
        incr index
        set cells {}
        foreach group {pulldown pullup write read} {
            lappend cells [format %.2f/%.2f {*}[group_size [dict get $entry sizes] $group]]
        }
        set failed {}
        dict for {name value} [dict get $entry failed] {
            lappend failed [format "%s %.1f" $name $value]
        }
        if {![llength $failed]} {
            set failed [list none]
        }
        set moved [dict get $entry knobs]
        if {![llength $moved]} {
            set moved [list none]
        }
        lappend lines "| $index | [join $cells { | }] | [join $failed {, }] | [join $moved {, }] |"
    }
    set last [lindex [dict get $result steps] end]
    set tt [dict get $last figures tt]
    lappend lines "" "## 4 Result" ""
    lappend lines [format "The last step holds every target. At tt its predicted hold margin is %.1f mV (mean less three sigma %.1f mV), its write margin %.1f mV (mean less three sigma %.1f mV), and its read current %.3f nA with a sigma of %.1f%% of the mean. At ss and ff the hold margins are %.1f and %.1f mV and the write margins %.1f and %.1f mV. The sizes are written to cells/bitcell9t.sizes.tcl, and every corner's predictions with their sources are in the report on the predicted margins of bitcell9t." \
        [dict get $tt hsnm_mv] [dict get $tt hsnm_mc_mv] [dict get $tt write_margin_mv] [dict get $tt write_margin_mc_mv] \
        [dict get $tt read_current_na] [dict get $tt read_sigma_pct] \
        [dict get $last figures ss hsnm_mv] [dict get $last figures ff hsnm_mv] \
        [dict get $last figures ss write_margin_mv] [dict get $last figures ff write_margin_mv]]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}
