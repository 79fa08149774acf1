# ------------------------------------------------------------------
# fit.tcl   subthreshold fits of the characterisation sweeps
# ------------------------------------------------------------------

namespace eval fit {
    variable window_top 0.15
    variable reference  0.20
    variable vdd        0.40
    variable thermal    0.025852

    # RMS distance of the log current from its line, in decades. 0.03
    # decades is 7 % of current.
    variable residual_limit 0.03

    variable columns {
        device         %-10s
        w              %6.3f
        l              %6.3f
        slope_mv_dec   %7.2f
        slope_res_dec  %7.4f
        i_ref_pa_um    %10.4g
        i_ref_res_dec  %7.4f
        dibl_mv_v      %7.2f
        dibl_res_mv    %6.3f
        ioff_fa_um     %10.4g
        ioff_res_dec   %7.4f
        stack_factor   %9.4g
        stack_res_dec  %7.3f
        i_vdd_na_um    %10.4g
        vdd_ratio      %6.3f
        junction_fa_um %10.4g
        bare_junction_fa %10.4g
        c_gate_ff      %8.4f
        c_gate_high_ff %8.4f
        c_drain_ff     %8.4f
    }
}

# ------------------------------ lines -----------------------------

# Least-squares line through x and y: slope, intercept, RMS residual
proc fit::line {xs ys} {
    set count [llength $xs]
    if {$count < 3 || $count != [llength $ys]} {
        error "fit: a line needs three points or more, got $count x and [llength $ys] y"
    }
    set sum_x 0.0
    set sum_y 0.0
    foreach x $xs y $ys {
        set sum_x [expr {$sum_x + $x}]
        set sum_y [expr {$sum_y + $y}]
    }
    set mean_x [expr {$sum_x / $count}]
    set mean_y [expr {$sum_y / $count}]
    set sxx 0.0
    set sxy 0.0
    foreach x $xs y $ys {
        set sxx [expr {$sxx + ($x - $mean_x) ** 2}]
        set sxy [expr {$sxy + ($x - $mean_x) * ($y - $mean_y)}]
    }
    if {$sxx == 0} {
        error "fit: the points of a line share one x"
    }
    set slope [expr {$sxy / $sxx}]
    set intercept [expr {$mean_y - $slope * $mean_x}]
    set squares 0.0
    foreach x $xs y $ys {
        set squares [expr {$squares + ($y - $intercept - $slope * $x) ** 2}]
    }
    return [list slope $slope intercept $intercept residual [expr {sqrt($squares / $count)}]]
}

# Factor of the drain voltage on a subthreshold current
proc fit::drain_factor {vds} {
    variable thermal
    return [expr {1.0 - exp(-$vds / $thermal)}]
}

# Exponential fit of one current against the gate over the window. The
# drain factor is divided out, so lines at every drain voltage compare.
# Returns the log10 intercept at zero gate, decades per volt and the
# residual in decades, and refuses a fit past the residual limit.
proc fit::exponential {gates currents vds} {
    variable window_top
    variable residual_limit
    set xs {}
    set ys {}
    set factor [drain_factor $vds]
    foreach gate $gates current $currents {
        if {$gate > $window_top + 1e-9} continue
        if {![regexp $spice::number $current] || $current <= 0} {
            error "fit: current $current at gate $gate V is not positive"
        }
        lappend xs $gate
        lappend ys [expr {log10($current / $factor)}]
    }
    set result [line $xs $ys]
    if {[dict get $result slope] < 1.0} {
        error "fit: the current rises by less than a decade per volt of gate"
    }
    if {[dict get $result residual] > $residual_limit} {
        error [format "fit: residual %.4f dec exceeds the limit of %.4f dec" \
            [dict get $result residual] $residual_limit]
    }
    return $result
}

# Log10 of the fitted current, per the lines at the supply's drain
proc fit::model {line dibl gate vds} {
    variable vdd
    set decades [expr {[dict get $line slope] * ($gate + $dibl * ($vds - $vdd))}]
    return [expr {[dict get $line intercept] + $decades + log10([drain_factor $vds])}]
}

