#!/usr/bin/env tclsh
# ------------------------------------------------------------------
# cim_replica.tcl   writes the cim_replica schematic
# ------------------------------------------------------------------

# Usage: tclsh cells/cim_replica.tcl ?OUTPUT?
# The default output is cells/cim_replica.spice beside this script.
# The device, inverter and switch procedures, and the read-stack size
# from the sizes file, come from cells/cim_array.tcl, so the replica's
# switches are the rows' switches device for device.

source [file join [file dirname [file normalize [info script]]] cim_array.tcl]

namespace eval replica {
    # Replica read stacks and sense stacks
    variable stacks 4
    variable sense 16

    # W/L in um, with the number of repeated instances where there is one
    variable sizes {
        rrbl_cap      {w 4.00  l 4.00  count 1}
        rrbl_trim     {w 1.80  l 1.80  count 1}
        precharge     {w 96.00 l 0.18  count 1}
        mirror        {w 32.00 l 0.15}
    }
}

proc replica::size {name} {
    variable sizes
    set size [dict get $sizes $name]
    return "w=[format %.2f [dict get $size w]] l=[format %.2f [dict get $size l]]"
}

proc replica::count {name} {
    variable sizes
    return [dict get $sizes $name count]
}

# One read stack of the cell, M9 over M8, with its own node Y
proc replica::stack {name top gate9 y gate8 bottom} {
    set sizes [netlist::read_sizes [file join $column::here bitcell9t.sizes.tcl]]
    set lines {}
    foreach {device drain gate source} [list M9 $top $gate9 $y M8 $y $gate8 $bottom] {
        set size [dict get $sizes $device]
        lappend lines [column::device X${device}_$name $drain $gate $source VSS n \
            [format "w=%.2f l=%.2f" [dict get $size w] [dict get $size l]]]
    }
    return $lines
}

proc replica::gate {name drain gate source body kind w l} {
    return [column::device $name $drain $gate $source $body $kind [format "w=%.2f l=%.2f" $w $l]]
}

