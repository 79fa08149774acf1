# ------------------------------------------------------------------
# mismatch.tcl   threshold mismatch sigma from the kit's models
# ------------------------------------------------------------------

namespace eval mismatch {
    variable here [file dirname [file normalize [info script]]]
    variable devices {nfet_01v8 pfet_01v8}
    variable section tt_mm

    # Parameters the instance sets, left as variables of the formula
    variable geometry {w l mult}

    variable functions {sqrt sqrt exp exp ln log log log log10 log10 abs abs min min max max pow pow}
    variable random    {agauss gauss aunif unif limit}
    variable scales    {t 1e12 g 1e9 meg 1e6 k 1e3 mil 25.4e-6 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    variable number    {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}

    # Parse of each kit, and the formula of each device and kit
    variable kits     [dict create]
    variable formulas [dict create]

    # State of one compilation
    variable params  {}
    variable locals  {}
    variable used    {}
    variable helpers {}
    variable draw_count 0
    variable draws   {}

    namespace eval tcl::mathfunc {}
}
source [file join $mismatch::here kit.tcl]

# ------------------------------ input -----------------------------

# A kit command whose error is passed on as this file's own
proc mismatch::from_kit {command args} {
    if {[catch {kit::$command {*}$args} result]} {
        error "mismatch: [regsub {^kit: } $result {}]"
    }
    return $result
}

proc mismatch::check_device {device} {
    variable devices
    if {$device ni $devices} {
        error "mismatch: unknown device $device, expected one of [join $devices {, }]"
    }
}

proc mismatch::check_size {name value} {
    variable number
    if {![regexp $number $value] || $value <= 0} {
        error "mismatch: $name '$value' is not a positive number"
    }
}

proc mismatch::relative {root path} {
    set prefix [file normalize $root]/
    set path [file normalize $path]
    if {[string first $prefix $path] == 0} {
        return [string range $path [string length $prefix] end]
    }
    return $path
}

# --------------------------- SPICE text ---------------------------

# Statements of a SPICE file with comments dropped and continuations
# joined. Comment lines may sit between a line and its continuations.
proc mismatch::statements {text} {
    set result {}
    set current ""
    foreach line [split $text \n] {
        set cut [string first ";" $line]
        if {$cut >= 0} {
            set line [string range $line 0 [expr {$cut - 1}]]
        }
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        if {[string index $line 0] eq "+"} {
            append current " " [string range $line 1 end]
            continue
        }
        if {$current ne ""} {
            lappend result $current
        }
        set current $line
    }
    if {$current ne ""} {
        lappend result $current
    }
    return $result
}

# Assignments 'name = value' of one statement, names in lower case.
# A value runs up to the next assignment, so a trailing term after a
# braced expression stays part of it.
proc mismatch::assignments {text} {
    set result {}
    set marks [regexp -all -indices -inline {([A-Za-z_]\w*)\s*=(?!=)} $text]
    set count [expr {[llength $marks] / 2}]
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $marks [expr {2 * $i}]] start end
        lassign [lindex $marks [expr {2 * $i + 1}]] name_start name_end
        if {$i + 1 < $count} {
            set stop [expr {[lindex $marks [expr {2 * $i + 2}] 0] - 1}]
        } else {
            set stop end
        }
        set name [string tolower [string range $text $name_start $name_end]]
        dict set result $name [string trim [string range $text [expr {$end + 1}] $stop]]
    }
    return $result
}

proc mismatch::unbrace {text} {
    if {[regexp {^\{([^{}]*)\}$} $text -> inner]} {
        return $inner
    }
    return $text
}

proc mismatch::first_word {statement} {
    regexp {^(\S+)} $statement -> word
    return [string tolower $word]
}

# ------------------------------ kit -------------------------------

