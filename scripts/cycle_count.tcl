#!/usr/bin/env tclsh
source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval cycle_count {
    variable period 500e-9
    # subcircuits whose transient counts as a cycle of the first integrator stage or the modulator
    variable counted {integrator1 integrator_stage modulator}
}

# SPICE NUMBERS

proc cycle_count::spice_number {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?s?$} $text -> mantissa suffix]} {
        error "'$text' is not a SPICE number"
    }
    if {$suffix eq ""} {
        return [expr {double($mantissa)}]
    }
    return [expr {$mantissa * [dict get $scales [string tolower $suffix]]}]
}

# DECKS

# A deck counts when an instance line or its continuation ends on a counted subcircuit.
proc cycle_count::holds_stage {text} {
    variable counted
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        if {![llength $words] || ![regexp {^(x|\+)} [lindex $words 0]]} {
            continue
        }
        if {[lindex $words end] in $counted} {
            return 1
        }
    }
    return 0
}

# Clock cycles of a deck's transient, rounded up: the stop time over the 500 ns period
proc cycle_count::deck_cycles {text} {
    variable period
    if {![holds_stage $text]} {
        return 0
    }
    set found [regexp -all -inline -line -nocase {^\s*\.tran\s+(\S+)\s+(\S+)} $text]
    if {[llength $found] != 3} {
        error "a deck with the integrator stage or the modulator has [expr {[llength $found] / 3}] .tran lines, not one"
    }
    set stop [spice_number [lindex $found 2]]
    if {!($stop > 0)} {
        error "the transient stops at [lindex $found 2]"
    }
    return [expr {int(ceil($stop / $period - 1e-6))}]
}

# COMMAND BENCHES

# The benches print the cycles of their own transients as cycles_run.
proc cycle_count::command_cycles {text} {
    set found [regexp -all -inline -line {^cycles_run\s*=\s*(.*?)\s*$} $text]
    if {[llength $found] != 2} {
        error "[expr {[llength $found] / 2}] cycles_run lines, not one"
    }
    set value [lindex $found 1]
    if {![string is integer -strict $value] || $value < 0} {
        error "cycles_run is '$value', not a count"
    }
    return $value
}

# RUN FOLDERS

# A run folder holds either a deck bench's run.sp or a command bench's command.log. A command
# bench that wrote a deck of the stage or the modulator must have printed its cycles.
proc cycle_count::folder_cycles {folder} {
    set deck [file join $folder run.sp]
    set log [file join $folder command.log]
    if {[file exists $log]} {
        set text [measure::read_text $log]
        if {[regexp -line {^cycles_run\s*=} $text]} {
            return [command_cycles $text]
        }
        foreach file [glob -nocomplain -directory $folder *.sp] {
            if {[holds_stage [measure::read_text $file]]} {
                error "$log prints no cycles_run, though [file tail $file] simulates the stage or the modulator"
            }
        }
        return 0
    }
    if {[file exists $deck]} {
        return [deck_cycles [measure::read_text $deck]]
    }
    error "$folder holds neither run.sp nor command.log"
}

proc cycle_count::run_folders {root} {
    set folders {}
    foreach entry [glob -nocomplain -directory $root -type d *] {
        if {[file exists [file join $entry run.sp]] || [file exists [file join $entry command.log]]} {
            lappend folders $entry
        } else {
            lappend folders {*}[run_folders $entry]
        }
    }
    return [lsort $folders]
}

# Cycles by bench, where a bench is the folder above a run folder and a fault's runs are named
# after the fault
proc cycle_count::count {root} {
    if {![file isdirectory $root]} {
        error "$root is not a folder"
    }
    set folders [run_folders $root]
    if {![llength $folders]} {
        error "$root holds no run folder"
    }
    set totals {}
    foreach folder $folders {
        set relative [file split [string range $folder [string length [file normalize $root]] end]]
        set bench [file tail [file dirname $folder]]
        set fault [lsearch -exact $relative faults]
        if {$fault >= 0} {
            set bench "$bench ([lindex $relative [expr {$fault + 1}]])"
        }
        dict incr totals $bench [folder_cycles $folder]
    }
    return $totals
}

proc cycle_count::main {arguments} {
    if {![llength $arguments]} {
        error "usage: cycle_count.tcl FOLDER..."
    }
    set total 0
    foreach root $arguments {
        dict for {bench cycles} [count [file normalize $root]] {
            if {$cycles > 0} {
                puts [format "%-32s %6d" $bench $cycles]
            }
            incr total $cycles
        }
    }
    puts "simulated cycles = $total"
}

if {[file normalize [info script]] eq [file normalize $::argv0]} {
    if {[catch {cycle_count::main $::argv} message]} {
        puts stderr "error: $message"
        exit 1
    }
}
