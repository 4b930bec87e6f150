#!/usr/bin/env tclsh
source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval plot {}

# COLUMNS OF A WRDATA FILE

# Forms of the y vector: value, abs, error (distance from the window's last value), db and
# phase (of a complex vector, phase unwrapped in degrees).
proc plot::columns {path settings} {
    set table [measure::read_wrdata $path]
    set form [dict get $settings form]
    set xs [measure::vector $table [dict get $settings x]]
    if {$form in {db phase}} {
        set values [measure::complex_vector $table [dict get $settings y]]
    } elseif {$form in {value abs error}} {
        set values [measure::vector $table [dict get $settings y]]
    } else {
        error "form '$form' is not value, abs, error, db or phase"
    }

    set from [dict get $settings from]
    set to [dict get $settings to]
    set kept_x {}
    set kept {}
    foreach x $xs value $values {
        if {($from ne "" && $x < $from) || ($to ne "" && $x > $to)} {
            continue
        }
        lappend kept_x $x
        lappend kept $value
    }
    if {[llength $kept_x] < 2} {
        error "$path: fewer than two points between [expr {$from eq "" ? "the start" : $from}] and [expr {$to eq "" ? "the end" : $to}]"
    }

    switch -- $form {
        value {
            set ys $kept
        }
        abs {
            set ys [lmap value $kept {expr {abs($value)}}]
        }
        error {
            set settled [lindex $kept end]
            set ys [lmap value $kept {expr {abs($value - $settled)}}]
        }
        db {
            set ys {}
            foreach pair $kept {
                set size [measure::magnitude $pair]
                if {$size == 0} {
                    error "$path: [dict get $settings y] is exactly zero, which has no level in dB"
                }
                lappend ys [expr {20.0 * log10($size)}]
            }
        }
        phase {
            set ys [measure::unwrapped_phase $kept]
        }
    }

    set origin [dict get $settings x-origin]
    set x_scale [dict get $settings x-scale]
    set y_scale [dict get $settings y-scale]
    set lines [list "# [dict get $settings y] ($form) against [dict get $settings x], from [file tail $path]"]
    foreach x $kept_x y $ys {
        lappend lines [format "%.8g %.8g" [expr {($x - $origin) * $x_scale}] [expr {$y * $y_scale}]]
    }
    return "[join $lines \n]\n"
}

# COMMAND LINE

proc plot::number_option {name value} {
    if {![measure::is_number $value]} {
        error "option $name needs a number, got '$value'"
    }
    return $value
}

proc plot::columns_command {arguments} {
    set arguments [lassign $arguments path]
    if {$path eq "" || [string match --* $path]} {
        error "columns needs a wrdata file first"
    }
    set settings [dict create x "" y "" form value from "" to "" x-origin 0 x-scale 1 y-scale 1]
    if {[llength $arguments] % 2} {
        error "option [lindex $arguments end] has no value"
    }
    foreach {name value} $arguments {
        set key [string range $name 2 end]
        if {![string match --* $name] || ![dict exists $settings $key]} {
            error "unknown option '$name'"
        }
        if {$key in {from to x-origin x-scale y-scale}} {
            number_option $name $value
        }
        dict set settings $key $value
    }
    foreach key {x y} {
        if {[dict get $settings $key] eq ""} {
            error "option --$key is missing"
        }
    }
    puts -nonewline [columns $path $settings]
}

proc plot::main {arguments} {
    set arguments [lassign $arguments command]
    if {$command ne "columns"} {
        error "usage: plot.tcl columns WRDATA --x NAME --y NAME \[--form value|abs|error|db|phase\] \[--from X\] \[--to X\] \[--x-origin X\] \[--x-scale K\] \[--y-scale K\]"
    }
    columns_command $arguments
}

if {[file normalize [info script]] eq [file normalize $::argv0]} {
    if {[catch {plot::main $argv} message]} {
        puts stderr "error: $message"
        exit 1
    }
}
