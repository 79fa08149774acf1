# ------------------------------------------------------------------
# characterise.tcl   device and stack sweeps, one deck per corner
# ------------------------------------------------------------------

namespace eval characterise {
    variable kinds   {nfet pfet}
    variable widths  {0.84 1.26 2.00 3.00}
    variable lengths {0.18 0.22 0.23 0.24 0.25 0.26 0.27 0.28 0.30 0.35 0.50 1.00}
    variable drains  {0.05 0.10 0.20 0.40}
    variable gate_step 0.01
    variable gate_top  0.50

    # The stack nodes carry currents of a few aA, which gmin at 1e-15 S
    # would swamp, so the sweeps run a thousand times lower
    variable gmin 1e-18

    # Drain and source diffusions of one finger, 0.29 um long as drawn
    variable diffusion 0.29

    # Capacitance ramps: swing, start, end and stop of the transient. A
    # 10 ns ramp carries tens of nA into a femtofarad, which leaves the
    # pA of channel and junction current below 0.1% of the charge.
    variable swing      0.40
    variable ramp_start 1n
    variable ramp_end   11n
    variable ramp_stop  20n
    variable ramp_step  0.1n
}

# ------------------------------ grid ------------------------------

# Widths and lengths of the sweep, starting at the kit's least size
proc characterise::grid {} {
    variable widths
    variable lengths
    set least_w 0.0
    set least_l 0.0
    foreach device {nfet_01v8 pfet_01v8} {
        set least [kit::least_size $device]
        set least_w [expr {max($least_w, [dict get $least w])}]
        set least_l [expr {max($least_l, [dict get $least l])}]
    }
    set w [lsort -real -unique [concat [format %.2f $least_w] $widths]]
    set l [lsort -real -unique [concat [format %.2f $least_l] $lengths]]
    return [list w $w l $l]
}

# Every size of a grid as {kind w l}. A grid is either the product of
# its widths and lengths, or a list of sizes of its own.
proc characterise::sizes {grid} {
    variable kinds
    if {[dict exists $grid sizes]} {
        return [dict get $grid sizes]
    }
    set result {}
    foreach kind $kinds {
        foreach w [dict get $grid w] {
            foreach l [dict get $grid l] {
                lappend result [list $kind $w $l]
            }
        }
    }
    return $result
}

# Gate points of a sweep from 0 to the top, at the sweep's step by default
proc characterise::gates {{step ""}} {
    variable gate_step
    variable gate_top
    if {$step eq ""} {
        set step $gate_step
    }
    set points {}
    set count [expr {round($gate_top / $step)}]
    for {set i 0} {$i <= $count} {incr i} {
        lappend points [format %.3f [expr {$i * $step}]]
    }
    return $points
}

# Name of one device of the sweep, sizes in nm and drain in mV
proc characterise::tag {kind w l vds} {
    return [format "%s_%d_%d_%d" [string index $kind 0] \
        [expr {round($w * 1000)}] [expr {round($l * 1000)}] [expr {round($vds * 1000)}]]
}

# The currents of one tag, as wrdata names them
proc characterise::columns {tag} {
    variable drains
    set names [list i(vs1_$tag) i(vs2_$tag)]
    if {[string match *_[expr {round([lindex $drains end] * 1000)}] $tag]} {
        lappend names i(vd3_$tag) i(vs3_$tag) i(vd4_$tag) i(vs4_$tag)
    }
    return $names
}

# Every tag of a grid, in deck order
proc characterise::tags {grid} {
    variable drains
    set result {}
    foreach size [sizes $grid] {
        foreach vds $drains {
            lappend result [list {*}$size $vds]
        }
    }
    return $result
}

# Devices in one corner's deck
proc characterise::count {grid} {
    variable drains
    set tags [llength [tags $grid]]
    return [expr {3 * $tags + 2 * $tags / [llength $drains]}]
}

# ------------------------------ deck ------------------------------