# Global parameters and subcircuits of the mismatch section of a kit,
# read once per kit root
proc mismatch::load {name} {
    variable kits
    variable section
    set root [from_kit root $name]
    if {[dict exists $kits $root]} {
        return [dict get $kits $root]
    }

    set library [file join $root libs.tech combined sky130.lib.spice]
    set files [from_kit library_files $name $section]
    set params [dict create]
    set subckts [dict create]

    # section parameters
    set inside 0
    foreach statement [statements [from_kit read_file $library]] {
        set words [regexp -all -inline {\S+} [string tolower $statement]]
        if {[lindex $words 0] eq ".lib" && [lindex $words 1] eq $section} {
            set inside 1
        } elseif {$inside && [lindex $words 0] eq ".endl"} {
            break
        } elseif {$inside && [lindex $words 0] eq ".param"} {
            dict for {param text} [assignments [string range $statement 6 end]] {
                dict lappend params $param [list $text [relative $root $library]]
            }
        }
    }

    # included files
    foreach path $files {
        set file [relative $root $path]
        set subckt ""
        foreach statement [statements [from_kit read_file $path]] {
            set word [first_word $statement]
            if {$word eq ".subckt"} {
                set words [regexp -all -inline {\S+} $statement]
                set subckt [string tolower [lindex $words 1]]
                set header [join [lrange $words 2 end]]
                dict set subckts $subckt [dict create file $file locals [assignments $header] devices {}]
            } elseif {$word eq ".ends"} {
                set subckt ""
            } elseif {$word eq ".param"} {
                set assigned [assignments [string range $statement 6 end]]
                if {$subckt eq ""} {
                    dict for {param text} $assigned {
                        dict lappend params $param [list $text $file]
                    }
                } else {
                    set locals [dict merge [dict get $subckts $subckt locals] $assigned]
                    dict set subckts $subckt locals $locals
                }
            } elseif {$subckt ne "" && [string match {[mx]*} $word]} {
                set devices [linsert [dict get $subckts $subckt devices] end $statement]
                dict set subckts $subckt devices $devices
            }
        }
    }

    set kit [dict create root $root library [relative $root $library] params $params subckts $subckts]
    dict set kits $root $kit
    return $kit
}

# -------------------------- expressions ---------------------------

proc mismatch::scaled {mantissa suffix} {
    variable scales
    scan $mantissa %g value
    set suffix [string tolower $suffix]
    if {$suffix eq ""} {
        return [expr {double($value)}]
    }
    foreach {unit factor} $scales {
        if {$suffix eq $unit} {
            return [expr {$value * $factor}]
        }
    }
    error "mismatch: unknown scale factor in $mantissa$suffix"
}

