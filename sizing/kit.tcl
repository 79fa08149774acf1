# ------------------------------------------------------------------
# kit.tcl   least device sizes and layout grid of the kit
# ------------------------------------------------------------------

namespace eval kit {
    variable models {nfet_01v8 nshort_model pfet_01v8 pshort_model}

    # bins read once per process, since the model files are large
    variable known_bins {}
}

proc kit::root {{name sky130A}} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "kit: PDK_ROOT is not set"
    }
    set path [file join $::env(PDK_ROOT) $name]
    if {![file isdirectory $path]} {
        error "kit: $name is not installed under PDK_ROOT"
    }
    return $path
}

proc kit::read_file {path} {
    if {![file readable $path]} {
        error "kit: cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Files that one section of the kit's model library includes
proc kit::library_files {{name sky130A} {section tt}} {
    set library [file join [root $name] libs.tech combined sky130.lib.spice]
    set inside 0
    set found 0
    set files {}
    foreach line [split [read_file $library] \n] {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        if {[lindex $words 0] eq ".lib" && [lindex $words 1] eq $section} {
            set inside 1
            set found 1
        } elseif {$inside && [lindex $words 0] eq ".endl"} {
            break
        } elseif {$inside && [lindex $words 0] eq ".include"} {
            lappend files [file join [file dirname $library] [string trim [lindex [regexp -all -inline {\S+} $line] 1] {"'}]]
        }
    }
    if {!$found} {
        error "kit: $library has no section $section"
    }
    if {![llength $files]} {
        error "kit: section $section of $library includes no files"
    }
    return $files
}

# Model bins of one device over every file that the typical section of
# the library includes, each as {lmin lmax wmin wmax} in um
proc kit::bins {device {name sky130A}} {
    variable models
    variable known_bins
    if {![dict exists $models $device]} {
        error "kit: no model bins known for $device"
    }
    if {[dict exists $known_bins $name $device]} {
        return [dict get $known_bins $name $device]
    }
    set model [dict get $models $device]
    set result {}
    foreach path [library_files $name] {
        set text [read_file $path]
        if {[string first ".model [string tolower $model]." [string tolower $text]] < 0} continue
        set text [string map {"\n+" " "} $text]
        foreach line [split $text \n] {
            if {![regexp -nocase "^\\.model\\s+${model}\\.\\d+\\s" $line]} continue
            set bin {}
            foreach key {lmin lmax wmin wmax} {
                if {![regexp -nocase "\\m$key\\s*=\\s*(\\S+)" $line -> value]
                    || ![string is double -strict $value]} {
                    error "kit: a bin of $model has no $key"
                }
                lappend bin [expr {$value * 1e6}]
            }
            lappend result $bin
        }
    }
    if {![llength $result]} {
        error "kit: no model bins of $model in the library of $name"
    }
    dict set known_bins $name $device $result
    return $result
}

# Least W and L of one device, in um, over its model bins
proc kit::least_size {device {name sky130A}} {
    set least_w ""
    set least_l ""
    foreach bin [bins $device $name] {
        lassign $bin lmin lmax wmin wmax
        if {$least_l eq "" || $lmin < $least_l} { set least_l $lmin }
        if {$least_w eq "" || $wmin < $least_w} { set least_w $wmin }
    }
    return [list w [format %.3f $least_w] l [format %.3f $least_l]]
}

# One size checked against the layout grid and the model bins. Returns
# W and L as the grid writes them, or fails naming what is wrong.
proc kit::check_size {device w l {name sky130A}} {
    set grid [grid $name]
    foreach quantity {w l} {
        set value [set $quantity]
        if {![string is double -strict $value] || !($value > 0)} {
            error "kit: $device $quantity = $value is not a size"
        }
        set steps [expr {$value / $grid}]
        if {abs($steps - round($steps)) > 1e-6} {
            error "kit: $device $quantity = $value um is off the kit's grid of $grid um"
        }
    }
    foreach bin [bins $device $name] {
        lassign $bin lmin lmax wmin wmax
        if {$l >= $lmin - 1e-9 && $l <= $lmax + 1e-9 && $w >= $wmin - 1e-9 && $w <= $wmax + 1e-9} {
            return [list [format %.3f $w] [format %.3f $l]]
        }
    }
    error "kit: $device w=$w l=$l um lies in no model bin of $name"
}

# Layout grid in um, from the Magic technology file
proc kit::grid {{name sky130A}} {
    set path [file join [root $name] libs.tech magic $name.tech]
    set text [read_file $path]
    # gridlimit is given in the output units, which the style sets to nanometers
    if {![regexp {(?n)^\s*scalefactor\s+\d+\s+nanometers} $text]
        || ![regexp {(?n)^\s*gridlimit\s+(\d+)} $text -> limit]} {
        error "kit: no scalefactor in nanometers or gridlimit in $path"
    }
    return [format %.3f [expr {$limit / 1000.0}]]
}