# Device lines for one tag. The p devices are mirrored below ground, so
# every current flows the same way and gates and drains share nodes.
# The single device and the stack carry no junction, so their currents
# are the channel's alone. At the supply's drain a third device with the
# drawn diffusions gives the drain junction, and a fourth without any
# diffusion area, as a schematic has it, gives the model's default.
proc characterise::devices {kind w l vds} {
    variable diffusion
    variable drains
    set tag [tag $kind $w $l $vds]
    set sign [expr {$kind eq "nfet" ? 1 : -1}]
    set gate [expr {$kind eq "nfet" ? "gn" : "gp"}]
    set model sky130_fd_pr__${kind}_01v8

    # A diffusion of zero area takes the model's default of 10 fA for
    # each junction, so the channel devices get a vanishing one instead
    set channel [format "w=%.3f l=%.3f ad=1e-6 as=1e-6 pd=1e-6 ps=1e-6" $w $l]
    set area [expr {$w * $diffusion}]
    set perimeter [expr {2 * ($w + $diffusion)}]
    set drawn [format "w=%.3f l=%.3f ad=%.4f as=%.4f pd=%.4f ps=%.4f" $w $l $area $area $perimeter $perimeter]

    set drain [format %.3f [expr {$sign * $vds}]]
    set lines [list \
        "vd1_$tag d1_$tag 0 $drain" \
        "vs1_$tag s1_$tag 0 0" \
        "x1_$tag d1_$tag $gate s1_$tag 0 $model $channel" \
        "vd2_$tag d2_$tag 0 $drain" \
        "vs2_$tag s2_$tag 0 0" \
        "x2a_$tag d2_$tag $gate m2_$tag 0 $model $channel" \
        "x2b_$tag m2_$tag $gate s2_$tag 0 $model $channel"]
    if {$vds == [lindex $drains end]} {
        lappend lines \
            "vd3_$tag d3_$tag 0 $drain" \
            "vs3_$tag s3_$tag 0 0" \
            "x3_$tag d3_$tag 0 s3_$tag 0 $model $drawn" \
            "vd4_$tag d4_$tag 0 $drain" \
            "vs4_$tag s4_$tag 0 0" \
            "x4_$tag d4_$tag 0 s4_$tag 0 $model [format "w=%.3f l=%.3f" $w $l]"
    }
    return $lines
}

# Name of one size in the capacitance section
proc characterise::cap_tag {kind w l} {
    return [format "%s_%d_%d" [string index $kind 0] [expr {round($w * 1000)}] [expr {round($l * 1000)}]]
}

# Figures of the capacitance section, in fF per device: the gate with
# source, drain and body at 0, the gate with source and drain at the
# supply, and the drain with gate, source and body at 0
proc characterise::cap_names {kind w l} {
    set tag [cap_tag $kind $w $l]
    return [list c_gate_$tag c_gate_high_$tag c_drain_$tag]
}

# Device lines of one size for the capacitance section. Each device has
# the drawn diffusions, and one node ramps from 0 to the supply, so the
# charge that its source delivers over the ramp is the capacitance
# averaged over the swing. The p devices are mirrored below ground.
proc characterise::cap_devices {kind w l} {
    variable diffusion
    variable swing
    variable ramp_start
    variable ramp_end
    set tag [cap_tag $kind $w $l]
    set top [format %.3f [expr {($kind eq "nfet" ? 1 : -1) * $swing}]]
    set model sky130_fd_pr__${kind}_01v8
    set area [expr {$w * $diffusion}]
    set perimeter [expr {2 * ($w + $diffusion)}]
    set drawn [format "w=%.3f l=%.3f ad=%.4f as=%.4f pd=%.4f ps=%.4f" $w $l $area $area $perimeter $perimeter]
    set ramp "pwl(0 0 $ramp_start 0 $ramp_end $top)"
    return [list \
        "vcg_$tag cg_$tag 0 $ramp" \
        "xcg_$tag 0 cg_$tag 0 0 $model $drawn" \
        "vch_$tag ch_$tag 0 $ramp" \
        "vcs_$tag cs_$tag 0 $top" \
        "xch_$tag cs_$tag ch_$tag cs_$tag 0 $model $drawn" \
        "vcd_$tag cd_$tag 0 $ramp" \
        "xcd_$tag cd_$tag 0 0 0 $model $drawn"]
}

# Control lines that measure every size's charges into 'path'
proc characterise::cap_control {grid path} {
    variable swing
    variable ramp_stop
    variable ramp_step
    set lines [list "tran $ramp_step $ramp_stop"]
    set redirect >
    foreach size [sizes $grid] {
        lassign $size kind w l
        set tag [cap_tag $kind $w $l]
        set names {}
        foreach name [cap_names $kind $w $l] source {vcg vch vcd} {
            lappend lines "meas tran q_$name integ i(${source}_$tag) from=0 to=$ramp_stop"
            lappend lines "let $name = abs(q_$name) / $swing * 1e15"
            lappend names $name
        }
        lappend lines "print [join $names] $redirect $path"
        set redirect >>
    }
    return $lines
}

