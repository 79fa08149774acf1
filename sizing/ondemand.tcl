# ------------------------------------------------------------------
# ondemand.tcl   characterisation of sizes off the fitted grid
# ------------------------------------------------------------------

namespace eval ondemand {
    variable cache build/engine/ondemand
    variable jobs  2
    variable kit   sky130A
}

# ------------------------------ cache -----------------------------

# Settings that a cached row depends on. An entry written under other
# settings is stale and is characterised again.
proc ondemand::key {corner} {
    variable kit
    return [format "kit=%s corner=%s gmin=%s gate_top=%s gate_step=%s drains=%s diffusion=%s swing=%s" \
        [kit::root $kit] $corner $characterise::gmin $characterise::gate_top $characterise::gate_step \
        [join $characterise::drains ,] $characterise::diffusion $characterise::swing]
}

proc ondemand::entry {corner kind w l} {
    variable cache
    return [file join [euclase::path $cache] $corner [characterise::cap_tag $kind $w $l].txt]
}

# Row of one cached size, or an empty result where the entry is missing
# or stale. An entry that exists but cannot be read as one row of that
# size is refused, since a half-written file must never pass as a fit.
proc ondemand::read_entry {corner kind w l} {
    set path [entry $corner $kind $w $l]
    if {![file exists $path]} {
        return ""
    }
    set text [kit::read_file $path]
    if {![regexp {(?n)^# key: (.*)$} $text -> key]} {
        error "ondemand: $path has no key line; delete it to characterise the size again"
    }
    if {$key ne [key $corner]} {
        return ""
    }
    if {[catch {fit::read_table $path} rows]} {
        error "ondemand: $path is garbled ($rows); delete it to characterise the size again"
    }
    if {[llength $rows] != 1} {
        error "ondemand: $path holds [llength $rows] rows, one expected; delete it to characterise the size again"
    }
    set row [lindex $rows 0]
    if {[dict get $row device] ne "${kind}_01v8" || abs([dict get $row w] - $w) > 1e-6
        || abs([dict get $row l] - $l) > 1e-6} {
        error "ondemand: $path holds [dict get $row device] [dict get $row w]/[dict get $row l], not ${kind}_01v8 $w/$l"
    }
    return [dict merge $row [list source "on demand" entry $path]]
}

# The entry is written beside its final name and then renamed, so an
# interrupted run leaves no half-written entry behind
proc ondemand::write_entry {corner row} {
    set path [entry $corner [string range [dict get $row device] 0 3] [dict get $row w] [dict get $row l]]
    set partial $path.[pid]
    fit::write_table $partial $corner [list $row] [list "key: [key $corner]"]
    file rename -force $partial $path
    return $path
}

# ------------------------------ runs ------------------------------

# Distinct sizes of a sizes dict, as {kind w l}
proc ondemand::sizes_of {sizes} {
    set result {}
    dict for {device size} $sizes {
        set entry [list [dict get $size kind] [format %.3f [dict get $size w]] [format %.3f [dict get $size l]]]
        if {$entry ni $result} {
            lappend result $entry
        }
    }
    return $result
}

# Tables of every corner with a row for each size in 'wanted' and in
# 'ahead', lists of {kind w l}. A size off the tables is read from the
# cache or, where the cache lacks it, characterised in one deck per
# corner that holds every missing size. Loading the models takes nearly
# all of a deck's time, so a caller passes in 'ahead' the sizes that it
# may need next. Every size must lie on the kit's grid and in its bins.
proc ondemand::complete {tables wanted {ahead {}}} {
    variable kit
    variable jobs
    set missing {}
    foreach size [concat $wanted $ahead] {
        lassign $size kind w l
        lassign [kit::check_size ${kind}_01v8 $w $l $kit] w l
        dict for {corner rows} $tables {
            if {![catch {fit::lookup $rows ${kind}_01v8 $w $l}]} continue
            set row [read_entry $corner $kind $w $l]
            if {$row ne ""} {
                dict lappend tables $corner $row
            } elseif {![dict exists $missing $corner] || [list $kind $w $l] ni [dict get $missing $corner]} {
                dict lappend missing $corner [list $kind $w $l]
            }
        }
    }
    if {![dict size $missing]} {
        return $tables
    }

    set root [file join [euclase::path $ondemand::cache] run [pid]]
    set folders {}
    dict for {corner list} $missing {
        lappend folders [characterise::prepare $root $corner [list sizes $list]]
    }
    if {[catch {spice::run_all $folders $jobs} message]} {
        error "ondemand: $message"
    }
    dict for {corner list} $missing {
        set folder [file join $root $corner]
        spice::expect $folder sweep_points
        # read back, so a fresh row carries the table's rounding as a cached one does
        foreach row [fit::corner [file join $folder sweep.txt] [list sizes $list]] {
            write_entry $corner $row
            dict lappend tables $corner [read_entry $corner [string range [dict get $row device] 0 3] \
                [dict get $row w] [dict get $row l]]
        }
    }
    file delete -force $root
    return $tables
}

# Source of one size's row in a corner's table
proc ondemand::source {rows kind w l} {
    set row [fit::lookup $rows ${kind}_01v8 $w $l]
    if {[dict exists $row source]} {
        return [dict get $row source]
    }
    return "grid"
}
