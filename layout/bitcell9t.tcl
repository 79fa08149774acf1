# ------------------------------------------------------------------
# bitcell9t.tcl   Magic layout of the 9T bitcell
# ------------------------------------------------------------------

# Run from the project root, because every path below is relative to it:
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/bitcell9t.tcl

namespace eval bitcell {
    variable cell       bitcell9t
    variable sizes_path cells/bitcell9t.sizes.tcl
    variable gds_path   build/gds/bitcell9t.gds

    # Port order of the schematic
    variable ports {WWL WBL WBLB RWL RBL FTRR FTRW VDD VSS Q QB}

    # Design rules and pitches in um
    variable rule_um {
        grid          0.005
        contact       0.170
        gate_contact  0.055
        pad_clear     0.340
        diff_enclose  0.040
        diff_end      0.060
        diff_space    0.270
        bare_gap      0.250
        poly_endcap   0.130
        poly_space    0.210
        pc_side       0.050
        pc_end        0.080
        pc_diff       0.190
        pc_pdiff      0.235
        li_enclose    0.080
        li_space      0.170
        tap_end       0.120
        tap_height    0.290
        mcon_side     0.030
        m1_space      0.140
        via           0.260
        pad           0.320
        line          0.230
        rail          0.330
        column        0.260
        nwell_pdiff   0.180
        nwell_tap     0.180
        margin        0.180
        tap_margin    0.135
    }
    variable rule
    variable size
}

# ------------------------------------------------------------------
# Units and painting
# ------------------------------------------------------------------

# Geometry is computed in integer nm and painted in um
proc bitcell::nm {um} {
    return [expr {int(round($um * 1000.0))}]
}

proc bitcell::um {nm} {
    return [format %.3f [expr {$nm / 1000.0}]]
}

proc bitcell::max {args} {
    return [tcl::mathfunc::max {*}$args]
}

proc bitcell::min {args} {
    return [tcl::mathfunc::min {*}$args]
}

proc bitcell::floor_grid {value} {
    variable rule
    return [expr {int(floor(double($value) / $rule(grid))) * $rule(grid)}]
}

proc bitcell::ceil_grid {value} {
    variable rule
    return [expr {int(ceil(double($value) / $rule(grid))) * $rule(grid)}]
}

proc bitcell::rect {layer x1 y1 x2 y2} {
    variable rule
    foreach value [list $x1 $y1 $x2 $y2] {
        if {$value % $rule(grid) != 0} {
            error "bitcell: $layer edge $value nm is off the grid"
        }
    }
    if {$x2 <= $x1 || $y2 <= $y1} {
        error "bitcell: empty $layer rectangle $x1 $y1 $x2 $y2"
    }
    box [um $x1]um [um $y1]um [um $x2]um [um $y2]um
    paint $layer
}

# Square of side 'side' centred on (x, y)
proc bitcell::square {layer x y side} {
    set half [expr {$side / 2}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] \
        [expr {$x - $half + $side}] [expr {$y - $half + $side}]
}

# ------------------------------------------------------------------
# Sizes
# ------------------------------------------------------------------