# Deck body of one corner: every device on one swept gate
proc characterise::body {grid sweep {caps caps.txt}} {
    variable gate_step
    variable gate_top
    set lines [list "* gates" "vgate gn 0 0" "egate gp 0 gn 0 -1"]
    set names {}
    foreach entry [tags $grid] {
        lassign $entry kind w l vds
        lappend lines "" "* [tag $kind $w $l $vds]"
        lappend lines {*}[devices $kind $w $l $vds]
        lappend names {*}[columns [tag $kind $w $l $vds]]
    }
    lappend lines "" "* capacitances"
    foreach size [sizes $grid] {
        lappend lines {*}[cap_devices {*}$size]
    }
    lappend lines "" ".control"
    lappend lines "dc vgate 0 $gate_top $gate_step"
    lappend lines "set wr_singlescale" "set wr_vecnames" "option numdgt=7"
    lappend lines "wrdata $sweep [join $names]"
    lappend lines "let sweep_points = length(v(gn))" "print sweep_points"
    lappend lines {*}[cap_control $grid $caps] ".endc"
    return [join $lines \n]
}

# Run folder of one corner under 'root', made ready to run
proc characterise::prepare {root corner {grid ""}} {
    if {$grid eq ""} {
        set grid [grid]
    }
    set folder [file join $root $corner]
    set body [body $grid sweep.txt]
    variable gmin
    spice::prepare $folder $body $corner gmin $gmin
    return $folder
}

# ----------------------------- reading ----------------------------

# Columns of a wrdata file as a dict of name -> values. Every line must
# hold a number in every column, and the scale must step through
# exactly the expected gate points.
proc characterise::read_columns {path expected} {
    set text [kit::read_file $path]
    set lines [split [string trimright $text \n] \n]
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[lindex $names 0] ne "v-sweep"} {
        error "characterise: $path has no v-sweep header"
    }
    if {[llength $lines] - 1 != [llength $expected]} {
        error "characterise: $path has [expr {[llength $lines] - 1}] gate points, [llength $expected] expected"
    }
    set columns [dict create]
    foreach name $names { dict set columns $name {} }
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $names]} {
            error "characterise: $path line $number has [llength $fields] fields, [llength $names] expected"
        }
        foreach name $names value $fields {
            if {![regexp $spice::number $value]} {
                error "characterise: $path line $number holds '$value', not a number"
            }
            dict lappend columns $name $value
        }
    }
    foreach gate [dict get $columns v-sweep] point $expected {
        if {abs($gate - $point) > 1e-6} {
            error "characterise: $path sweeps $gate V where $point V is expected"
        }
    }
    return $columns
}

# The raw sweep of one corner, with every column of the grid required
proc characterise::read_sweep {path grid} {
    set columns [read_columns $path [gates]]
    foreach entry [tags $grid] {
        foreach name [columns [tag {*}$entry]] {
            if {![dict exists $columns $name]} {
                error "characterise: $path has no column $name"
            }
        }
    }
    return $columns
}

# Capacitances of every size of a grid, in fF, from the file that the
# capacitance section writes. A figure that is missing, garbled or not
# positive fails.
proc characterise::read_caps {path grid} {
    set figures [spice::figures [kit::read_file $path] $path]
    set result {}
    foreach size [sizes $grid] {
        foreach name [cap_names {*}$size] {
            if {![dict exists $figures $name]} {
                error "characterise: $path gives no $name"
            }
            set value [dict get $figures $name]
            if {!($value > 0)} {
                error "characterise: $path gives $name = $value, not a positive capacitance"
            }
            dict set result $name $value
        }
    }
    return $result
}

# Magnitude of one current of a tag at every gate point
proc characterise::current {columns kind w l vds which} {
    set tag [tag $kind $w $l $vds]
    set name [dict get {single i(vs1_%s) stack i(vs2_%s) drawn_drain i(vd3_%s) drawn_source i(vs3_%s)
        bare_drain i(vd4_%s) bare_source i(vs4_%s)} $which]
    set result {}
    foreach value [dict get $columns [format $name $tag]] {
        lappend result [expr {abs($value)}]
    }
    return $result
}
