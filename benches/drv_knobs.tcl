#!/usr/bin/env tclsh
# ------------------------------------------------------------------
# drv_knobs.tcl   data retention voltage against one sizing knob
# ------------------------------------------------------------------

# Each knob moves one device pair of the committed sizes and leaves the
# rest. The second part steps the hold supply by 1 mV to show how much
# of DRV comes from the deck's criterion (both lobes above 1 mV).

set here [file dirname [file normalize [info script]]]
source [file join $here .. sizing kit.tcl]
source [file join $here .. sizing spice.tcl]
source [file join $here .. sizing netlist.tcl]

namespace eval knobs {
    variable root [file normalize [file join $::here ..]]
    variable figures {drv_mv hsnm_hold_mv hsnm_standby_mv write_margin_mv leakage_hold_na leakage_standby_na read_current_na}

    # name, devices, key, values
    variable knobs {
        {pull-up L}     {M2 M4} l {0.220 0.300}
        {pull-up W}     {M2 M4} w {0.840 1.680}
        {pull-down W}   {M1 M3} w {0.420 1.680}
        {pull-down L}   {M1 M3} l {0.150 0.500}
        {write pair W}  {M5 M6} w {0.840 2.000}
        {write tail W}  {M7}    w {0.840 2.000}
    }

    # Supplies of the criterion sweep, in mV
    variable sweep_low 40
    variable sweep_high 260
}

# The hold butterfly of cell_static at a supply stepped by 1 mV. Each
# step prints the least lobe of the coarse and of the fine grid.
proc knobs::criterion_body {} {
    variable sweep_low
    variable sweep_high
    return [string map [list @LOW@ $sweep_low @HIGH@ $sweep_high] {
vu u 0 0
vdd_h vdd_h 0 {vdd}
vrbl_h rbl_h 0 {vdd}
xha 0 0 0 0 rbl_h 0 0 vdd_h 0 qha qbha bitcell9t
bqha qha 0 v = max(0, min(v(vdd_h), {sqrt(2)} * v(u) + v(qbha)))
xhb 0 0 0 0 rbl_h 0 0 vdd_h 0 qhb qbhb bitcell9t
bqbhb qbhb 0 v = max(0, min(v(vdd_h), v(qhb) - {sqrt(2)} * v(u)))

.control
set noaskquit
* Analyses open new plots, so what one step carries is in shell variables
set supply_mv = @LOW@
while $supply_mv < @HIGH@ + 0.5
  let level = $supply_mv / 1000
  set drv_mid = $&level
  alter vdd_h dc = $drv_mid
  alter vrbl_h dc = $drv_mid
  let uend = $drv_mid / sqrt(2)
  set uend = $&uend
  set least = ( )
  foreach steps 20 100
    let ustart = -$uend
    let ustep = $drv_mid / $steps
    dc vu $&ustart $uend $&ustep
    let inside = (v(qha) gt 1e-6) * (v(qha) lt v(vdd_h) - 1e-6) * (v(qbhb) gt 1e-6) * (v(qbhb) lt v(vdd_h) - 1e-6)
    let gap = inside * (v(qha) + v(qbha) - v(qhb) - v(qbhb)) / 2
    let lobe1 = vecmax((v(u) lt 0) * gap)
    let lobe2 = vecmax(-(v(u) gt 0) * gap)
    let lobe = lobe1 * 1000
    if lobe2 < lobe1
      let lobe = lobe2 * 1000
    end
    set least = ( $least $&lobe )
    destroy all
  end
  echo criterion $supply_mv $least
  let next = $supply_mv + 1
  set supply_mv = $&next
end
.endc
}]
}

# DRV that a criterion reads: the least supply of the sweep above
# which every supply holds both lobes above 'bound' mV
proc knobs::drv_of {rows column bound} {
    set drv ""
    foreach row [lreverse $rows] {
        if {[lindex $row $column] > $bound} {
            set drv [lindex $row 0]
        } else {
            break
        }
    }
    return $drv
}

proc knobs::criterion_rows {folder} {
    set log [file join $folder run.log]
    set channel [open $log r]
    set text [read $channel]
    close $channel
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*(error|fatal)\y|simulation\(s\) aborted|timestep too small|no such vector} $line]} {
            error "drv_knobs: $log: [string trim $line]"
        }
    }
    set rows {}
    foreach {- mv coarse fine} [regexp -all -inline -line {^criterion\s+(\S+)\s+(\S+)\s+(\S+)\s*$} $text] {
        foreach value [list $mv $coarse $fine] {
            if {![regexp $spice::number $value]} {
                error "drv_knobs: $log: not a number: $value"
            }
        }
        lappend rows [list [expr {round($mv)}] $coarse $fine]
    }
    set expected [expr {$knobs::sweep_high - $knobs::sweep_low + 1}]
    if {[llength $rows] != $expected} {
        error "drv_knobs: $log holds [llength $rows] supplies of $expected"
    }
    return $rows
}

