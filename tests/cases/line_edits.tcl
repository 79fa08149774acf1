# ------------------------------------------------------------------
# line_edits.tcl   edits of 'name = value' lines for case generators
# ------------------------------------------------------------------

namespace eval edits {
    namespace export find replace value remove before
}

proc edits::find {lines name} {
    set index [lsearch -regexp $lines "^$name ="]
    if {$index < 0} {
        error "cases: no line $name"
    }
    return $index
}

proc edits::replace {lines name line} {
    set index [find $lines $name]
    return [lreplace $lines $index $index $line]
}

proc edits::value {lines name value} {
    return [replace $lines $name "$name = $value"]
}

proc edits::remove {lines name} {
    set index [find $lines $name]
    return [lreplace $lines $index $index]
}

proc edits::before {lines name line} {
    return [linsert $lines [find $lines $name] $line]
}

# One file of cases, the lines joined by newlines
proc edits::write {path lines} {
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}