# Stack factor of two equal off devices from the fitted equations. The
# middle node settles where the lower device, at zero gate, carries the
# current of the upper one, whose gate sits below its source. Body
# effect is left out.
proc fit::stack_model {line dibl} {
    variable vdd
    set low 1e-6
    set high [expr {$vdd - 1e-6}]
    for {set i 0} {$i < 80} {incr i} {
        set middle [expr {($low + $high) / 2}]
        set upper [model $line $dibl [expr {-$middle}] [expr {$vdd - $middle}]]
        set lower [model $line $dibl 0.0 $middle]
        if {$upper > $lower} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {10 ** ([model $line $dibl 0.0 $vdd] - [model $line $dibl 0.0 $middle])}]
}

# ----------------------------- devices ----------------------------

# Entry of a list within 1 uV of a value
proc fit::nearest {values value} {
    foreach entry $values {
        if {abs($entry - $value) < 1e-6} {
            return $entry
        }
    }
    error "fit: no point at $value V"
}

# Every fitted figure of one device from its sweep columns and the
# capacitances of its size
proc fit::device {columns gates kind w l caps} {
    variable reference
    variable vdd
    set lines [dict create]
    foreach vds $characterise::drains {
        set currents [characterise::current $columns $kind $w $l $vds single]
        if {[catch {exponential $gates $currents $vds} result]} {
            error "fit: $kind w=$w l=$l vds=$vds: $result"
        }
        dict set lines $vds $result
    }
    set top [dict get $lines [nearest [dict keys $lines] $vdd]]
    set b [dict get $top slope]

    # DIBL: gate shift at the reference current against the drain
    set level [expr {[dict get $top intercept] + $b * $reference}]
    set shifts {}
    dict for {vds fitted} $lines {
        lappend shifts [expr {($level - [dict get $fitted intercept]) / [dict get $fitted slope]}]
    }
    set dibl_line [line [dict keys $lines] $shifts]
    set dibl [expr {-[dict get $dibl_line slope]}]

    # measured points at the supply's drain
    set single [characterise::current $columns $kind $w $l $vdd single]
    set drawn_drain [characterise::current $columns $kind $w $l $vdd drawn_drain]
    set drawn_source [characterise::current $columns $kind $w $l $vdd drawn_source]
    set bare_drain [characterise::current $columns $kind $w $l $vdd bare_drain]
    set bare_source [characterise::current $columns $kind $w $l $vdd bare_source]
    set stack [characterise::current $columns $kind $w $l $vdd stack]
    set at_reference [lindex $single [lsearch -exact $gates [nearest $gates $reference]]]
    set at_vdd [lindex $single [lsearch -exact $gates [nearest $gates $vdd]]]
    set off [lindex $single 0]
    if {$off <= 0 || [lindex $stack 0] <= 0 || $at_reference <= 0 || $at_vdd <= 0} {
        error "fit: $kind w=$w l=$l has a current that is not positive"
    }
    set factor [expr {$off / [lindex $stack 0]}]

    set fitted_reference [model $top $dibl $reference $vdd]
    return [dict create \
        device         ${kind}_01v8 \
        w              $w \
        l              $l \
        slope_mv_dec   [expr {1000.0 / $b}] \
        slope_res_dec  [dict get $top residual] \
        i_ref_pa_um    [expr {10 ** $fitted_reference / $w * 1e12}] \
        i_ref_res_dec  [expr {log10($at_reference) - $fitted_reference}] \
        dibl_mv_v      [expr {1000.0 * $dibl}] \
        dibl_res_mv    [expr {1000.0 * [dict get $dibl_line residual]}] \
        ioff_fa_um     [expr {$off / $w * 1e15}] \
        ioff_res_dec   [expr {log10($off) - [model $top $dibl 0.0 $vdd]}] \
        stack_factor   $factor \
        stack_res_dec  [expr {log10($factor / [stack_model $top $dibl])}] \
        i_vdd_na_um    [expr {$at_vdd / $w * 1e9}] \
        vdd_ratio      [expr {$at_vdd / 10 ** [model $top $dibl $vdd $vdd]}] \
        junction_fa_um [expr {([lindex $drawn_drain 0] - [lindex $drawn_source 0]) / $w * 1e15}] \
        bare_junction_fa [expr {([lindex $bare_drain 0] - [lindex $bare_source 0]) * 1e15}] \
        {*}[capacitances $caps $kind $w $l]]
}