proc knobs::main {arguments} {
    variable root
    variable figures
    variable knobs
    set jobs 2
    set folder [file join $root build drv_knobs]
    set cells [list schematic {}]
    while {[llength $arguments]} {
        set arguments [lassign $arguments option value]
        switch -- $option {
            -jobs { set jobs $value }
            -folder { set folder [file normalize $value] }
            -cell { lappend cells extracted [file normalize $value] }
            default { error "usage: drv_knobs.tcl ?-jobs N? ?-folder DIR? ?-cell NETLIST?" }
        }
    }
    if {![string is integer -strict $jobs] || $jobs < 1 || $jobs > 2} {
        error "drv_knobs: -jobs must be 1 or 2"
    }
    file delete -force $folder
    file mkdir $folder

    set sizes [netlist::read_sizes [file join $root cells bitcell9t.sizes.tcl]]
    set static [spice::body [file join $root benches cell_static.sp]]
    set strength [spice::body [file join $root benches cell_strength.sp]]

    # variants: name, knob, size text, sizes
    set variants [list [list base "as committed" "" $sizes]]
    foreach {name devices key values} $knobs {
        set now [dict get $sizes [lindex $devices 0] $key]
        foreach value $values {
            set changed $sizes
            foreach device $devices {
                dict set changed $device $key $value
            }
            set tag [string map {{ } _ - _} $name]_$value
            lappend variants [list $tag $name "[join $devices /] $key [format %.2f $now] to [format %.2f $value]" $changed]
        }
    }

    set folders {}
    set strengths {}
    foreach variant $variants {
        lassign $variant tag name text changed
        set run [file join $folder $tag]
        file mkdir $run
        set cell [netlist::write [file join $run bitcell9t.spice] $changed]
        lappend folders [spice::prepare $run $static tt includes [list $cell]]
        lappend strengths [spice::prepare [file join $run strength] $strength tt includes [list $cell]]
    }
    set schematic [file join $root cells bitcell9t.spice]
    dict set cells schematic $schematic
    set criteria {}
    dict for {which cell} $cells {
        if {![file readable $cell]} {
            error "drv_knobs: cannot read $cell"
        }
        set run [file join $folder criterion_$which]
        lappend folders [spice::prepare $run [criterion_body] tt includes [list $cell]]
        lappend criteria $which $run
    }
    spice::run_all [concat $folders $strengths] $jobs

    # knob table
    puts "| Knob | Change | DRV (mV) | DRV change (mV) | HSNM hold (mV) | HSNM standby (mV) | Write margin (mV) | Leakage hold (pA) | Leakage standby (pA) | Read current (nA) | Pull-down (nA) | Pull-up (pA) |"
    puts "|---|---|---|---|---|---|---|---|---|---|---|---|"
    set base ""
    foreach variant $variants run [lrange $folders 0 [llength $variants]-1] other $strengths {
        lassign $variant tag name text
        set result [spice::expect $run $figures]
        set currents [spice::expect $other {pulldown_na pullup_na}]
        set drv [dict get $result drv_mv]
        if {$base eq ""} {
            set base $drv
        }
        puts [format "| %s | %s | %.1f | %+.1f | %.1f | %.1f | %.1f | %.4f | %.4f | %.3f | %.3f | %.2f |" $name \
            [expr {$text eq "" ? "M1/M3 0.84/0.22, M2/M4 0.42/0.25, M5-M7 3.00/1.00, M8/M9 1.26/1.00" : $text}] \
            $drv [expr {$drv - $base}] [dict get $result hsnm_hold_mv] [dict get $result hsnm_standby_mv] \
            [dict get $result write_margin_mv] [expr {[dict get $result leakage_hold_na] * 1e3}] \
            [expr {[dict get $result leakage_standby_na] * 1e3}] [dict get $result read_current_na] \
            [dict get $currents pulldown_na] [expr {[dict get $currents pullup_na] * 1e3}]]
    }

    # criterion table
    puts ""
    puts "| Cell | Criterion | DRV (mV) |"
    puts "|---|---|---|"
    foreach {which run} $criteria {
        set rows [criterion_rows $run]
        foreach {column grid} {1 "VDD/20 (the deck's)" 2 "VDD/100"} {
            foreach bound {0.001 1 5 10} {
                set drv [drv_of $rows $column $bound]
                set shown [expr {$drv eq "" ? "above $knobs::sweep_high" : $drv}]
                set words [expr {$bound < 0.01 ? "both lobes open (above 1 uV)" : "both lobes above $bound mV"}]
                puts "| $which | $words, grid of u $grid, 1 mV steps | $shown |"
            }
        }
        set channel [open [file join $run lobes.txt] w]
        puts $channel "# supply_mV least_lobe_mV_grid20 least_lobe_mV_grid100"
        foreach row $rows {
            puts $channel [join $row " "]
        }
        close $channel
    }
}

if {[catch {knobs::main $argv} message]} {
    puts stderr $message
    exit 1
}