# Tcl form of one SPICE expression. Identifiers go through 'resolve';
# numbers become doubles because Tcl divides integers as integers.
proc mismatch::translate {text resolve allow_random} {
    variable functions
    variable random
    variable draw_count
    set output ""
    set rest $text
    while {[set rest [string trimleft $rest]] ne ""} {
        if {[regexp -nocase {^((?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)([a-z]*)} $rest token mantissa suffix]} {
            append output [scaled $mantissa $suffix]
        } elseif {[regexp {^([A-Za-z_]\w*)\s*\(} $rest token function]} {
            set function [string tolower $function]
            if {$function in $random} {
                if {!$allow_random || $function ne "agauss"} {
                    error "mismatch: $function is not supported in '$text'"
                }
                append output "agauss([incr draw_count],"
            } elseif {[dict exists $functions $function]} {
                append output "[dict get $functions $function]("
            } else {
                error "mismatch: unknown function $function in '$text'"
            }
        } elseif {[regexp {^[A-Za-z_]\w*} $rest token]} {
            append output "([{*}$resolve [string tolower $token]])"
        } elseif {[regexp {^(\*\*|\^)} $rest token]} {
            append output "**"
        } elseif {[regexp {^[-+*/(),]} $rest token]} {
            append output $token
        } elseif {[regexp {^[\{\}]} $rest token]} {
            append output [string map {\{ ( \} )} $token]
        } else {
            error "mismatch: cannot read '$rest' in '$text'"
        }
        set rest [string range $rest [string length $token] end]
    }
    if {$output eq ""} {
        error "mismatch: empty expression"
    }
    return $output
}

# Draw k of the formula stands for AGAUSS(mean, deviation, sigmas)
proc mismatch::tcl::mathfunc::agauss {index mean deviation sigmas} {
    set draw [lindex $mismatch::draws [expr {$index - 1}]]
    return [expr {$mean + $deviation / $sigmas * $draw}]
}

proc mismatch::finite {value} {
    variable number
    return [regexp $number $value]
}

# Value of one global parameter of the section
proc mismatch::global_value {stack name} {
    variable params
    variable used
    if {[dict exists $used $name]} {
        return [dict get $used $name value]
    }
    if {$name in $stack} {
        error "mismatch: parameter $name refers to itself"
    }
    if {![dict exists $params $name]} {
        error "mismatch: cannot resolve $name, the $mismatch::section section defines no such parameter"
    }
    set definitions [lsort -unique [dict get $params $name]]
    if {[llength [lsort -unique [lmap definition $definitions {lindex $definition 0}]]] > 1} {
        error "mismatch: $name is defined differently in [join [lsort -unique [lmap definition $definitions {lindex $definition 1}]] {, }]"
    }
    lassign [lindex $definitions 0] text file
    set formula [translate $text [list mismatch::global_value [linsert $stack end $name]] 0]
    if {[catch {expr $formula} value] || ![finite $value]} {
        error "mismatch: $name = $text in $file does not evaluate to a finite number"
    }
    dict set used $name [dict create value $value text $text file $file]
    return $value
}

# Tcl text of one identifier inside the subcircuit. The instance's own
# w, l and mult stay variables, other local parameters take their
# defaults and everything else is a global parameter.
proc mismatch::local_value {stack name} {
    variable geometry
    variable locals
    variable helpers
    if {$name in $geometry} {
        return "\$$name"
    }
    if {![dict exists $locals $name]} {
        return [global_value {} $name]
    }
    if {$name in $stack} {
        error "mismatch: parameter $name refers to itself"
    }
    set text [dict get $locals $name]
    dict set helpers $name [unbrace $text]
    return [translate $text [list mismatch::local_value [linsert $stack end $name]] 1]
}

# ---------------------------- formula -----------------------------

# Tcl formula of the delvto of one device, with its sources
proc mismatch::compile {device name} {
    variable formulas
    variable params
    variable locals
    variable used
    variable helpers
    variable draw_count
    check_device $device
    set kit [load $name]
    set root [dict get $kit root]
    if {[dict exists $formulas [list $root $device]]} {
        return [dict get $formulas [list $root $device]]
    }

    set subckt sky130_fd_pr__$device
    if {![dict exists $kit subckts $subckt]} {
        error "mismatch: no subcircuit $subckt in the files of the $mismatch::section section of $name"
    }
    set file [dict get $kit subckts $subckt file]
    set delvto {}
    foreach statement [dict get $kit subckts $subckt devices] {
        set assigned [assignments $statement]
        if {[dict exists $assigned delvto]} {
            lappend delvto [dict get $assigned delvto]
        }
    }
    if {[llength $delvto] != 1} {
        error "mismatch: $subckt in $file has [llength $delvto] device lines with a delvto, expected one"
    }
    set delvto [unbrace [lindex $delvto 0]]

    set params [dict get $kit params]
    set locals [dict get $kit subckts $subckt locals]
    set used {}
    set helpers {}
    set draw_count 0
    if {[catch {translate $delvto {mismatch::local_value {}} 1} formula]} {
        error "$formula (delvto of $subckt in $file)"
    }
    if {$draw_count == 0} {
        error "mismatch: the delvto of $subckt in $file has no AGAUSS term"
    }

    set coefficients {}
    dict for {param value} $used {
        if {[string match sw_mm_* $param]} {
            dict set coefficients $param [dict get $value value]
        }
    }
    set result [dict create device $device subckt $subckt kit $name section $mismatch::section \
        library [dict get $kit library] file $file delvto $delvto helpers $helpers \
        parameters $used coefficients $coefficients draws $draw_count formula $formula]
    dict set formulas [list $root $device] $result
    return $result
}

# The formula is rebuilt from checked tokens only, so it is safe to
# hand to expr unbraced
proc mismatch::evaluate {compiled w l mult draw_values} {
    variable draws $draw_values
    set formula [dict get $compiled formula]
    if {[catch {expr $formula} value] || ![finite $value]} {
        error "mismatch: the delvto of [dict get $compiled subckt] does not evaluate to a finite number at w $w l $l"
    }
    return $value
}

# ------------------------------ API -------------------------------

proc mismatch::expression {device {name sky130A}} {
    return [compile $device $name]
}

# Sigma of the threshold shift in V, w and l in um. Every AGAUSS draw
# is independent, so their parts add in quadrature.
proc mismatch::sigma_vth {device w l {name sky130A}} {
    check_device $device
    check_size width $w
    check_size length $l
    set compiled [compile $device $name]
    set count [dict get $compiled draws]
    set zeros [lrepeat $count 0.0]
    set w [expr {double($w)}]
    set l [expr {double($l)}]
    set centre [evaluate $compiled $w $l 1.0 $zeros]
    set sum 0.0
    for {set k 0} {$k < $count} {incr k} {
        set up [expr {[evaluate $compiled $w $l 1.0 [lreplace $zeros $k $k 1.0]] - $centre}]
        set down [expr {[evaluate $compiled $w $l 1.0 [lreplace $zeros $k $k -1.0]] - $centre}]

        # A difference equals the sigma only where delvto is linear in the
        # draw, so any other form is refused.
        if {abs($up + $down) > 1e-9 * abs($up) + 1e-15} {
            error "mismatch: the delvto of [dict get $compiled subckt] is not linear in its AGAUSS draw"
        }
        set sum [expr {$sum + $up * $up}]
    }
    if {$sum <= 0} {
        error "mismatch: the AGAUSS term of [dict get $compiled subckt] is zero, so the section switches mismatch off"
    }
    return [expr {sqrt($sum)}]
}