# Table columns of one size's capacitances
proc fit::capacitances {caps kind w l} {
    set result {}
    foreach name [characterise::cap_names $kind $w $l] column {c_gate_ff c_gate_high_ff c_drain_ff} {
        if {![dict exists $caps $name]} {
            error "fit: no capacitance $name"
        }
        dict set result $column [dict get $caps $name]
    }
    return $result
}

# Every device of one corner's sweep, with the capacitances that the
# same run wrote beside it
proc fit::corner {path {grid ""}} {
    if {$grid eq ""} {
        set grid [characterise::grid]
    }
    set columns [characterise::read_sweep $path $grid]
    set caps [characterise::read_caps [file join [file dirname $path] caps.txt] $grid]
    set gates [dict get $columns v-sweep]
    set rows {}
    foreach size [characterise::sizes $grid] {
        lassign $size kind w l
        lappend rows [device $columns $gates $kind $w $l $caps]
    }
    return $rows
}

# Row with the largest magnitude of one figure
proc fit::worst {rows key} {
    if {![llength $rows]} {
        error "fit: no rows to take the worst $key from"
    }
    set worst ""
    foreach row $rows {
        if {![dict exists $row $key]} {
            error "fit: a row has no $key"
        }
        set value [dict get $row $key]
        if {![regexp $spice::number $value]} {
            error "fit: $key is not a number: $value"
        }
        if {$worst eq "" || abs($value) > abs([dict get $worst $key])} {
            set worst $row
        }
    }
    return $worst
}

# ------------------------------ tables ----------------------------

proc fit::write_table {path corner rows {notes {}}} {
    variable columns
    set names [dict keys $columns]
    set lines {}
    lappend lines "# [string repeat - 66]"
    lappend lines "# [file tail $path]   subthreshold fits at $corner, 0.4 V, 27 C"
    lappend lines "# [string repeat - 66]"
    lappend lines "# Generated by sizing/euclase.tcl fit from the sweeps of characterise."
    foreach note $notes {
        lappend lines "# $note"
    }
    lappend lines "# Currents are at a drain of 0.4 V and per um of width, except"
    lappend lines "# bare_junction_fa, which is per device. Capacitances are per"
    lappend lines "# device with drawn diffusions, averaged over a 0 to 0.4 V swing."
    lappend lines ""
    set header {}
    foreach name $names {
        regexp {%-?(\d+)} [dict get $columns $name] -> width
        lappend header [format "%-${width}s" $name]
    }
    lappend lines "# [join $header { }]"
    foreach row $rows {
        set fields {}
        foreach name $names {
            set format [dict get $columns $name]
            set value [dict get $row $name]
            lappend fields [format $format $value]
        }
        lappend lines "  [join $fields { }]"
    }
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

proc fit::read_table {path} {
    variable columns
    set text [kit::read_file $path]
    set names [dict keys $columns]
    set rows {}
    foreach line [split $text \n] {
        if {[string trim $line] eq "" || [string match "#*" [string trim $line]]} continue
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $names]} {
            error "fit: $path: a row has [llength $fields] fields, [llength $names] expected"
        }
        set row {}
        foreach name $names value $fields {
            if {$name ne "device" && ![regexp $spice::number $value]} {
                error "fit: $path: $name is not a number: $value"
            }
            dict set row $name $value
        }
        lappend rows $row
    }
    if {![llength $rows]} {
        error "fit: $path holds no rows"
    }
    return $rows
}

# Row of one device and size in a table
proc fit::lookup {rows device w l} {
    foreach row $rows {
        if {[dict get $row device] eq $device && abs([dict get $row w] - $w) < 1e-6
            && abs([dict get $row l] - $l) < 1e-6} {
            return $row
        }
    }
    error "fit: no row of $device w=$w l=$l"
}