proc bitcell::read_sizes {path} {
    variable size
    variable rule
    if {![file readable $path]} {
        error "bitcell: cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set interp [interp create -safe]
    if {[catch {$interp eval $text; $interp eval {set bitcell9t_sizes}} sizes]} {
        interp delete $interp
        error "bitcell: $path: $sizes"
    }
    interp delete $interp

    foreach device {M1 M2 M3 M4 M5 M6 M7 M8 M9} {
        if {![dict exists $sizes $device]} {
            error "bitcell: $path gives no $device"
        }
        foreach key {w l} {
            set value [dict get $sizes $device $key]
            set snapped [expr {int(round($value * 1000.0 / $rule(grid))) * $rule(grid)}]
            if {abs($value * 1000.0 - $snapped) > 1e-6} {
                puts "bitcell: $device $key $value um rounded to [um $snapped] um"
            }
            dict set size $device $key $snapped
        }
    }
}

proc bitcell::width {device} {
    variable size
    return [dict get $size $device w]
}

proc bitcell::length {device} {
    variable size
    return [dict get $size $device l]
}

# Gate edges sit on the grid, so a gate's centre splits it unevenly
proc bitcell::half_left {device} {
    return [floor_grid [expr {[length $device] / 2.0}]]
}

proc bitcell::half_right {device} {
    return [expr {[length $device] - [half_left $device]}]
}

# Gate edge to contact edge. Short gates get more than licon.11 so that
# the li pad of a gate contact keeps li.3 to the contact columns beside it.
proc bitcell::contact_gap {device} {
    variable rule
    set gap [expr {$rule(pad_clear) - $rule(contact) / 2.0 - [length $device] / 2.0}]
    return [max $rule(gate_contact) [ceil_grid $gap]]
}

# Poly of a gate-contact pad that sticks out beside the gate
proc bitcell::pad_overhang {device side} {
    variable rule
    set half_pad [expr {$rule(contact) / 2 + $rule(pc_side)}]
    if {$side eq "left"} {
        return [max 0 [expr {$half_pad - [half_left $device]}]]
    }
    return [max 0 [expr {$half_pad - [half_right $device]}]]
}

# ------------------------------------------------------------------
# Diffusion strips
# ------------------------------------------------------------------

# A strip is a dict: kind (n or p), anchor (top or bottom) and its y,
# nodes and devices in turn (node device node ... node) and the bare
# nodes that need no contact. Strips of one group share gate centres.

proc bitcell::shared {strip index} {
    set devices [dict get $strip devices]
    set left  [lindex $devices [expr {$index - 1}]]
    set right [lindex $devices $index]
    return [expr {[width $left] == [width $right]}]
}

proc bitcell::bare {strip index} {
    set node [lindex [dict get $strip nodes] $index]
    return [expr {[lsearch -exact [dict get $strip bare] $node] >= 0 && [shared $strip $index]}]
}

# Least space between the gates on either side of inner node 'index'
proc bitcell::node_gap {strip index} {
    variable rule
    set devices [dict get $strip devices]
    set left  [lindex $devices [expr {$index - 1}]]
    set right [lindex $devices $index]
    if {[bare $strip $index]} {
        set overhang [max [pad_overhang $left right] [pad_overhang $right left]]
        return [max $rule(bare_gap) [expr {$rule(poly_space) + $overhang}]]
    }
    set gap [expr {[contact_gap $left] + $rule(contact) + [contact_gap $right]}]
    if {![shared $strip $index]} {
        incr gap [expr {2 * ($rule(contact) + $rule(diff_end)) + $rule(diff_space)}]
    }
    return $gap
}

proc bitcell::strip_range {strip device} {
    set y [dict get $strip y]
    if {[dict get $strip anchor] eq "top"} {
        return [list [expr {$y - [width $device]}] $y]
    }
    return [list $y [expr {$y + [width $device]}]]
}

# Gate centres for a group of strips whose first contact sits at x0
proc bitcell::gate_centres {x0 strips} {
    variable rule
    set centre 0
    foreach strip $strips {
        set device [lindex [dict get $strip devices] 0]
        set centre [max $centre [expr {$x0 + $rule(diff_end) + $rule(contact) \
            + [contact_gap $device] + [half_left $device]}]]
    }
    set centres [list $centre]
    set count [llength [dict get [lindex $strips 0] devices]]
    for {set index 1} {$index < $count} {incr index} {
        set previous [lindex $centres end]
        set centre 0
        foreach strip $strips {
            set devices [dict get $strip devices]
            set left  [lindex $devices [expr {$index - 1}]]
            set right [lindex $devices $index]
            set centre [max $centre [expr {$previous + [half_right $left] \
                + [node_gap $strip $index] + [half_left $right]}]]
        }
        lappend centres $centre
    }
    return $centres
}

# Contacts, diffusion and gates of every strip in a group. Each strip
# gains gates (device -> left right bottom top), contacts (a list of
# node x bottom top, x being the left edge) and diffs.
proc bitcell::plan_group {x0 strips} {
    variable rule
    set centres [gate_centres $x0 $strips]

    # end contacts line up across the group
    set last [expr {[llength $centres] - 1}]
    set end_contact 0
    foreach strip $strips {
        set device [lindex [dict get $strip devices] end]
        set right [expr {[lindex $centres end] + [half_right $device]}]
        set end_contact [max $end_contact [expr {$right + [contact_gap $device]}]]
    }
    set first_contact [expr {$x0 + $rule(diff_end)}]

    set planned {}
    foreach strip $strips {
        set nodes   [dict get $strip nodes]
        set devices [dict get $strip devices]
        set gates    {}
        set contacts {}
        set diffs    {}

        # gates
        foreach device $devices centre $centres {
            lassign [strip_range $strip $device] bottom top
            set left [expr {$centre - [half_left $device]}]
            dict set gates $device [list $left [expr {$left + [length $device]}] $bottom $top]
        }

        # contacts, and the diffusion broken where widths change
        set segment_left $x0
        set device [lindex $devices 0]
        lassign [strip_range $strip $device] bottom top
        lappend contacts [list [lindex $nodes 0] $first_contact $bottom $top]
        for {set index 1} {$index <= $last} {incr index} {
            set node  [lindex $nodes $index]
            set left  [lindex $devices [expr {$index - 1}]]
            set right [lindex $devices $index]
            set left_edge  [lindex [dict get $gates $left] 1]
            set right_edge [lindex [dict get $gates $right] 0]
            lassign [strip_range $strip $left] bottom top
            if {[bare $strip $index]} {
                continue
            }
            if {[shared $strip $index]} {
                set low  [expr {$left_edge + [contact_gap $left]}]
                set high [expr {$right_edge - [contact_gap $right] - $rule(contact)}]
                lappend contacts [list $node [floor_grid [expr {($low + $high) / 2.0}]] $bottom $top]
                continue
            }
            # Split node. The two pieces stay exactly diff_space apart,
            # because wider slots can leave the generated implants just
            # under their spacing rule.
            set left_contact  [expr {$left_edge + [contact_gap $left]}]
            set right_contact [expr {$right_edge - [contact_gap $right] - $rule(contact)}]
            set slack [expr {$right_contact - $left_contact \
                - 2 * ($rule(contact) + $rule(diff_end)) - $rule(diff_space)}]
            set segment_right [expr {$left_contact + $rule(contact) + $rule(diff_end) \
                + [floor_grid [expr {$slack / 2.0}]]}]
            lappend contacts [list $node $left_contact $bottom $top]
            lappend diffs [list $segment_left $segment_right $bottom $top]
            lassign [strip_range $strip $right] bottom top
            lappend contacts [list $node $right_contact $bottom $top]
            set segment_left [expr {$segment_right + $rule(diff_space)}]
        }
        lassign [strip_range $strip [lindex $devices end]] bottom top
        lappend contacts [list [lindex $nodes end] $end_contact $bottom $top]
        set right [expr {$end_contact + $rule(contact) + $rule(diff_end)}]
        lappend diffs [list $segment_left $right $bottom $top]

        dict set strip gates    $gates
        dict set strip contacts $contacts
        dict set strip diffs    $diffs
        dict set strip right    $right
        lappend planned $strip
    }
    return $planned
}

proc bitcell::draw_strip {strip} {
    variable rule
    if {[dict get $strip kind] eq "n"} {
        set diff ndiff
        set contact ndc
    } else {
        set diff pdiff
        set contact pdc
    }

    foreach segment [dict get $strip diffs] {
        lassign $segment left right bottom top
        rect $diff $left $bottom $right $top
    }

    foreach {device gate} [dict get $strip gates] {
        lassign $gate left right bottom top
        rect poly $left [expr {$bottom - $rule(poly_endcap)}] $right [expr {$top + $rule(poly_endcap)}]
    }

    # contact columns, and li bridges where a node is split
    set previous {}
    foreach entry [dict get $strip contacts] {
        lassign $entry node x bottom top
        rect $contact $x [expr {$bottom + $rule(diff_enclose)}] \
            [expr {$x + $rule(contact)}] [expr {$top - $rule(diff_enclose)}]
        rect li $x [expr {$bottom - $rule(diff_enclose)}] \
            [expr {$x + $rule(contact)}] [expr {$top + $rule(diff_enclose)}]
        if {$previous ne "" && [lindex $previous 0] eq $node} {
            lassign $previous - previous_x previous_bottom previous_top
            rect li $previous_x [expr {[max $bottom $previous_bottom] - $rule(diff_enclose)}] \
                [expr {$x + $rule(contact)}] [expr {[min $top $previous_top] + $rule(diff_enclose)}]
        }
        set previous $entry
    }
}

# Contact columns of one node as {x bottom top}, li extent included
proc bitcell::columns {strip node} {
    variable rule
    set found {}
    foreach entry [dict get $strip contacts] {
        lassign $entry name x bottom top
        if {$name eq $node} {
            lappend found [list $x [expr {$bottom - $rule(diff_enclose)}] \
                [expr {$top + $rule(diff_enclose)}]]
        }
    }
    return $found
}

proc bitcell::gate_centre {strip device} {
    lassign [dict get $strip gates $device] left right
    return [expr {$left + [half_left $device]}]
}

# ------------------------------------------------------------------
# Contacts and vias
# ------------------------------------------------------------------

# Gate contact with its cut's lower edge at y, poly run from the gate
# end to the pad, li pad stretched vertically
proc bitcell::gate_pad {strip device y} {
    variable rule
    lassign [dict get $strip gates $device] left right bottom top
    set x [gate_centre $strip $device]
    set cut_left  [expr {$x - $rule(contact) / 2}]
    set cut_right [expr {$cut_left + $rule(contact)}]
    set cut_top   [expr {$y + $rule(contact)}]

    if {$y > $top} {
        rect poly $left $top $right [expr {$cut_top + $rule(pc_end)}]
    } else {
        rect poly $left [expr {$y - $rule(pc_end)}] $right $bottom
    }
    rect poly [expr {$cut_left - $rule(pc_side)}] [expr {$y - $rule(pc_end)}] \
        [expr {$cut_right + $rule(pc_side)}] [expr {$cut_top + $rule(pc_end)}]
    rect pc $cut_left $y $cut_right $cut_top
    rect li $cut_left [expr {$y - $rule(li_enclose)}] $cut_right [expr {$cut_top + $rule(li_enclose)}]
    return [list $x [expr {$y + $rule(contact) / 2}]]
}

# mcon on li at (x, y) with its metal1 pad
proc bitcell::mcon_pad {x y} {
    variable rule
    square mcon $x $y $rule(contact)
    square m1   $x $y $rule(pad)
}

# mcon, metal1 pad and via1 at (x, y), landing on a metal2 column
proc bitcell::via_pad {x y} {
    variable rule
    mcon_pad $x $y
    square via1 $x $y $rule(via)
}

# ------------------------------------------------------------------
# Device groups
# ------------------------------------------------------------------

# Cross-coupled inverters: M1 and M2 share the QB gate column, M3 and
# M4 the Q gate column
proc bitcell::latch {x0 n_top p_bottom} {
    set strips [plan_group $x0 [list \
        [dict create kind n anchor top    y $n_top    bare {} \
            nodes {Q VSS QB} devices {M1 M3}] \
        [dict create kind p anchor bottom y $p_bottom bare {} \
            nodes {Q VDD QB} devices {M2 M4}]]]
    foreach strip $strips {
        draw_strip $strip
    }

    # gate columns across the gap
    lassign $strips n_strip p_strip
    foreach n_device {M1 M3} p_device {M2 M4} {
        lassign [dict get $n_strip gates $n_device] n_left n_right - n_gate_top
        lassign [dict get $p_strip gates $p_device] p_left p_right p_gate_bottom
        rect poly [max $n_left $p_left] $n_gate_top [min $n_right $p_right] $p_gate_bottom
    }
    return $strips
}

proc bitcell::read_port {x0 n_top} {
    set strip [lindex [plan_group $x0 [list \
        [dict create kind n anchor top y $n_top bare {Y} \
            nodes {RBL Y FTRR} devices {M9 M8}]]] 0]
    draw_strip $strip
    return $strip
}

proc bitcell::write_port {x0 n_top} {
    set strip [lindex [plan_group $x0 [list \
        [dict create kind n anchor top y $n_top bare {} \
            nodes {QB X FTRW} devices {M5 M7}]]] 0]
    draw_strip $strip
    return $strip
}

# M6 alone, because its length can grow far beyond the others
proc bitcell::write_pass {x0 n_top} {
    set strip [lindex [plan_group $x0 [list \
        [dict create kind n anchor top y $n_top bare {} \
            nodes {X Q} devices {M6}]]] 0]
    draw_strip $strip
    return $strip
}

# ------------------------------------------------------------------
# Rails, taps and lines
# ------------------------------------------------------------------

# Full-width tap under a metal1 rail centred on y
proc bitcell::tap_rail {kind y left right} {
    variable rule
    if {$kind eq "p"} {
        set tap psd
        set contact psc
    } else {
        set tap nsd
        set contact nsc
    }
    set half_tap     [expr {$rule(tap_height) / 2}]
    set half_contact [expr {$rule(contact) / 2}]
    set half_rail    [expr {$rule(rail) / 2}]
    set contact_left  [expr {$left + $rule(tap_end)}]
    set contact_right [expr {$right - $rule(tap_end)}]

    rect $tap $left [expr {$y - $half_tap}] $right [expr {$y - $half_tap + $rule(tap_height)}]
    rect $contact $contact_left [expr {$y - $half_contact}] \
        $contact_right [expr {$y - $half_contact + $rule(contact)}]
    rect li [expr {$contact_left - $rule(li_enclose)}] [expr {$y - $half_contact}] \
        [expr {$contact_right + $rule(li_enclose)}] [expr {$y - $half_contact + $rule(contact)}]
    rect mcon $contact_left [expr {$y - $half_contact}] \
        $contact_right [expr {$y - $half_contact + $rule(contact)}]
}

proc bitcell::m1_line {y height left right} {
    set half [expr {$height / 2}]
    rect m1 $left [expr {$y - $half}] $right [expr {$y - $half + $height}]
}

proc bitcell::m2_column {x bottom top} {
    variable rule
    set half [expr {$rule(column) / 2}]
    rect m2 [expr {$x - $half}] $bottom [expr {$x - $half + $rule(column)}] $top
}

proc bitcell::port_label {name layer x y} {
    variable ports
    box [um $x]um [um $y]um [um $x]um [um $y]um
    label $name c $layer
    port make [expr {[lsearch -exact $ports $name] + 1}]
    switch -- $name {
        VDD     { port class inout;        port use power }
        VSS     { port class inout;        port use ground }
        RBL - Q - QB { port class inout;   port use signal }
        default { port class input;        port use signal }
    }
}

# ------------------------------------------------------------------
# Cell
# ------------------------------------------------------------------

proc bitcell::build {} {
    variable rule
    variable cell

    # Vertical plan. Bottom up: VSS rail, RWL and WWL lines with the
    # read and write word-line gate contacts under them, the nFET
    # strips hanging from n_top, the routing gap, the pFET strip and
    # the VDD rail.
    set half_contact [expr {$rule(contact) / 2}]
    set vss_y   [expr {$rule(tap_margin) + $rule(tap_height) / 2}]
    set rwl_y   [max [expr {$vss_y + $rule(rail) / 2 + $rule(m1_space) + $rule(line) / 2}] \
        [expr {$vss_y + $rule(tap_height) / 2 + $rule(pc_pdiff) + $half_contact}]]
    set wwl_y   [expr {$rwl_y + $rule(line) + $rule(m1_space)}]
    set n_floor [expr {$wwl_y + $half_contact + $rule(pc_diff)}]

    set n_width 0
    foreach device {M1 M3 M5 M6 M7 M8 M9} {
        set n_width [max $n_width [width $device]]
    }
    set p_width [max [width M2] [width M4]]
    set n_top   [expr {$n_floor + $n_width}]

    # Routing tracks over the nFETs: Q to the M3/M4 gate and X on track
    # a, QB on track b, which also holds the upper gate contacts
    set track_a  [expr {$n_top + $rule(diff_enclose) + $rule(li_space)}]
    set track_b  [expr {$track_a + $rule(contact) + $rule(li_space) + $rule(li_enclose)}]
    set p_bottom [max [expr {$track_b + $rule(contact) + $rule(pc_pdiff)}] \
        [expr {$track_b + $rule(contact) + $rule(li_space) + $rule(diff_enclose)}]]
    set pad_top  [expr {$track_b + $half_contact + $rule(pad) / 2}]
    set q_y      [expr {$pad_top + $rule(m1_space) + $rule(line) / 2}]
    set tap_y    [expr {$p_bottom + $p_width + $rule(diff_space) + $rule(tap_height) / 2}]
    set height   [expr {$tap_y + $rule(tap_height) / 2 + $rule(nwell_tap)}]

    # Devices, left to right
    set x0 $rule(margin)
    lassign [latch $x0 $n_top $p_bottom] latch_n latch_p
    set read  [read_port  [expr {[dict get $latch_n right] + $rule(diff_space)}] $n_top]
    set write [write_port [expr {[dict get $read right] + $rule(diff_space)}] $n_top]
    set pass  [write_pass [expr {[dict get $write right] + $rule(diff_space)}] $n_top]
    set cell_width [expr {[dict get $pass right] + $rule(margin)}]

    # Rails and taps
    tap_rail p $vss_y $rule(tap_margin) [expr {$cell_width - $rule(tap_margin)}]
    rect m1 0 0 $cell_width [expr {$vss_y + $rule(rail) / 2}]
    tap_rail n $tap_y $rule(nwell_tap) [expr {$cell_width - $rule(nwell_tap)}]
    rect m1 0 [expr {$tap_y - $rule(rail) / 2}] $cell_width $height
    rect nwell 0 [expr {$p_bottom - $rule(nwell_pdiff)}] $cell_width $height

    # Supplies of the latch
    foreach column [columns $latch_n VSS] {
        lassign $column x bottom
        rect li $x [expr {$vss_y - $half_contact}] [expr {$x + $rule(contact)}] $bottom
    }
    foreach column [columns $latch_p VDD] {
        lassign $column x - top
        rect li $x $top [expr {$x + $rule(contact)}] [expr {$tap_y + $half_contact}]
    }

    # Latch outputs joined across the gap
    foreach node {Q QB} {
        lassign [lindex [columns $latch_n $node] 0] x bottom
        lassign [lindex [columns $latch_p $node] 0] - - top
        rect li $x $bottom [expr {$x + $rule(contact)}] $top
    }
    lassign [lindex [columns $latch_n Q] 0] q_x
    lassign [lindex [columns $latch_n QB] 0] qb_x

    # Cross coupling
    lassign [gate_pad $latch_n M3 $track_a] q_gate_x
    rect li $q_x $track_a [expr {$q_gate_x + $half_contact}] [expr {$track_a + $rule(contact)}]
    lassign [gate_pad $latch_n M1 $track_b] qb_gate_x
    rect li [expr {$qb_gate_x - $half_contact}] $track_b [expr {$qb_x + $rule(contact)}] \
        [expr {$track_b + $rule(contact)}]

    # The upper pad ends just short of the M2 gate end, so the slot
    # between them is filled to avoid a poly.2 notch.
    set pad_half [expr {$half_contact + $rule(pc_side)}]
    set pad_top  [expr {$track_b + $rule(contact) + $rule(pc_end)}]
    rect poly [expr {$qb_gate_x - $pad_half}] $pad_top [expr {$qb_gate_x + $pad_half}] \
        [expr {$p_bottom - $rule(poly_endcap)}]

    # QB on track b to the read gate and the write drain
    lassign [gate_pad $read M9 $track_b] read_gate_x read_gate_y
    lassign [lindex [columns $write QB] 0] write_qb_x write_qb_bottom
    rect li $qb_x $track_b [expr {$write_qb_x + $rule(contact)}] [expr {$track_b + $rule(contact)}]
    rect li $write_qb_x $write_qb_bottom [expr {$write_qb_x + $rule(contact)}] \
        [expr {$track_b + $rule(contact)}]
    mcon_pad $read_gate_x $read_gate_y

    # X on track a from the write strip to M6
    lassign [lindex [columns $write X] end] write_x_x write_x_bottom
    lassign [lindex [columns $pass X] 0] pass_x_x pass_x_bottom
    rect li $write_x_x $write_x_bottom [expr {$write_x_x + $rule(contact)}] \
        [expr {$track_a + $rule(contact)}]
    rect li $write_x_x $track_a [expr {$pass_x_x + $rule(contact)}] [expr {$track_a + $rule(contact)}]
    rect li $pass_x_x $pass_x_bottom [expr {$pass_x_x + $rule(contact)}] \
        [expr {$track_a + $rule(contact)}]

    # Q on metal1 from the latch to M6
    lassign [lindex [columns $pass Q] 0] pass_q_x pass_q_bottom
    rect li $pass_q_x $pass_q_bottom [expr {$pass_q_x + $rule(contact)}] \
        [expr {$q_y + $rule(line) / 2}]
    foreach x [list [expr {$q_x + $half_contact}] [expr {$pass_q_x + $half_contact}]] {
        square mcon $x $q_y $rule(contact)
    }
    set q_left  [expr {$q_x + $half_contact - $rule(contact) / 2 - 2 * $rule(mcon_side)}]
    set q_right [expr {$pass_q_x + $rule(contact) + 2 * $rule(mcon_side)}]
    m1_line $q_y $rule(line) $q_left $q_right

    # Word-line gates under their lines
    lassign [gate_pad $write M7 [expr {$wwl_y - $half_contact}]] wwl_gate_x
    square mcon $wwl_gate_x $wwl_y $rule(contact)
    m1_line $wwl_y $rule(line) 0 $cell_width
    lassign [gate_pad $read M8 [expr {$rwl_y - $half_contact}]] rwl_gate_x
    square mcon $rwl_gate_x $rwl_y $rule(contact)
    m1_line $rwl_y $rule(line) 0 $cell_width

    # Bit-line gates
    set column_x {}
    lassign [gate_pad $write M5 $track_b] x y
    via_pad $x $y
    dict set column_x WBL $x
    lassign [gate_pad $pass M6 $track_b] x y
    via_pad $x $y
    dict set column_x WBLB $x

    # Bit lines and footers on the contact columns
    foreach {strip node} [list $read RBL $read FTRR $write FTRW] {
        lassign [lindex [columns $strip $node] 0] x bottom top
        set x [expr {$x + $half_contact}]
        via_pad $x [floor_grid [expr {($bottom + $top) / 2.0}]]
        dict set column_x $node $x
    }
    dict for {node x} $column_x {
        m2_column $x 0 $height
    }

    # Ports
    set middle [floor_grid [expr {$height / 2.0}]]
    set label_x [expr {$rule(margin) / 2}]
    port_label WWL  metal1 $label_x $wwl_y
    port_label WBL  metal2 [dict get $column_x WBL]  $middle
    port_label WBLB metal2 [dict get $column_x WBLB] $middle
    port_label RWL  metal1 $label_x $rwl_y
    port_label RBL  metal2 [dict get $column_x RBL]  $middle
    port_label FTRR metal2 [dict get $column_x FTRR] $middle
    port_label FTRW metal2 [dict get $column_x FTRW] $middle
    port_label VDD  metal1 $label_x $tap_y
    port_label VSS  metal1 $label_x $vss_y
    set off_cut [expr {$half_contact + $rule(mcon_side)}]
    port_label Q    metal1 [expr {$q_x + $half_contact + 2 * $off_cut}] $q_y
    port_label QB   metal1 [expr {$read_gate_x + $off_cut}] $read_gate_y

    return [list $cell_width $height]
}

# ------------------------------------------------------------------
# Main
# ------------------------------------------------------------------

proc bitcell::main {} {
    variable rule_um
    variable rule
    variable cell
    variable sizes_path
    variable gds_path

    foreach {name value} $rule_um {
        set rule($name) [nm $value]
    }
    read_sizes $sizes_path

    drc off
    snap internal
    load $cell -silent
    lassign [build] cell_width height
    select top cell
    puts [format "bitcell: %s is %s x %s um" $cell [um $cell_width] [um $height]]

    # Full rule check before anything is written
    drc style drc(full)
    drc check
    drc catchup
    set errors [drc list count total]
    if {$errors > 0} {
        foreach {why boxes} [drc listall why] {
            puts "bitcell: drc: $why: [lrange $boxes 0 3]"
        }
        puts "bitcell: $errors drc errors, no GDS written"
        exit 1
    }

    file mkdir [file dirname $gds_path]
    gds write $gds_path
    puts "bitcell: wrote $gds_path"
}

if {[catch {bitcell::main} message]} {
    puts "bitcell: $message"
    exit 1
}
quit -noprompt
