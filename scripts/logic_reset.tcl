#!/usr/bin/env tclsh
source [file join [file dirname [file normalize [info script]]] logic_bench.tcl]

namespace eval logic_reset {
    variable bench tests/logic/trim_sar_reset.sv
    variable top trim_sar_reset
}

# The reset test prints one line, unknown_outputs = N, after naming each unknown bit.
proc logic_reset::read_count {output} {
    set found [regexp -all -inline -line {^unknown_outputs = (.*)$} $output]
    if {[llength $found] != 2} {
        error "the reset test printed [expr {[llength $found] / 2}] unknown_outputs lines, expected one"
    }
    set count [lindex $found 1]
    if {![string is integer -strict $count] || $count < 0} {
        error "unknown_outputs is '$count', not a count"
    }
    return $count
}

proc logic_reset::main {arguments} {
    variable bench
    variable top
    set rtl rtl/trim_sar.sv
    if {[llength $arguments] == 2 && [lindex $arguments 0] eq "--rtl"} {
        set rtl [lindex $arguments 1]
    } elseif {[llength $arguments]} {
        error "usage: logic_reset.tcl \[--rtl FILE\]"
    }
    set output [logic_bench::simulate [logic_bench::work_folder logic_reset] reset $top [list $bench $rtl]]
    set count [read_count $output]
    foreach line [regexp -all -inline -line {^unknown output .*$} $output] {
        puts $line
    }
    puts "unknown_outputs = $count"
}

if {[file normalize [info script]] eq [file normalize $::argv0]} {
    if {[catch {logic_reset::main $argv} message]} {
        puts stderr "error: $message"
        exit 1
    }
}
