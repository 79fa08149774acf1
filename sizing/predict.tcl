# ------------------------------------------------------------------
# predict.tcl   bitcell9t margins from the fitted device tables
# ------------------------------------------------------------------

package require math::special

namespace eval predict {
    variable vdd       0.40
    variable thermal   0.025852
    variable reference 0.20

    # Sample points of the transfer curves and of Q in the write trip
    variable curve_points 201
    variable trip_coarse  0.010
    variable trip_fine    0.001

    # Mismatch draws of the worst-INL estimate
    variable inl_samples 40
    variable inl_rows    16
    variable inl_trials  400
    variable inl_seed    1

    # Rows of the cell, in the order of the device table
    variable devices {M1 M2 M3 M4 M5 M6 M7 M8 M9}

    # Write settling: the column's WWL pulse, the band below VDD that
    # counts as settled, the ceiling of cell_static's transient, the
    # largest move of a node in one step and the longest step
    variable write_pulse    20e-6
    variable settle_band    0.010
    variable settle_ceiling 400e-6
    variable settle_move    0.002
    variable settle_step    2e-6

    # Wiring of the drawn cell on Q and QB in F, from signoff extract of
    # the committed layout: every extracted capacitor on the node, with
    # the one between Q and QB counted twice because the two nodes swing
    # apart in a write. A test holds it to a fresh extraction.
    variable wiring {Q 3.2e-15 QB 2.6e-15}
}

# ------------------------------------------------------------------
# Device model
# ------------------------------------------------------------------

# Coefficients of one device from its table row. Above the fit window
# the current falls below the exponential line. The fall is a quadratic
# in log current through the two measured points, the gate at the
# reference (i_ref_res_dec) and the gate at VDD (vdd_ratio).
proc predict::device {row} {
    variable vdd
    variable reference
    foreach key {device w l slope_mv_dec i_ref_pa_um i_ref_res_dec dibl_mv_v vdd_ratio} {
        if {![dict exists $row $key]} {
            error "predict: the table row has no $key"
        }
        if {$key ne "device" && ![regexp $spice::number [dict get $row $key]]} {
            error "predict: $key of the table row is not a number: [dict get $row $key]"
        }
    }
    if {[dict get $row vdd_ratio] <= 0 || [dict get $row i_ref_pa_um] <= 0 || [dict get $row slope_mv_dec] <= 0} {
        error "predict: the table row of [dict get $row device] [dict get $row w]/[dict get $row l] is not physical"
    }
    set top $fit::window_top
    set near [expr {$reference - $top}]
    set far [expr {$vdd - $top}]
    set r1 [dict get $row i_ref_res_dec]
    set r2 [expr {log10([dict get $row vdd_ratio])}]
    set c2 [expr {($r2 - $r1 * $far / $near) / ($far * $far - $far * $near)}]
    set c1 [expr {($r1 - $c2 * $near * $near) / $near}]
    set w [dict get $row w]
    return [dict create \
        kind   [string range [dict get $row device] 0 3] \
        w      $w \
        l      [dict get $row l] \
        level  [expr {log10([dict get $row i_ref_pa_um] * $w * 1e-12)}] \
        b      [expr {1000.0 / [dict get $row slope_mv_dec]}] \
        dibl   [expr {[dict get $row dibl_mv_v] / 1000.0}] \
        c1     $c1 \
        c2     $c2 \
        row    $row]
}

# Current of a device with its drain above its source, in A. The gate
# shift is a threshold shift, positive for a weaker device.
proc predict::forward {device vgs vds shift} {
    variable vdd
    variable thermal
    variable reference
    set gate [expr {$vgs - $shift}]
    set decades [expr {[dict get $device level] + [dict get $device b] * ($gate - $reference
        + [dict get $device dibl] * ($vds - $vdd))}]
    set above [expr {$gate - $fit::window_top}]
    if {$above > 0} {
        set decades [expr {$decades + [dict get $device c1] * $above + [dict get $device c2] * $above * $above}]
    }
    return [expr {10.0 ** $decades * (1.0 - exp(-$vds / $thermal)) / (1.0 - exp(-$vdd / $thermal))}]
}

# Drain to source current of an nfet. Source and drain swap below zero.
proc predict::nfet {device vg vd vs {shift 0.0}} {
    if {$vd >= $vs} {
        return [forward $device [expr {$vg - $vs}] [expr {$vd - $vs}] $shift]
    }
    return [expr {-[forward $device [expr {$vg - $vd}] [expr {$vs - $vd}] $shift]}]
}

# Source to drain current of a pfet, the nfet mirrored about ground
proc predict::pfet {device vg vd vs {shift 0.0}} {
    return [nfet $device [expr {-$vg}] [expr {-$vd}] [expr {-$vs}] $shift]
}

# ------------------------------------------------------------------
# Circuits
# ------------------------------------------------------------------

# Output of an inverter, where the pull-up and pull-down currents meet
proc predict::inverter {down up vin {shift_down 0.0} {shift_up 0.0}} {
    variable vdd
    set low 0.0
    set high $vdd
    for {set i 0} {$i < 36} {incr i} {
        set middle [expr {($low + $high) / 2}]
        set sink [nfet $down $vin $middle 0.0 $shift_down]
        set source [pfet $up $vin $middle $vdd $shift_up]
        if {$sink > $source} {
            set high $middle
        } else {
            set low $middle
        }
    }
    return [expr {($low + $high) / 2}]
}

