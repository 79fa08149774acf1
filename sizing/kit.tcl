# ------------------------------------------------------------------
# kit.tcl   least device sizes and layout grid of the kit
# ------------------------------------------------------------------

namespace eval kit {
    variable models {nfet_01v8 nshort_model pfet_01v8 pshort_model}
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

# Least W and L of one device, in um, over every model bin that the
# typical section of the library reaches
proc kit::least_size {device {name sky130A}} {
    variable models
    if {![dict exists $models $device]} {
        error "kit: no model bins known for $device"
    }
    set model [dict get $models $device]
    set least_w ""
    set least_l ""
    foreach path [library_files $name] {
        set text [read_file $path]
        if {[string first ".model [string tolower $model]." [string tolower $text]] < 0} continue
        set text [string map {"\n+" " "} $text]
        foreach line [split $text \n] {
            if {![regexp -nocase "^\\.model\\s+${model}\\.\\d+\\s" $line]} continue
            if {![regexp -nocase {\mlmin\s*=\s*(\S+)} $line -> lmin]
                || ![regexp -nocase {\mwmin\s*=\s*(\S+)} $line -> wmin]} {
                error "kit: a bin of $model has no lmin or wmin"
            }
            set lmin [expr {$lmin * 1e6}]
            set wmin [expr {$wmin * 1e6}]
            if {$least_l eq "" || $lmin < $least_l} { set least_l $lmin }
            if {$least_w eq "" || $wmin < $least_w} { set least_w $wmin }
        }
    }
    if {$least_w eq ""} {
        error "kit: no model bins of $model in the library of $name"
    }
    return [list w [format %.3f $least_w] l [format %.3f $least_l]]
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
