#!/usr/bin/env tclsh
# ------------------------------------------------------------------
# leak_devices.tcl   bitcell9t leakage summed over lone devices
# ------------------------------------------------------------------

namespace eval leak_devices {
    variable here [file dirname [file normalize [info script]]]

    # stored value and footer level of each held state, 1 at VDD
    variable states {
        w1_hold     {Q 0  QB 1  FTR 0}
        w0_hold     {Q 1  QB 0  FTR 0}
        w1_standby  {Q 0  QB 1  FTR 1}
        w0_standby  {Q 1  QB 0  FTR 1}
    }
    variable terminals {d g s b}
}
source [file join $leak_devices::here .. sizing kit.tcl]
source [file join $leak_devices::here .. sizing spice.tcl]
source [file join $leak_devices::here .. sizing netlist.tcl]

# ------------------------------ deck ------------------------------

# Level of every port in one state
proc leak_devices::levels {state} {
    variable states
    set held [dict get $states $state]
    return [dict create \
        VDD  1  VSS  0  RBL  1  WWL  0  WBL  0  WBLB  0  RWL  0 \
        Q    [dict get $held Q]    QB   [dict get $held QB] \
        FTRR [dict get $held FTR]  FTRW [dict get $held FTR]]
}

proc leak_devices::device {name size pins} {
    return [format "%-16s %-40s sky130_fd_pr__%s_01v8 w=%.3f l=%.3f" \
        $name [join $pins] [dict get $size kind] [dict get $size w] [dict get $size l]]
}

proc leak_devices::body {sizes} {
    variable states
    variable terminals
    set lines [list "vsup sup 0 {vdd}"]
    set measures {}
    set totals {}
    set groups {}

    dict for {state held} $states {
        set levels [levels $state]
        lappend lines "" "* [string repeat - 25] $state [string repeat - [expr {39 - [string length $state]}]]"

        # Internal nets solved by their own devices alone. Copies of them
        # drive the lone devices, so no current of the solving devices
        # enters the sum.
        lappend lines "* internal nets"
        lappend lines "vsupply_$state supply_$state 0 {vdd}"
        set internal {}
        set nets {}
        dict for {device nodes} $netlist::wiring {
            set pins {}
            foreach net $nodes {
                if {![dict exists $levels $net]} {
                    dict set internal $net [string tolower $net]_$state
                    lappend pins [string tolower solved_${net}_$state]
                } elseif {[dict get $levels $net]} {
                    lappend pins supply_$state
                } else {
                    lappend pins 0
                }
            }
            if {[lsearch -glob $pins solved_*] >= 0} {
                lappend lines [device xsolve_[string tolower $device]_$state [dict get $sizes $device] $pins]
            }
        }
        dict for {net node} $internal {
            lappend lines "e$node $node 0 solved_$node 0 1"
            lappend nets ${node}_mv
            lappend measures "let ${node}_mv = v($node) * 1000"
        }

        # Every device alone, each terminal at VDD on a source of its own
        lappend lines "* lone devices"
        set parts {}
        dict for {device nodes} $netlist::wiring {
            set name [string tolower $device]
            set pins {}
            set draw {}
            foreach net $nodes terminal $terminals {
                if {[dict exists $internal $net]} {
                    lappend pins [dict get $internal $net]
                } elseif {[dict get $levels $net]} {
                    set source v${name}${terminal}_$state
                    lappend lines "$source ${name}${terminal}_$state 0 {vdd}"
                    lappend pins ${name}${terminal}_$state
                    lappend draw "i($source)"
                } else {
                    lappend pins 0
                }
            }
            lappend lines [device x${name}_$state [dict get $sizes $device] $pins]
            set part leak_${state}_${name}_na
            if {[llength $draw]} {
                lappend measures "let $part = -([join $draw { + }]) * 1e9"
            } else {
                lappend measures "let $part = 0"
            }
            lappend parts $part
        }
        lappend measures "let leak_${state}_na = [join $parts { + }]"
        lappend totals leak_${state}_na
        lappend groups $parts $nets
    }

    # control section
    lappend lines "" ".control" "set noaskquit" "op"
    lappend lines {*}$measures
    lappend lines "let leakage_na = [lindex $totals 0]"
    foreach total [lrange $totals 1 end] {
        lappend lines "if $total > leakage_na" "  let leakage_na = $total" "end"
    }
    lappend lines "print leakage_na [join $totals]"
    foreach group $groups {
        lappend lines "print [join $group]"
    }
    lappend lines ".endc"
    return [join $lines \n]
}

# ------------------------------ runs ------------------------------

proc leak_devices::prepare {folder sizes_path {corner tt}} {
    set sizes [netlist::read_sizes $sizes_path]

    # same checks of every device as the netlist generator
    netlist::text $sizes
    return [spice::prepare $folder [body $sizes] $corner]
}

# Figures of a finished run, every one of them required
proc leak_devices::result {folder} {
    variable states
    set names [list leakage_na {*}[lmap state [dict keys $states] {set state leak_${state}_na}]]
    return [spice::expect $folder $names]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] > 2} {
        puts stderr "usage: leak_devices.tcl ?SIZES? ?FOLDER?"
        exit 2
    }
    set sizes_path [lindex [concat $argv [list [file join $leak_devices::here .. cells bitcell9t.sizes.tcl]]] 0]
    set folder [expr {[llength $argv] > 1 ? [lindex $argv 1] : [file join $leak_devices::here .. build leak_devices]}]
    if {[catch {
        leak_devices::prepare $folder $sizes_path
        spice::run_all [list $folder]
        set figures [leak_devices::result $folder]
    } message]} {
        puts stderr $message
        exit 1
    }
    dict for {name value} $figures {
        puts [format "%-28s = %s" $name $value]
    }
}
