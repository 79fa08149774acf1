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
    variable settle_most_us  50.0
    variable guard           0.25
    variable read_w_least    0.84

    variable steps_most 40

    # Knobs whose last coarse move is bisected on the kit's grid, in order
    variable refined {write pullup pulldown}
    variable refine_points 31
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

# Widths and lengths that a table holds for one device, its ladder of
# coarse steps. Rows characterised on demand are not part of it.
proc size::table_sizes {rows device} {
    set widths {}
    set lengths {}
    foreach row $rows {
        if {[dict get $row device] ne $device || [dict exists $row source]} continue
        lappend widths [dict get $row w]
        lappend lengths [dict get $row l]
    }
    if {![llength $widths]} {
        error "size: the table holds no $device"
    }
    return [list w [lsort -real -unique $widths] l [lsort -real -unique $lengths]]
}

# Scaled sizes as the start, read devices at least their least width,
# each on the kit's grid and inside its model bins
proc size::start {scaled {kit sky130A}} {
    variable groups
    variable read_w_least
    set result {}
    dict for {device size} $scaled {
        set kind [dict get $size kind]
        set w [dict get $size w]
        if {$device in [dict get $groups read]} {
            set w [expr {max($w, $read_w_least)}]
        }
        if {[catch {kit::check_size ${kind}_01v8 $w [dict get $size l] $kit} checked]} {
            error "size: $device: $checked"
        }
        dict set result $device [list kind $kind w [lindex $checked 0] l [lindex $checked 1]]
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

# Value below 'value' in a sorted list, or empty at the bottom
proc size::previous {values value} {
    set found ""
    foreach entry $values {
        if {$entry < $value - 1e-9} {
            set found $entry
        }
    }
    return $found
}

# Current of an nfet size at a gate and drain of VDD, per device
proc size::strength {rows w l} {
    set tables [ondemand::complete [dict create tt $rows] [list [list nfet $w $l]]]
    set row [fit::lookup [dict get $tables tt] nfet_01v8 $w $l]
    return [expr {[dict get $row i_vdd_na_um] * $w}]
}

# One step of a knob, or an empty result where it has no room left.
# The pull-up weakens by the next length up (pullup) or speeds up by the
# next length down (speed). The write devices grow stronger, in length
# while the reverse short-channel effect still raises their current and
# then in width. The pull-down area grows in length first and then in
# width, and the read stack likewise.
proc size::step {sizes knob rows} {
    set table [table_sizes $rows [expr {$knob in {pullup speed} ? "pfet_01v8" : "nfet_01v8"}]]
    switch -- $knob {
        pullup {
            lassign [group_size $sizes pullup] w l
            set l [next [dict get $table l] $l]
            if {$l eq ""} { return "" }
            return [set_group $sizes pullup $w $l]
        }
        speed {
            lassign [group_size $sizes pullup] w l
            set l [previous [dict get $table l] $l]
            if {$l eq ""} { return "" }
            return [set_group $sizes pullup $w $l]
        }
        write {
            lassign [group_size $sizes write] w l
            set longer [next [dict get $table l] $l]
            if {$longer ne "" && [strength $rows $w $longer] > [strength $rows $w $l]} {
                return [set_group $sizes write $w $longer]
            }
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

# Margins of one set of sizes: tt with mismatch, ss and ff nominal. The
# mismatch margins other than the read spread are left out while a
# nominal margin fails, because the knobs that the failures call for
# do not depend on them then, and they take most of the time.
proc size::evaluate {sizes tables {full 0}} {
    set sigmas [predict::sigmas $sizes]
    set result {}
    foreach corner {tt ss ff} {
        if {![dict exists $tables $corner]} {
            error "size: no table of $corner"
        }
        dict set result $corner [predict::corner $sizes [dict get $tables $corner] $sigmas 0]
    }
    set cell [predict::cell $sizes [dict get $tables tt]]
    dict set result tt read_sigma_pct [expr {100.0 * [predict::read_spread $cell $sigmas]}]
    if {$full || ![dict size [dict remove [failures $result] read_sigma]]} {
        dict set result tt [predict::corner $sizes [dict get $tables tt] $sigmas]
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
    variable settle_most_us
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
        set settle [expr {$grow * [dict get $values write_settle_us]}]
        if {!($settle <= $settle_most_us) || ![dict get $values write_settled]} {
            dict set failed settle_$corner $settle
        }
        if {[dict exists $values read_sigma_pct] && !([dict get $values read_sigma_pct] <= $read_sigma_most)} {
            dict set failed read_sigma [dict get $values read_sigma_pct]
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
        set settle [expr {$grow * [dict get $values write_settle_mc_us]}]
        if {!($settle <= $settle_most_us)} {
            dict set failed settle_mc $settle
        }
    }
    return $failed
}

# Knobs that the failures call for, in order. A weak write takes
# stronger write devices while they have room, then a longer pull-up. A
# cell that does not write does not settle either, so a slow write that
# writes takes a shorter pull-up. A low hold margin takes more pull-down
# area. The read stack moves alone.
proc size::remedies {failed} {
    set knobs {}
    set names [dict keys $failed]
    if {[lsearch -glob $names write_*] >= 0} {
        lappend knobs {write pullup}
    } elseif {[lsearch -glob $names settle_*] >= 0} {
        lappend knobs {speed}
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

# Steps from the paper's sizes until every guarded margin holds, then
# each knob refined on the kit's grid. Each step is logged with its
# sizes, figures and failures.
proc size::search {tables {kit sky130A}} {
    variable steps_most
    set scaled [scaled $kit]
    set sizes [start [dict get $scaled sizes] $kit]
    set ladder [dict get $tables tt]
    set log {}
    set moves {}
    for {set count 0} {$count < $steps_most} {incr count} {
        set tables [ondemand::complete $tables [ondemand::sizes_of $sizes] [ahead $sizes $ladder]]
        set figures [evaluate $sizes $tables]
        set failed [failures $figures]
        set entry [dict create sizes $sizes figures $figures failed $failed knobs {}]
        if {![dict size $failed]} {
            lappend log $entry
            set refined [refine $sizes $tables $moves $kit]
            foreach step [dict get $refined steps] {
                lappend log $step
            }
            return [dict create factor [dict get $scaled factor] scaled [dict get $scaled sizes] \
                sizes [dict get $refined sizes] steps $log]
        }
        set moved {}
        foreach choices [remedies $failed] {
            set done 0
            foreach knob $choices {
                set next [step $sizes $knob $ladder]
                if {$next ne ""} {
                    set group [expr {$knob eq "speed" ? "pullup" : $knob}]
                    lassign [group_size $sizes $group] w l
                    lassign [group_size $next $group] next_w next_l
                    set quantity [expr {$next_w != $w ? "w" : "l"}]
                    set first [expr {$quantity eq "w" ? $w : $l}]
                    if {[dict exists $moves $group] && [lindex [dict get $moves $group] 0] eq $quantity} {
                        set first [lindex [dict get $moves $group] 1]
                    }
                    dict set moves $group [list $quantity $first [expr {$quantity eq "w" ? $next_w : $next_l}]]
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

        # a search that comes back to earlier sizes would loop
        set index 0
        foreach earlier $log {
            incr index
            if {[dict get $earlier sizes] eq $sizes} {
                error "size: step [llength $log] returns to the sizes of step $index, and [join [dict keys $failed] {, }] still fail"
            }
        }
    }
    error "size: the margins still fail after $steps_most steps"
}

# Sizes off the ladder that the knobs may reach from here: every ladder
# length at a group's width and every ladder width at its length
proc size::ahead {sizes ladder} {
    variable groups
    set result {}
    dict for {group devices} $groups {
        set kind [dict get $sizes [lindex $devices 0] kind]
        lassign [group_size $sizes $group] w l
        set table [table_sizes $ladder ${kind}_01v8]
        set on_ladder [expr {[lsearch -real [dict get $table w] $w] >= 0 && [lsearch -real [dict get $table l] $l] >= 0}]
        if {$on_ladder} continue
        foreach length [dict get $table l] {
            lappend result [list $kind $w $length]
        }
        foreach width [dict get $table w] {
            lappend result [list $kind $width $l]
        }
    }
    return $result
}

# Sizes with the W or the L of one group set to 'value'
proc size::set_quantity {sizes group quantity value} {
    lassign [group_size $sizes $group] w l
    return [expr {$quantity eq "w" ? [set_group $sizes $group $value $l] : [set_group $sizes $group $w $value]}]
}

# One trial of a refined knob: whether every guarded margin holds with
# one quantity of a group at 'value', and the step that logs it
proc size::trial {sizes group quantity value tables} {
    set value [format %.3f $value]
    set sizes [set_quantity $sizes $group $quantity $value]
    set figures [evaluate $sizes $tables]
    set failed [failures $figures]
    set ok [expr {![dict size $failed]}]
    set step [dict create sizes $sizes figures $figures failed $failed \
        knobs [list "refine $group [string toupper $quantity] $value: [expr {$ok ? "holds" : "fails"}]"]]
    return [list $ok $step]
}

# The quantity that each refined knob moved last, searched on the kit's
# grid. Between the value before its first move and the value where the
# coarse steps ended, the value nearest the first that still holds is
# kept, with every other knob as it ended. Each round characterises up
# to 'refine_points' values of the interval in one deck per corner and
# bisects among them. The read stack is kept as the coarse steps left
# it (see the sizing report, section 3).
proc size::refine {sizes tables moves kit} {
    variable refined
    variable refine_points
    set grid [kit::grid $kit]
    set steps {}
    foreach group $refined {
        if {![dict exists $moves $group]} continue
        lassign [dict get $moves $group] quantity from to
        lassign [group_size $sizes $group] w l
        set kind [dict get $sizes [lindex [dict get $size::groups $group] 0] kind]
        set failing [expr {round($from / $grid)}]
        set holding [expr {round($to / $grid)}]

        # the first value may hold once the other knobs have moved
        lassign [trial $sizes $group $quantity $from $tables] ok step
        lappend steps $step
        if {$ok} {
            set holding $failing
        }
        while {abs($holding - $failing) > 1} {
            set span [expr {abs($holding - $failing)}]
            set sign [expr {$holding > $failing ? 1 : -1}]
            set count [expr {min($span - 1, $refine_points)}]
            set points {}
            set ahead {}
            for {set i 1} {$i <= $count} {incr i} {
                set point [expr {$failing + $sign * round(double($i) * $span / ($count + 1))}]
                if {$point ni $points} {
                    lappend points $point
                    set value [format %.3f [expr {$point * $grid}]]
                    lappend ahead [expr {$quantity eq "w" ? [list $kind $value $l] : [list $kind $w $value]}]
                }
            }
            set tables [ondemand::complete $tables {} $ahead]

            # bisect among the characterised points
            set low -1
            set high [llength $points]
            while {$high - $low > 1} {
                set middle [expr {($low + $high) / 2}]
                lassign [trial $sizes $group $quantity [expr {[lindex $points $middle] * $grid}] $tables] ok step
                lappend steps $step
                if {$ok} {
                    set high $middle
                } else {
                    set low $middle
                }
            }
            if {$high < [llength $points]} {
                set holding [lindex $points $high]
            }
            if {$low >= 0} {
                set failing [lindex $points $low]
            }
        }
        set sizes [set_quantity $sizes $group $quantity [expr {$holding * $grid}]]
    }
    set figures [evaluate $sizes $tables 1]
    if {[dict size [failures $figures]]} {
        error "size: the refined sizes fail [join [dict keys [failures $figures]] {, }]"
    }
    lappend steps [dict create sizes $sizes figures $figures failed {} knobs {}]
    return [dict create sizes $sizes steps $steps]
}

# ------------------------------------------------------------------
# Trade
# ------------------------------------------------------------------

# Sizes of the trade table: every characterised pull-up length from
# 0.22 um up to 0.50 um at the chosen pull-up width, with the write
# devices as chosen and as they started, the rest as chosen
proc size::trade_sizes {result rows} {
    set chosen [dict get $result sizes]
    set start [dict get [lindex [dict get $result steps] 0] sizes]
    lassign [group_size $chosen pullup] w
    set lengths {}
    foreach length [dict get [table_sizes $rows pfet_01v8] l] {
        if {$length >= 0.22 - 1e-9 && $length <= 0.50 + 1e-9} {
            lappend lengths $length
        }
    }
    set result {}
    foreach write [list [group_size $chosen write] [group_size $start write]] {
        foreach length $lengths {
            set sizes [set_group [set_group $chosen pullup $w $length] write {*}$write]
            if {$sizes ni $result} {
                lappend result $sizes
            }
        }
    }
    return $result
}

# DRV at tt of each set of sizes, from cell_static on its schematic
proc size::drv {sizes_list root jobs} {
    set body [spice::body [file join $::euclase::root benches cell_static.sp]]
    set folders {}
    set index 0
    foreach sizes $sizes_list {
        incr index
        set folder [file join $root trade_$index]
        file mkdir $folder
        set cell [netlist::write [file join $folder bitcell9t.spice] $sizes]
        lappend folders [spice::prepare $folder $body tt includes [list $cell]]
    }
    spice::run_all $folders $jobs
    set result {}
    foreach folder $folders {
        lappend result [dict get [spice::expect $folder drv_mv] drv_mv]
    }
    return $result
}

# Rows of the trade table: sizes, predicted figures and failures, DRV
proc size::trade {result tables root jobs} {
    set sizes_list [trade_sizes $result [dict get $tables tt]]
    set wanted {}
    foreach sizes $sizes_list {
        lappend wanted {*}[ondemand::sizes_of $sizes]
    }
    set tables [ondemand::complete $tables {} $wanted]
    set drvs [drv $sizes_list $root $jobs]
    set rows {}
    foreach sizes $sizes_list drv $drvs {
        set figures [evaluate $sizes $tables 1]
        lappend rows [dict create sizes $sizes figures $figures failed [failures $figures] drv_mv $drv]
    }
    return $rows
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

proc size::write_report {path result command {trade {}}} {
    variable guard
    variable groups
    variable settle_most_us
    set lines {}
    lappend lines "<!-- Generated by sizing/euclase.tcl size. -->" ""
    lappend lines "# Sizing of bitcell9t" ""
    lappend lines "The engine sizes bitcell9t from the paper's starting sizes (An Ultra-Low Energy Subthreshold SRAM Bitcell for Energy Constrained Biomedical Applications, Sections 4 and 7). Every margin is predicted from the fitted device tables, at tt with mismatch and at ss and ff without, and the sizes move one knob at a time until each margin holds with the guard below. The figures come from the run \`$command\` of [clock format [clock seconds] -format %Y-%m-%d -gmt 1]."
    lappend lines "" "## 1 Starting point" ""
    lappend lines [format "The paper's sizes are scaled by %.3f so that the narrowest device sits at the kit's least width, and snapped to the kit's grid of %s um. Read devices are at least 0.84 um wide. A size that the fitted tables lack is characterised on demand at tt, ss and ff and cached under build/engine/ondemand. Sizes are W/L in um." [dict get $result factor] [kit::grid]]
    lappend lines "" "| Device | Paper | Scaled | Start |" "|---|---|---|---|"
    set start [dict get [lindex [dict get $result steps] 0] sizes]
    foreach device [lsort [dict keys $paper::sizes]] {
        set paper [dict get $paper::sizes $device]
        set scaled [dict get $result scaled $device]
        set first [dict get $start $device]
        lappend lines [format "| %s | %.2f/%.2f | %.3f/%.3f | %.3f/%.3f |" $device [dict get $paper w] [dict get $paper l] \
            [dict get $scaled w] [dict get $scaled l] [dict get $first w] [dict get $first l]]
    }
    lappend lines "" "## 2 Targets" ""
    lappend lines [format "A margin holds when the prediction, with %d%% of it taken off (the acceptance band of the predictions), still meets the specification's bound. The hold margin must be at least 30 mV at tt, ss and ff and in mean less three sigma. The write margin must stay above 0 mV with the trip raised by %d%%, at every corner and in mean less three sigma. The read-current sigma must be at most 8%% of the mean, which keeps the mismatch term of the worst end-point INL of 40 samples near 0.4 LSB. The write settling time, raised by %d%%, must be at most %.0f us at every corner and at three sigma of mismatch, and a write that does not settle within cell_static's transient fails." [expr {round(100 * $guard)}] [expr {round(100 * $guard)}] [expr {round(100 * $guard)}] $settle_most_us]
    lappend lines "" "## 3 Steps" ""
    lappend lines "Each step is given below with its sizes (pull-down, pull-up, write and read, W/L in um), the guarded margins that fail and the knob that it moves. The mismatch margins other than the read spread are evaluated only in a step where every nominal margin holds, because until then they do not change the knob that moves."
    lappend lines "" "The coarse steps move a knob to the next width or length of the fitted tables. Once every margin holds, the quantity that each of the write devices, the pull-up and the pull-down moved last is searched on the kit's grid between its value before that run of moves and its final value, with every other device as it ended, and the value nearest the first that still holds is kept. The search characterises up to $size::refine_points values of the interval in one deck per corner and bisects among them, so every trial below is a characterised size. The read stack is kept as the coarse steps left it. Its last step takes the read-current sigma from about 10% to 7.5% of the mean, the front-end INL of the column over 40 samples already misses its bound at that sigma, and the replica window and the converter copy the read stack." ""
    lappend lines "| Step | Pull-down | Pull-up | Write | Read | Failing (guarded) | Moved |" "|---|---|---|---|---|---|---|"
    set index 0
    foreach entry [dict get $result steps] {
        incr index
        set cells {}
        foreach group {pulldown pullup write read} {
            lappend cells [format %.3f/%.3f {*}[group_size [dict get $entry sizes] $group]]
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
    lappend lines "" [format "A written node settles within 10 mV of VDD %.1f us after the rise of a %.0f us WWL pulse at tt, %.1f us at ss and %.1f us at ff, and %.1f us at tt with three sigma of mismatch (the log of the time has a sigma of %.3f). The node that rises after a write of one is QB, which carries the gate of M9, so that write is the slower." \
        [dict get $tt write_settle_us] [expr {1e6 * $predict::write_pulse}] [dict get $last figures ss write_settle_us] \
        [dict get $last figures ff write_settle_us] [dict get $tt write_settle_mc_us] [dict get $tt write_settle_spread]]
    if {[llength $trade]} {
        lappend lines "" "## 5 Trade" ""
        lappend lines "The write settling bound and the write margin pull the pull-up in opposite directions. A shorter pull-up settles faster but is harder to write against, and a longer one the reverse. The table below gives the predicted figures of every characterised pull-up length from 0.22 to 0.50 um, with the write devices as chosen and as they started and every other device as chosen. DRV at tt comes from cell_static on each row's schematic in ngspice, the other figures from the engine. A row holds when every guarded target of section 2 holds. Sizes are W/L in um."
        lappend lines "" "| Pull-up | Write | Write margin, mean less 3 sigma (mV) | HSNM, mean less 3 sigma (mV) | Write settling at ss (us) | Write settling at tt, 3 sigma (us) | DRV at tt (mV) | Holds |" "|---|---|---|---|---|---|---|---|"
        foreach row $trade {
            set sizes [dict get $row sizes]
            set figures [dict get $row figures]
            set failed [dict keys [dict get $row failed]]
            lappend lines [format "| %.2f/%.2f | %.2f/%.2f | %.1f | %.1f | %.1f | %.1f | %.1f | %s |" \
                {*}[group_size $sizes pullup] {*}[group_size $sizes write] \
                [dict get $figures tt write_margin_mc_mv] [dict get $figures tt hsnm_mc_mv] \
                [dict get $figures ss write_settle_us] [dict get $figures tt write_settle_mc_us] [dict get $row drv_mv] \
                [expr {[llength $failed] ? "no ([join $failed {, }])" : "yes"}]]
        }
    }
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}
