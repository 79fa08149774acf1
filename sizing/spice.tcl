# ------------------------------------------------------------------
# spice.tcl   ngspice runs of the engine, one thread each
# ------------------------------------------------------------------

namespace eval spice {
    variable corners {tt ss ff sf fs}

    # Tcl takes nan and inf as doubles, so numbers are matched by form
    variable number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}

# Model lines of one corner, mismatch section when a seed is given
proc spice::models {corner {seed 0}} {
    variable corners
    if {$corner ni $corners} {
        error "spice: unknown corner $corner"
    }
    set library [file join [kit::root] libs.tech combined sky130.lib.spice]
    if {![file readable $library]} {
        error "spice: cannot read $library"
    }
    set section [expr {$seed > 0 ? "${corner}_mm" : $corner}]
    return [list ".lib $library $section" ".option seed=[expr {$seed > 0 ? $seed : 1}]"]
}

# One run folder per run, with its own start-up file
proc spice::folder {path} {
    file mkdir $path
    set channel [open [file join $path .spiceinit] w]
    puts $channel "set num_threads=1"
    puts $channel "set ng_nomodcheck"
    puts $channel "set ngbehavior=hsa"
    puts $channel "set norefvalue"
    close $channel
    return $path
}

# Write the deck of one run into its own folder. The default gmin of
# 1e-12 S would pass 0.4 pA at 0.4 V through every junction and swamp
# the off currents, so a run never goes above 1e-15 S.
proc spice::prepare {folder body corner args} {
    set options [dict merge {seed 0 temp 27 vdd 0.4 gmin 1e-15 params {} includes {}} $args]
    set gmin [dict get $options gmin]
    if {![regexp $spice::number $gmin] || $gmin <= 0 || $gmin > 1e-15} {
        error "spice: gmin $gmin is not in (0, 1e-15] S"
    }
    folder $folder
    set lines [list "* [file tail $folder] at $corner"]
    lappend lines {*}[models $corner [dict get $options seed]]
    lappend lines ".option gmin=$gmin"
    lappend lines ".temp [dict get $options temp]"
    foreach path [dict get $options includes] {
        lappend lines ".include [file normalize $path]"
    }
    lappend lines $body
    lappend lines ".param vdd=[dict get $options vdd]"
    dict for {name value} [dict get $options params] {
        lappend lines ".param $name=$value"
    }
    lappend lines ".end"
    set channel [open [file join $folder run.sp] w]
    puts $channel [join $lines \n]
    close $channel
    return $folder
}

# Run prepared folders, at most 'jobs' at once, each ngspice on one thread
proc spice::run_all {folders {jobs 1}} {
    variable running 0
    variable failures {}
    set queue $folders
    while {[llength $queue] || $running} {
        while {[llength $queue] && $running < $jobs} {
            set queue [lassign $queue folder]
            set command [list env SPICE_USERINIT_DIR=[file normalize $folder] sh -c "cd '[file normalize $folder]' && exec ngspice -b run.sp > run.log 2>&1"]
            set channel [open "|$command" r]
            fconfigure $channel -blocking 0
            fileevent $channel readable [list spice::finished $channel $folder]
            incr running
        }
        vwait spice::running
    }
    if {[llength $failures]} {
        error "spice: ngspice failed in [join $failures {, }]"
    }
}

proc spice::finished {channel folder} {
    variable running
    variable failures
    read $channel
    if {![eof $channel]} return
    fconfigure $channel -blocking 1
    if {[catch {close $channel}]} {
        lappend failures $folder
    }
    incr running -1
}

# Text of a result file that must exist and hold something
proc spice::read_text {path owner} {
    if {![file exists $path]} {
        error "$owner: no such file $path"
    }
    if {![file readable $path]} {
        error "$owner: cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {[string trim $text] eq ""} {
        error "$owner: $path is empty"
    }
    return $text
}