proc predict::inputs {} {
    variable vdd
    variable curve_points
    set inputs {}
    for {set i 0} {$i < $curve_points} {incr i} {
        lappend inputs [expr {$vdd * $i / ($curve_points - 1)}]
    }
    return $inputs
}

proc predict::curve {down up {shift_down 0.0} {shift_up 0.0}} {
    set outputs {}
    foreach vin [inputs] {
        lappend outputs [inverter $down $up $vin $shift_down $shift_up]
    }
    return $outputs
}

# Current of two nfets in series, from the top drain to ground. The
# middle node settles where both carry one current, and the body
# effect of the top device is left out.
proc predict::stack {top bottom gate_top gate_bottom drain {shift_top 0.0} {shift_bottom 0.0}} {
    set low 0.0
    set high $drain
    for {set i 0} {$i < 48} {incr i} {
        set middle [expr {($low + $high) / 2}]
        set upper [nfet $top $gate_top $drain $middle $shift_top]
        set lower [nfet $bottom $gate_bottom $middle 0.0 $shift_bottom]
        if {$upper > $lower} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [nfet $bottom $gate_bottom [expr {($low + $high) / 2}] 0.0 $shift_bottom]
}

# ------------------------------------------------------------------
# Cell figures
# ------------------------------------------------------------------

# Devices of the cell from its sizes and one corner's table
proc predict::cell {sizes rows} {
    variable devices
    set cell {}
    foreach name $devices {
        if {![dict exists $sizes $name]} {
            error "predict: the sizes give no $name"
        }
        set size [dict get $sizes $name]
        set row [fit::lookup $rows [dict get $size kind]_01v8 [dict get $size w] [dict get $size l]]
        dict set cell $name [device $row]
    }
    return $cell
}

proc predict::shift {shifts name} {
    if {[dict exists $shifts $name]} {
        return [dict get $shifts $name]
    }
    return 0.0
}

# Largest square of the butterfly, in V: the curve of M3 and M4 (QB
# against Q) and that of M1 and M2 (Q against QB)
proc predict::hsnm {cell {shifts {}}} {
    set inputs [inputs]
    set qb [curve [dict get $cell M3] [dict get $cell M4] [shift $shifts M3] [shift $shifts M4]]
    set q [curve [dict get $cell M1] [dict get $cell M2] [shift $shifts M1] [shift $shifts M2]]
    return [hsnm::lobes $inputs $qb $inputs $q]
}

# Read current in A with QB and RWL at VDD and RBL at 'rbl'
proc predict::read_current {cell rbl {shifts {}}} {
    variable vdd
    return [stack [dict get $cell M9] [dict get $cell M8] $vdd $vdd $rbl \
        [shift $shifts M9] [shift $shifts M8]]
}

# WWL at which a write flips the cell, in V. For every Q between the
# rails the other inverter sets QB, and the net current that the
# pull-up delivers beyond the pull-down must be taken by the write
# stack. The WWL that the stack needs for that current is found at
# each Q, and the cell holds while some Q needs more than WWL, so the
# trip is the largest need. 'side' is one (Q is pulled down through
# M6 and M7) or zero (QB through M5 and M7). A trip that no WWL can
# reach returns inf.
proc predict::write_trip {cell side {shifts {}}} {
    variable vdd
    variable trip_coarse
    variable trip_fine
    if {$side eq "one"} {
        lassign {M1 M2 M3 M4 M6} down up other_down other_up pass
    } elseif {$side eq "zero"} {
        lassign {M3 M4 M1 M2 M5} down up other_down other_up pass
    } else {
        error "predict: a write is of one or zero, not $side"
    }
    set tail M7
    set path {}
    foreach name {down up other_down other_up pass tail} {
        dict set path $name [dict get $cell [set $name]]
        dict set path shift_$name [shift $shifts [set $name]]
    }

    # coarse scan of Q, then a fine one about the largest need
    set coarse {}
    for {set node $trip_coarse} {$node < $vdd - 1e-9} {set node [expr {$node + $trip_coarse}]} {
        lappend coarse $node
    }
    set trip -inf
    set peak ""
    foreach node $coarse {
        set need [need $path $node]
        if {$need == inf} {
            return inf
        }
        if {$need > $trip} {
            set trip $need
            set peak $node
        }
    }
    if {$peak eq ""} {
        error "predict: no Q holds the cell against the pull-down, so the $side state does not hold"
    }
    set first [expr {max($trip_fine, $peak - $trip_coarse)}]
    set last [expr {min($vdd - $trip_fine, $peak + $trip_coarse)}]
    for {set node $first} {$node <= $last + 1e-9} {set node [expr {$node + $trip_fine}]} {
        set need [need $path $node]
        if {$need == inf} {
            return inf
        }
        set trip [expr {max($trip, $need)}]
    }
    return $trip
}

# WWL that the write stack needs to take the net pull-up current at
# one Q, -inf where the pull-down wins there and inf where no WWL can.
# 'path' holds the devices of one side and their shifts.
proc predict::need {path node} {
    variable vdd
    dict with path {}
    set other [inverter $other_down $other_up $node $shift_other_down $shift_other_up]
    set net [expr {[pfet $up $other $node $vdd $shift_up] - [nfet $down $other $node 0.0 $shift_down]}]
    if {$net <= 0} {
        return -inf
    }

    # tail node where the pass device carries the net current
    if {[nfet $pass $vdd $node 0.0 $shift_pass] <= $net} {
        return inf
    }
    set low 0.0
    set high $node
    for {set k 0} {$k < 40} {incr k} {
        set middle [expr {($low + $high) / 2}]
        if {[nfet $pass $vdd $node $middle $shift_pass] > $net} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set tail_node [expr {($low + $high) / 2}]

    # WWL at which the tail carries it
    set low -$vdd
    set high [expr {3 * $vdd}]
    if {[nfet $tail $high $tail_node 0.0 $shift_tail] < $net} {
        return inf
    }
    for {set k 0} {$k < 40} {incr k} {
        set middle [expr {($low + $high) / 2}]
        if {[nfet $tail $middle $tail_node 0.0 $shift_tail] < $net} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {($low + $high) / 2}]
}

# ------------------------------------------------------------------
# Write settling
# ------------------------------------------------------------------

# Capacitance of a table row in F
proc predict::capacitance {device column} {
    set row [dict get $device row]
    if {![dict exists $row $column]} {
        error "predict: the table row of [dict get $row device] [dict get $row w]/[dict get $row l] has no $column"
    }
    set value [dict get $row $column]
    if {![regexp $spice::number $value] || $value <= 0} {
        error "predict: $column of [dict get $row device] [dict get $row w]/[dict get $row l] is not a positive number: $value"
    }
    return [expr {$value * 1e-15}]
}

# Capacitance of Q and QB in F: the drains and the gates on each node,
# and the wiring of the layout unless 'wired' is false. M9 carries RBL
# at VDD on its drain, and its source Y follows, so its gate is taken
# with source and drain at the supply.
proc predict::node_caps {cell {wired 1}} {
    variable wiring
    set q 0.0
    foreach name {M1 M2 M6} {
        set q [expr {$q + [capacitance [dict get $cell $name] c_drain_ff]}]
    }
    foreach name {M3 M4} {
        set q [expr {$q + [capacitance [dict get $cell $name] c_gate_ff]}]
    }
    set qb [capacitance [dict get $cell M9] c_gate_high_ff]
    foreach name {M3 M4 M5} {
        set qb [expr {$qb + [capacitance [dict get $cell $name] c_drain_ff]}]
    }
    foreach name {M1 M2} {
        set qb [expr {$qb + [capacitance [dict get $cell $name] c_gate_ff]}]
    }
    if {$wired} {
        set q [expr {$q + [dict get $wiring Q]}]
        set qb [expr {$qb + [dict get $wiring QB]}]
    }
    return [list Q $q QB $qb]
}

# Wiring of Q and QB in F in an extracted netlist, counted as for
# predict::wiring. Every capacitor line must read 'Cname a b value'.
proc predict::wiring_of {path} {
    set text [spice::read_text $path predict]
    set q 0.0
    set qb 0.0
    set count 0
    foreach line [split $text \n] {
        if {![regexp -nocase {^c\S*\s} $line]} continue
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 4 || ![regexp $spice::number [lindex $fields 3]]} {
            error "predict: $path: unparsed capacitor line: $line"
        }
        lassign $fields name a b value
        set nodes [list $a $b]
        set twice [expr {"Q" in $nodes && "QB" in $nodes ? 2 : 1}]
        if {"Q" in $nodes} {
            set q [expr {$q + $twice * $value}]
        }
        if {"QB" in $nodes} {
            set qb [expr {$qb + $twice * $value}]
        }
        incr count
    }
    if {!$count} {
        error "predict: $path holds no capacitor"
    }
    return [list Q $q QB $qb]
}

# Node voltage after one backward Euler step of 'dt' from 'start', where
# 'current' (a command of the voltage) falls as the voltage rises. The
# step is solved by Newton's method inside a bracket that bisects
# wherever a Newton step would leave it.
proc predict::implicit {capacitance start dt current} {
    variable vdd
    set low [expr {-0.25 * $vdd}]
    set high [expr {1.25 * $vdd}]
    set load [expr {$capacitance / $dt}]
    set node [expr {min($high, max($low, $start + [{*}$current $start] / $load))}]
    for {set k 0} {$k < 60} {incr k} {
        set residue [expr {$load * ($node - $start) - [{*}$current $node]}]
        if {$residue > 0} {
            set high $node
        } else {
            set low $node
        }
        set slope [expr {$load - ([{*}$current [expr {$node + 1e-6}]] - [{*}$current $node]) / 1e-6}]
        set next [expr {$node - $residue / $slope}]
        if {!($next > $low && $next < $high)} {
            set next [expr {($low + $high) / 2}]
        }
        if {abs($next - $node) < 1e-8} {
            return $next
        }
        set node $next
    }
    error "predict: the write-settling step did not converge"
}

# Write path of one side: the falling node F and the rising node R with
# their pull-downs and pull-ups, the pass device on F and the tail
proc predict::settle_path {cell side shifts} {
    if {$side eq "one"} {
        lassign {M1 M2 M3 M4 M6 Q QB} fall_down fall_up rise_down rise_up pass fall rise
    } elseif {$side eq "zero"} {
        lassign {M3 M4 M1 M2 M5 QB Q} fall_down fall_up rise_down rise_up pass fall rise
    } else {
        error "predict: a write is of one or zero, not $side"
    }
    set path [list fall $fall rise $rise]
    foreach name {fall_down fall_up rise_down rise_up pass} {
        set device [set $name]
        dict set path $name [dict get $cell $device]
        dict set path shift_$name [shift $shifts $device]
    }
    dict set path tail [dict get $cell M7]
    dict set path shift_tail [shift $shifts M7]
    return $path
}

# Current of the write stack into its tail at each 2 mV of F, with WWL
# and the pass gate at VDD
proc predict::stack_table {path} {
    variable vdd
    variable stack_tables
    set key [list [dict get $path pass] [dict get $path tail] [dict get $path shift_pass] [dict get $path shift_tail]]
    if {[info exists stack_tables] && [dict exists $stack_tables $key]} {
        return [dict get $stack_tables $key]
    }
    set table {}
    set count [expr {round($vdd / 0.002)}]
    for {set k 0} {$k <= $count} {incr k} {
        lappend table [stack [dict get $path pass] [dict get $path tail] $vdd $vdd [expr {$k * 0.002}] \
            [dict get $path shift_pass] [dict get $path shift_tail]]
    }
    dict set stack_tables $key $table
    return $table
}

proc predict::stack_at {table node} {
    set position [expr {$node / 0.002}]
    if {$position <= 0} {
        return 0.0
    }
    set k [expr {int($position)}]
    if {$k >= [llength $table] - 1} {
        return [lindex $table end]
    }
    set low [lindex $table $k]
    return [expr {$low + ([lindex $table $k+1] - $low) * ($position - $k)}]
}

# Current into F and into R, in A
proc predict::fall_current {path table writing rise fall} {
    variable vdd
    set current [expr {[pfet [dict get $path fall_up] $rise $fall $vdd [dict get $path shift_fall_up]]
        - [nfet [dict get $path fall_down] $rise $fall 0.0 [dict get $path shift_fall_down]]}]
    if {$writing} {
        set current [expr {$current - [stack_at $table $fall]}]
    }
    return $current
}

proc predict::rise_current {path fall rise} {
    variable vdd
    return [expr {[pfet [dict get $path rise_up] $fall $rise $vdd [dict get $path shift_rise_up]]
        - [nfet [dict get $path rise_down] $fall $rise 0.0 [dict get $path shift_rise_down]]}]
}

# Time in s from the rise of WWL until the rising node of a write of
# 'side' stays within the band below VDD, or inf past the ceiling. Both
# nodes start at the rails and are stepped by backward Euler, F first,
# each step no longer than moves a node by settle_move. WWL falls after
# the pulse, and the write path off the written side is left out.
proc predict::settle {cell side caps {shifts {}}} {
    variable vdd
    variable write_pulse
    variable settle_band
    variable settle_ceiling
    variable settle_move
    variable settle_step
    set path [settle_path $cell $side $shifts]
    set c_fall [dict get $caps [dict get $path fall]]
    set c_rise [dict get $caps [dict get $path rise]]
    set table [stack_table $path]
    set time 0.0
    set fall $vdd
    set rise 0.0
    while {$rise < $vdd - $settle_band} {
        if {$time > $settle_ceiling} {
            return inf
        }
        set writing [expr {$time < $write_pulse * (1 - 1e-9)}]
        set step $settle_step
        set into_fall [fall_current $path $table $writing $rise $fall]
        set into_rise [rise_current $path $fall $rise]
        if {$into_fall != 0} {
            set step [expr {min($step, $c_fall * $settle_move / abs($into_fall))}]
        }
        if {$into_rise != 0} {
            set step [expr {min($step, $c_rise * $settle_move / abs($into_rise))}]
        }
        if {$writing} {
            set step [expr {min($step, $write_pulse - $time)}]
        }
        set fall [implicit $c_fall $fall $step [list predict::fall_current $path $table $writing $rise]]
        set rise [implicit $c_rise $rise $step [list predict::rise_current $path $fall]]
        set time [expr {$time + $step}]
    }
    return $time
}

# ------------------------------------------------------------------
# Mismatch
# ------------------------------------------------------------------

# Threshold sigma of every device of the cell, in V
proc predict::sigmas {sizes} {
    variable devices
    set result {}
    foreach name $devices {
        set size [dict get $sizes $name]
        dict set result $name [mismatch::sigma_vth [dict get $size kind]_01v8 [dict get $size w] [dict get $size l]]
    }
    return $result
}

# Change of a figure for one sigma of each device, by central
# differences at plus and minus one sigma
proc predict::sensitivities {command names sigmas} {
    set result {}
    foreach name $names {
        set sigma [dict get $sigmas $name]
        set plus [{*}$command [list $name $sigma]]
        set minus [{*}$command [list $name [expr {-$sigma}]]]
        if {![string is double -strict $plus] || ![string is double -strict $minus]
            || $plus == inf || $minus == inf || $plus == -inf || $minus == -inf} {
            error "predict: the figure is not finite at one sigma of $name"
        }
        dict set result $name [expr {($plus - $minus) / 2.0}]
    }
    return $result
}

proc predict::normal_density {x} {
    return [expr {exp(-$x * $x / 2.0) / sqrt(2.0 * acos(-1.0))}]
}

proc predict::normal_integral {x} {
    return [expr {0.5 * [math::special::erfc [expr {-$x / sqrt(2.0)}]]}]
}

# Mean and sigma of the smaller of two linear figures of the same
# normal draws (Clark's moments of the extremes of two normals). Each
# figure is a nominal value and its changes for one sigma of each draw.
proc predict::least_of_two {nominal_a changes_a nominal_b changes_b} {
    set var_a 0.0
    set var_b 0.0
    set covariance 0.0
    foreach name [lsort -unique [concat [dict keys $changes_a] [dict keys $changes_b]]] {
        set a [expr {[dict exists $changes_a $name] ? [dict get $changes_a $name] : 0.0}]
        set b [expr {[dict exists $changes_b $name] ? [dict get $changes_b $name] : 0.0}]
        set var_a [expr {$var_a + $a * $a}]
        set var_b [expr {$var_b + $b * $b}]
        set covariance [expr {$covariance + $a * $b}]
    }
    set theta [expr {sqrt(max(0.0, $var_a + $var_b - 2.0 * $covariance))}]
    if {$theta < 1e-15} {
        set mean [expr {min($nominal_a, $nominal_b)}]
        set sigma [expr {sqrt($nominal_a <= $nominal_b ? $var_a : $var_b)}]
        return [list mean $mean sigma $sigma]
    }
    set alpha [expr {($nominal_a - $nominal_b) / $theta}]
    set density [normal_density $alpha]
    set above [normal_integral $alpha]
    set below [normal_integral [expr {-$alpha}]]
    set high [expr {$nominal_a * $above + $nominal_b * $below + $theta * $density}]
    set high_square [expr {($nominal_a ** 2 + $var_a) * $above + ($nominal_b ** 2 + $var_b) * $below
        + ($nominal_a + $nominal_b) * $theta * $density}]
    set mean [expr {$nominal_a + $nominal_b - $high}]
    set square [expr {$nominal_a ** 2 + $var_a + $nominal_b ** 2 + $var_b - $high_square}]
    return [list mean $mean sigma [expr {sqrt(max(0.0, $square - $mean ** 2))}]]
}

# Worst end-point INL in LSB of 'samples' columns of 'rows' cells whose
# currents have a relative sigma, the mean over 'trials' draws. The
# window is set by the replicas, so the gain of each column comes from
# its own end points and the replicas drop out.
proc predict::worst_inl {relative_sigma {samples ""} {rows ""} {trials ""} {seed ""}} {
    variable inl_samples
    variable inl_rows
    variable inl_trials
    variable inl_seed
    foreach name {samples rows trials seed} {
        if {[set $name] eq ""} {
            set $name [set inl_$name]
        }
    }
    if {![string is double -strict $relative_sigma] || $relative_sigma < 0} {
        error "predict: a current sigma of $relative_sigma is not a share"
    }
    expr {srand($seed)}
    set total 0.0
    set pi [expr {acos(-1.0)}]
    for {set trial 0} {$trial < $trials} {incr trial} {
        set worst 0.0
        for {set sample 0} {$sample < $samples} {incr sample} {
            set sums {0.0}
            set sum 0.0
            for {set row 0} {$row < $rows} {incr row} {
                set draw [expr {sqrt(-2.0 * log(1.0 - rand())) * cos(2.0 * $pi * rand())}]
                set sum [expr {$sum + $relative_sigma * $draw}]
                lappend sums $sum
            }
            set gain [expr {1.0 + $sum / $rows}]
            for {set count 1} {$count < $rows} {incr count} {
                set error [expr {abs([lindex $sums $count] - $count * $sum / $rows) / $gain}]
                if {$error > $worst} {
                    set worst $error
                }
            }
        }
        set total [expr {$total + $worst}]
    }
    return [expr {$total / $trials}]
}

# ------------------------------------------------------------------
# Predictions of one corner
# ------------------------------------------------------------------

proc predict::hsnm_lobe {cell lobe shifts} {
    return [dict get [hsnm $cell $shifts] $lobe]
}

# A trip past 2 VDD reads 2 VDD, as in cell_static
proc predict::trip {cell side shifts} {
    variable vdd
    return [expr {min([write_trip $cell $side $shifts], 2.0 * $vdd)}]
}

proc predict::log_read {cell rbl shifts} {
    return [expr {log([read_current $cell $rbl $shifts])}]
}

# Every figure of one corner, voltages in mV and currents in nA. The
# mismatch figures are left out where 'mismatch' is false. A cell that
# no WWL writes reads a margin of -VDD, as cell_static prints it.
proc predict::corner {sizes rows sigmas {mismatch 1} {rbl_end 0.15}} {
    variable vdd
    set cell [cell $sizes $rows]
    set latch {M1 M2 M3 M4}

    set nominal [hsnm $cell]
    set left [dict get $nominal left]
    set right [dict get $nominal right]
    set trip_one [write_trip $cell one]
    set trip_zero [write_trip $cell zero]
    set trip [expr {min(max($trip_one, $trip_zero), 2.0 * $vdd)}]
    set read [read_current $cell $vdd]
    set result [dict create \
        hsnm_mv             [expr {1000.0 * min($left, $right)}] \
        hsnm_left_mv        [expr {1000.0 * $left}] \
        hsnm_right_mv       [expr {1000.0 * $right}] \
        write_trip_mv       [expr {1000.0 * $trip}] \
        write_margin_mv     [expr {1000.0 * ($vdd - $trip)}] \
        read_current_na     [expr {1e9 * $read}] \
        read_current_end_na [expr {1e9 * [read_current $cell $rbl_end]}]]
    set caps [node_caps $cell]
    set settles [list one [settle $cell one $caps] zero [settle $cell zero $caps]]
    dict set result cap_q_ff  [expr {1e15 * [dict get $caps Q]}]
    dict set result cap_qb_ff [expr {1e15 * [dict get $caps QB]}]
    set result [dict merge $result [settle_figures $settles]]
    if {!$mismatch} {
        return $result
    }

    # hold margin, the least of both lobes under mismatch
    set change_left [sensitivities [list predict::hsnm_lobe $cell left] $latch $sigmas]
    set change_right [sensitivities [list predict::hsnm_lobe $cell right] $latch $sigmas]
    set hold [least_of_two $left $change_left $right $change_right]
    dict set result hsnm_mean_mv  [expr {1000.0 * [dict get $hold mean]}]
    dict set result hsnm_sigma_mv [expr {1000.0 * [dict get $hold sigma]}]
    dict set result hsnm_mc_mv    [expr {1000.0 * ([dict get $hold mean] - 3.0 * [dict get $hold sigma])}]

    # write margin, the least of both sides; M7 is common to both
    if {$trip_one == inf || $trip_zero == inf} {
        dict set result write_margin_mean_mv  [expr {-1000.0 * $vdd}]
        dict set result write_margin_sigma_mv 0.0
        dict set result write_margin_mc_mv    [expr {-1000.0 * $vdd}]
    } else {
        set margins {}
        foreach side {one zero} pass {M6 M5} {
            set changes {}
            dict for {name value} [sensitivities [list predict::trip $cell $side] [list {*}$latch $pass M7] $sigmas] {
                dict set changes $name [expr {-$value}]
            }
            lappend margins [expr {$vdd - [set trip_$side]}] $changes
        }
        set margin [least_of_two {*}$margins]
        dict set result write_margin_mean_mv  [expr {1000.0 * [dict get $margin mean]}]
        dict set result write_margin_sigma_mv [expr {1000.0 * [dict get $margin sigma]}]
        dict set result write_margin_mc_mv    [expr {1000.0 * ([dict get $margin mean] - 3.0 * [dict get $margin sigma])}]
    }
    dict set result write_trip_mean_mv [expr {1000.0 * $vdd - [dict get $result write_margin_mean_mv]}]

    # read current spread, as a share of the mean
    set spread [read_spread $cell $sigmas]
    dict set result read_sigma_pct [expr {100.0 * $spread}]
    dict set result inl_worst_lsb  [worst_inl $spread]

    # write settling at three sigma, the log of each time moved by one
    # sigma of every device on its side
    set worst {}
    foreach side {one zero} pass {M6 M5} {
        set time [dict get $settles $side]
        set spread [expr {$time == inf ? inf : 0.0}]
        foreach name [expr {$time == inf ? {} : [list {*}$latch $pass M7]}] {
            set sigma [dict get $sigmas $name]
            set plus [settle $cell $side $caps [list $name $sigma]]
            set minus [settle $cell $side $caps [list $name [expr {-$sigma}]]]
            if {$plus == inf || $minus == inf} {
                set spread inf
                break
            }
            set spread [expr {$spread + (log($plus / $minus) / 2.0) ** 2}]
        }
        if {$spread == inf} {
            dict set worst $side [list inf inf]
        } else {
            set spread [expr {sqrt($spread)}]
            dict set worst $side [list [expr {$time * exp(3.0 * $spread)}] $spread]
        }
    }
    lassign [dict get $worst one] high_one spread_one
    lassign [dict get $worst zero] high_zero spread_zero
    set spread [expr {$high_one >= $high_zero ? $spread_one : $spread_zero}]
    dict set result write_settle_spread [expr {$spread == inf ? inf : $spread}]
    dict set result write_settle_mc_us  [expr {1e6 * min(max($high_one, $high_zero), $predict::settle_ceiling)}]
    return $result
}

# Sigma of the log of the read current
proc predict::read_spread {cell sigmas} {
    variable vdd
    set spread 0.0
    dict for {name value} [sensitivities [list predict::log_read $cell $vdd] {M8 M9} $sigmas] {
        set spread [expr {$spread + $value * $value}]
    }
    return [expr {sqrt($spread)}]
}

# Settling time in us of the slower write of a cell without wiring, as
# its schematic has it
proc predict::devices_settle {sizes rows} {
    variable settle_ceiling
    set cell [cell $sizes $rows]
    set bare [node_caps $cell 0]
    return [expr {1e6 * min(max([settle $cell one $bare], [settle $cell zero $bare]), $settle_ceiling)}]
}

# Settling figures of both writes in us, each at most the ceiling, as
# cell_static prints them, with a flag that is zero where either write
# did not settle within it
proc predict::settle_figures {settles} {
    variable settle_ceiling
    set one [dict get $settles one]
    set zero [dict get $settles zero]
    foreach time [list $one $zero] {
        if {!([string is double -strict $time] && $time > 0)} {
            error "predict: a settling time of $time s is not a time"
        }
    }
    return [list \
        write_settle_us    [expr {1e6 * min(max($one, $zero), $settle_ceiling)}] \
        write_settle_w1_us [expr {1e6 * min($one, $settle_ceiling)}] \
        write_settle_w0_us [expr {1e6 * min($zero, $settle_ceiling)}] \
        write_settled      [expr {$one <= $settle_ceiling && $zero <= $settle_ceiling}]]
}

# ------------------------------------------------------------------
# Sources and report
# ------------------------------------------------------------------

# Method and table rows of each kind of prediction
variable predict::methods {
    hsnm {
        devices {M1 M2 M3 M4}
        method  "largest square between the two inverter curves (201 input points), each output solved where the fitted pull-down and pull-up currents meet"
    }
    hsnm_mismatch {
        devices {M1 M2 M3 M4}
        method  "each lobe moved by one threshold sigma of each latch device (central differences), then the mean and sigma of the lesser lobe from the moments of the least of two correlated normals"
    }
    write_trip {
        devices {M1 M2 M3 M4 M5 M6 M7}
        method  "largest WWL that the write stack needs to take the net pull-up current at any Q (1 mV steps near the peak), QB set by the other inverter, the greater of the two sides"
    }
    write_mismatch {
        devices {M1 M2 M3 M4 M5 M6 M7}
        method  "both trips moved by one threshold sigma of each device, M7 common to both, then the lesser margin as for the hold margin"
    }
    read_current {
        devices {M8 M9}
        method  "stack of M9 over M8 with QB and RWL at VDD, the middle node solved where both carry one current, at RBL = VDD and RBL = 0.15 V"
    }
    read_mismatch {
        devices {M8 M9}
        method  "log of the stack current moved by one threshold sigma of M8 and of M9, summed in quadrature"
    }
    inl {
        devices {M8 M9}
        method  "mean over 400 draws (seed 1) of the worst end-point INL of 40 columns of 16 cells with that current sigma, the gain of each column from its own end points"
    }
    node_caps {
        devices {M1 M2 M3 M4 M5 M6 M9}
        method  "sum of the characterised capacitances on each node (drains of M1, M2 and M6 and gates of M3 and M4 on Q, drains of M3, M4 and M5, gates of M1 and M2 and the gate of M9 with source and drain at the supply on QB) and the wiring of the committed layout, 3.2 fF on Q and 2.6 fF on QB"
    }
    write_settle {
        devices {M1 M2 M3 M4 M5 M6 M7 M9}
        method  "Q and QB stepped by backward Euler on the node capacitances from the rails, the falling node through the write stack during a 20 us WWL pulse against its pull-up, the rising node through its pull-up, until the rising node stays within 10 mV of VDD, the slower of the two writes, at most the 400 us ceiling of cell_static"
    }
    write_settle_mismatch {
        devices {M1 M2 M3 M4 M5 M6 M7}
        method  "log of each write's time moved by one threshold sigma of each device on its side (central differences), summed in quadrature, and the time at three sigma of the slower write"
    }
}

# Method of each predicted figure, a key of the methods above
variable predict::figure_methods {
    hsnm_mv hsnm  hsnm_left_mv hsnm  hsnm_right_mv hsnm
    hsnm_mean_mv hsnm_mismatch  hsnm_sigma_mv hsnm_mismatch  hsnm_mc_mv hsnm_mismatch
    write_trip_mv write_trip  write_margin_mv write_trip
    write_margin_mean_mv write_mismatch  write_margin_sigma_mv write_mismatch
    write_margin_mc_mv write_mismatch  write_trip_mean_mv write_mismatch
    read_current_na read_current  read_current_end_na read_current
    read_sigma_pct read_mismatch  inl_worst_lsb inl
    cap_q_ff node_caps  cap_qb_ff node_caps
    write_settle_us write_settle  write_settle_w1_us write_settle  write_settle_w0_us write_settle
    write_settled write_settle  write_settle_devices_us write_settle
    write_settle_spread write_settle_mismatch  write_settle_mc_us write_settle_mismatch
}

# Source of one figure at one corner: its method and, for each size that
# the method reads, the devices and whether the size was characterised
# on the fitted grid or on demand
proc predict::source {figure sizes rows} {
    variable figure_methods
    variable methods
    if {![dict exists $figure_methods $figure]} {
        error "predict: no source is known for $figure"
    }
    set method [dict get $figure_methods $figure]
    set users {}
    foreach device [dict get $methods $method devices] {
        set size [dict get $sizes $device]
        dict lappend users [list [dict get $size kind] [format %.3f [dict get $size w]] [format %.3f [dict get $size l]]] $device
    }
    set parts {}
    dict for {size devices} $users {
        lassign $size kind w l
        lappend parts "[join $devices {, }] ${kind}_01v8 $w/$l [ondemand::source $rows $kind $w $l]"
    }
    return "$method: [join $parts {; }]"
}

proc predict::write_report {path sizes tables predictions sigmas command} {
    variable methods
    variable devices
    set corners [dict keys $predictions]
    set lines {}
    lappend lines "<!-- Generated by sizing/euclase.tcl predict. -->" ""
    lappend lines "# Predicted margins of bitcell9t" ""
    lappend lines "The engine predicts the margins of bitcell9t from its fitted device tables (Subthreshold characterisation of nfet_01v8 and pfet_01v8), with no circuit simulation. Every figure is at 0.4 V and 27 C. The threshold sigma of each device comes from the kit's own mismatch expressions. The figures below come from the run \`$command\` of [clock format [clock seconds] -format %Y-%m-%d -gmt 1]."
    lappend lines "" "## 1 Devices" "" "The sizes and threshold sigmas of the devices are given in the following table." ""
    lappend lines "| Device | Kind | W (um) | L (um) | Threshold sigma (mV) |" "|---|---|---|---|---|"
    foreach device $devices {
        set size [dict get $sizes $device]
        lappend lines [format "| %s | %s | %.3f | %.3f | %.2f |" $device [dict get $size kind] \
            [dict get $size w] [dict get $size l] [expr {1000.0 * [dict get $sigmas $device]}]]
    }
    lappend lines "" "## 2 Predictions" "" "The predictions at each corner are given in the following table. Mismatch figures are mean, sigma and mean less three sigma over the kit's mismatch draws." ""
    set names {
        hsnm_mv               "HSNM (mV)"
        hsnm_mean_mv          "HSNM mean (mV)"
        hsnm_sigma_mv         "HSNM sigma (mV)"
        hsnm_mc_mv            "HSNM mean less 3 sigma (mV)"
        write_trip_mv         "Write trip (mV)"
        write_margin_mv       "Write margin (mV)"
        write_margin_mean_mv  "Write margin mean (mV)"
        write_margin_sigma_mv "Write margin sigma (mV)"
        write_margin_mc_mv    "Write margin mean less 3 sigma (mV)"
        read_current_na       "Read current, RBL = VDD (nA)"
        read_current_end_na   "Read current, RBL = 0.15 V (nA)"
        read_sigma_pct        "Read current sigma (% of mean)"
        inl_worst_lsb         "Worst INL of 40 samples, cell mismatch only (LSB)"
        cap_q_ff              "Capacitance of Q with wiring (fF)"
        cap_qb_ff             "Capacitance of QB with wiring (fF)"
        write_settle_us       "Write settling (us)"
        write_settle_devices_us "Write settling, devices without wiring (us)"
        write_settle_w1_us    "Write settling, writing one (us)"
        write_settle_w0_us    "Write settling, writing zero (us)"
        write_settle_spread   "Write settling, sigma of the log of the time"
        write_settle_mc_us    "Write settling at three sigma (us)"
    }
    lappend lines "| Figure | [join $corners { | }] | Method |" "|---|[string repeat ---| [llength $corners]]---|"
    dict for {key label} $names {
        set row {}
        foreach corner $corners {
            lappend row [format %.4g [dict get $predictions $corner $key]]
        }
        lappend lines "| $label | [join $row { | }] | [dict get $predict::figure_methods $key] |"
    }
    lappend lines "" "## 3 Methods" "" "Each kind of prediction, its method and the devices whose table rows it uses are given in the following table." ""
    lappend lines "| Prediction | Method | Devices |" "|---|---|---|"
    dict for {kind entry} $methods {
        lappend lines "| $kind | [dict get $entry method] | [join [dict get $entry devices] {, }] |"
    }
    lappend lines "" "The model leaves out the body effect of M5, M6 and M9, whose sources sit above ground, and the off devices beside each inverter. Above the fit window (0.15 V) the current follows a quadratic in log current through the measured points at the reference gate of 0.2 V and at VDD. The write settling model takes each node's capacitance as constant and leaves out the wiring of a layout, the coupling between Q and QB, and the charge of the tail node X, which sits near 0.27 V in hold and must be discharged when WWL rises."
    lappend lines "" "## 4 Table rows" "" "The table rows used and their fit residuals are given in the following table (slope and reference current residuals in decades, DIBL residual in mV, and the measured current at VDD over the exponential line). A row of the grid comes from the fitted tables, and a row on demand from a deck of its own at that corner, fitted the same way and cached under build/engine/ondemand." ""
    lappend lines "| Corner | Device | W | L | Source | slope_res_dec | i_ref_res_dec | dibl_res_mv | vdd_ratio | Used by |" "|---|---|---|---|---|---|---|---|---|---|"
    foreach corner $corners {
        set seen {}
        foreach device $devices {
            set size [dict get $sizes $device]
            set key "[dict get $size kind] [dict get $size w] [dict get $size l]"
            dict lappend seen $key $device
        }
        dict for {key users} $seen {
            lassign $key kind w l
            set row [fit::lookup [dict get $tables $corner] ${kind}_01v8 $w $l]
            lappend lines [format "| %s | %s | %.3f | %.3f | %s | %.4f | %.4f | %.3f | %.3f | %s |" $corner \
                [dict get $row device] $w $l [ondemand::source [dict get $tables $corner] $kind $w $l] \
                [dict get $row slope_res_dec] [dict get $row i_ref_res_dec] \
                [dict get $row dibl_res_mv] [dict get $row vdd_ratio] [join $users {, }]]
        }
    }
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}