proc replica::text {} {
    variable stacks
    variable sense
    set lines [column::header cim_replica.spice "replica window of the CIM column"]

    # ------------------------- switch -------------------------
    lappend lines [column::ruled "RWL switch"]
    lappend lines "* The rows' switch, device for device, for the replica stacks with"
    lappend lines "* IN at VDD, so a replica RWL sees the same edges as a row's RWL."
    lappend lines {*}[column::switch cim_replica_switch]
    lappend lines ""

    # ------------------------- replica ------------------------
    lappend lines [column::ruled "replica window"]
    lappend lines ".subckt cim_replica START PRE STANDBY WINBUF FTRR VDD VSS"
    lappend lines ""
    lappend lines "* ACTIVE = PRE nor STANDBY, PRER its inverse and PREB its buffer."
    lappend lines "* PREB low precharges RRBL and turns the sense load off."
    lappend lines [gate XA1 ACTIVE PRE VSS VSS n 2 0.30]
    lappend lines [gate XA2 ACTIVE STANDBY VSS VSS n 2 0.30]
    lappend lines [gate XA3 ACTIVE PRE AS VDD p 8 0.15]
    lappend lines [gate XA4 AS STANDBY VDD VDD p 8 0.15]
    lappend lines {*}[column::inverter XA5 XA6 PRER ACTIVE 4.00 16.00]
    lappend lines {*}[column::inverter XA7 XA8 PREB PRER 24.00 24.00]
    lappend lines ""
    lappend lines "* replica bitline: precharge, pfets in accumulation as its capacitor,"
    lappend lines "* and $stacks copies of the read stack of a cell that holds a one, each"
    lappend lines "* behind its own switch from WINBUF and returned through FTRR"
    for {set i 1} {$i <= [count precharge]} {incr i} {
        lappend lines [column::device XPRE$i RRBL PREB VDD VDD p [size precharge]]
    }
    for {set i 1} {$i <= [count rrbl_cap]} {incr i} {
        lappend lines [column::device XCAP$i VSS RRBL VSS VSS p [size rrbl_cap]]
    }
    for {set i 1} {$i <= [count rrbl_trim]} {incr i} {
        lappend lines [column::device XTRIM$i VSS RRBL VSS VSS p [size rrbl_trim]]
    }
    for {set i 1} {$i <= $stacks} {incr i} {
        lappend lines [format "%-9s %s" XSW$i "VDD WINBUF RWLR$i VDD VSS cim_replica_switch"]
        lappend lines {*}[stack R$i RRBL VDD YR$i RWLR$i FTRR]
    }
    lappend lines ""
    lappend lines "* Detector. A pfet mirror carries the current of one read stack onto"
    lappend lines "* DN, and $sense read stacks with M9 on RRBL pull DN down. DN rises when"
    lappend lines "* their current falls below one stack's, at a set ratio of like"
    lappend lines "* devices, so the level at which it trips moves little with the corner."
    lappend lines [column::device XPD G G VDD VDD p [size mirror]]
    lappend lines [column::device XPM DN G VDD VDD p [size mirror]]
    lappend lines {*}[stack LOAD G VDD YL PREB VSS]
    for {set i 1} {$i <= $sense} {incr i} {
        lappend lines {*}[stack S$i DN RRBL YS$i VDD VSS]
    }
    lappend lines ""
    lappend lines "* Five inverters from DN to DET, the first small so that DN carries"
    lappend lines "* little capacitance, each sized for the one after it. DET falls"
    lappend lines "* when the detector trips."
    lappend lines {*}[column::inverter XE1 XE2 E1 DN 3.00 0.42]
    lappend lines {*}[column::inverter XE3 XE4 E2 E1 1.00 3.00]
    lappend lines {*}[column::inverter XE5 XE6 E3 E2 6.00 2.00]
    lappend lines {*}[column::inverter XE7 XE8 E4 E3 4.00 27.00]
    lappend lines {*}[column::inverter XE9 XE10 DET E4 28.00 16.00]
    lappend lines ""
    lappend lines "* Window latch: START sets it, PRER resets it and wins over START,"
    lappend lines "* so a START during the precharge or in standby is refused."
    lappend lines "* SET = PRER nor SETB, SETB = START nor SET"
    lappend lines [gate XL1 SET PRER VSS VSS n 2 0.30]
    lappend lines [gate XL2 SET SETB VSS VSS n 2 0.30]
    lappend lines [gate XL3 SET SETB LA VDD p 16 0.15]
    lappend lines [gate XL4 LA PRER VDD VDD p 16 0.15]
    lappend lines [gate XL5 SETB START VSS VSS n 4 0.30]
    lappend lines [gate XL6 SETB SET VSS VSS n 2 0.30]
    lappend lines [gate XL7 SETB SET LB VDD p 4 0.15]
    lappend lines [gate XL8 LB START VDD VDD p 4 0.15]
    lappend lines {*}[column::inverter XL9 XL10 SETI SET 4.00 2.00]
    lappend lines {*}[column::inverter XL11 XL12 ARM SETI 4.00 24.00]
    lappend lines ""
    lappend lines "* WINB = DET nand ARM. The window ends through the wide pfets on DET,"
    lappend lines "* and stays ended until the precharge, as RRBL stays low."
    lappend lines [gate XW1 WINB DET WA VSS n 48 0.30]
    lappend lines [gate XW2 WA ARM VSS VSS n 48 0.30]
    lappend lines [gate XW3 WINB DET VDD VDD p 64 0.15]
    lappend lines [gate XW4 WINB DET VDD VDD p 64 0.15]
    lappend lines [gate XW5 WINB ARM VDD VDD p 8 0.15]
    lappend lines ""
    lappend lines "* WIN buffer, the one stage that drives every switch of the column"
    lappend lines {*}[column::inverter XB1 XB2 WINBUF WINB 96.00 78.00]
    lappend lines ".ends cim_replica"
    return [join $lines \n]\n
}

# ------------------------------ main ------------------------------

column::write cim_replica [replica::text]