# One line of a result file as 'width' numbers
proc spice::numbers {line width where owner} {
    variable number
    set fields [regexp -all -inline {\S+} $line]
    if {[llength $fields] != $width} {
        error "$owner: $where: expected $width columns, found [llength $fields]"
    }
    set values {}
    foreach field $fields {
        if {![regexp $number $field]} {
            error "$owner: $where: not a number: $field"
        }
        lappend values [expr {double($field)}]
    }
    return $values
}

# Lines of a result file as rows of 'width' numbers whose first column,
# the scale named 'scale', rises strictly. 'first' is the number of the
# first line in the file.
proc spice::rising_rows {lines first width path owner {scale time}} {
    set rows {}
    set index [expr {$first - 1}]
    set previous ""
    foreach line $lines {
        incr index
        set row [numbers $line $width "$path line $index" $owner]
        set value [lindex $row 0]
        if {$previous ne "" && $value <= $previous} {
            error "$owner: $path line $index: $scale does not increase"
        }
        set previous $value
        lappend rows $row
    }
    return $rows
}

# Rows of a wrdata file written with wr_vecnames, whose header must be
# 'columns' and which must hold at least two samples
proc spice::read_wrdata {path owner columns} {
    set text [read_text $path $owner]
    set lines [split [string trimright $text] \n]

    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    if {$header ne $columns} {
        error "$owner: $path: header is '[join $header]', expected '[join $columns]'"
    }

    set rows [rising_rows [lrange $lines 1 end] 2 [llength $columns] $path $owner]
    if {[llength $rows] < 2} {
        error "$owner: $path holds [llength $rows] samples, fewer than 2"
    }
    return $rows
}

# Figures of a finished run
proc spice::collect {folder} {
    set log [file join $folder run.log]
    if {![file readable $log]} {
        error "spice: no log in $folder"
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel
    return [figures $text $log]
}

# Figures of a finished run that must print every one of 'names'
proc spice::expect {folder names} {
    set figures [collect $folder]
    foreach name $names {
        if {![dict exists $figures $name]} {
            error "spice: [file join $folder run.log] printed no $name"
        }
    }
    return $figures
}

# Run one deck body at a corner and return its figures as a dict
proc spice::run {folder body corner args} {
    prepare $folder $body $corner {*}$args
    run_all [list $folder] 1
    return [collect $folder]
}

# Figures printed as 'name = number'; an error line voids the run
proc spice::figures {text {source log}} {
    variable number
    set result {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*(error|fatal)\y|simulation\(s\) aborted|timestep too small|no such vector} $line]} {
            error "spice: $source: [string trim $line]"
        }
        if {[regexp {^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$} $line -> name value]} {
            if {![regexp $number $value]} {
                error "spice: $source: $name is not a number: $value"
            }
            dict set result [string tolower $name] $value
        }
    }
    if {![dict size $result]} {
        error "spice: $source printed no figures"
    }
    return $result
}

# Main of a bench's post script: the trace named on the command line,
# or 'file' in $SIGNOFF_DIR, is measured by 'command' and its figures
# are printed as 'name = value'. Exits 2 on bad usage and 1 on a
# failed measurement.
proc spice::post {owner command file arguments} {
    global env
    if {[llength $arguments] > 1} {
        puts stderr "usage: tclsh $owner.tcl ?TRACE?"
        exit 2
    }
    if {[llength $arguments]} {
        set path [lindex $arguments 0]
    } elseif {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
        set path [file join $env(SIGNOFF_DIR) $file]
    } else {
        puts stderr "$owner: give a trace file, or set SIGNOFF_DIR"
        exit 2
    }
    if {[catch {{*}$command $path} figures]} {
        puts stderr $figures
        exit 1
    }
    dict for {name value} $figures {
        puts "$name = $value"
    }
}

# The deck less its title line and .end, for running inside another header
proc spice::body {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set lines [lrange [split $text \n] 1 end]
    set kept {}
    foreach line $lines {
        if {[string tolower [string trim $line]] eq ".end"} continue
        lappend kept $line
    }
    return [join $kept \n]
}
