#!/usr/bin/env tclsh
# Merges Magic's extracted netlist of a drawn cell for simulation: the fingers of a transistor
# become one device of the summed width, parallel wiring capacitors one capacitor, and devices
# whose terminals all sit on one net go. Every MIM unit stays apart, as each draws its own mismatch.
# Usage: tclsh scripts/merge_extracted.tcl EXTRACTED.spice > MERGED.spice

proc number {text what} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?([kKmMuUnNpPfFaA]|meg|MEG)?$} $text -> mantissa exponent suffix]} {
        error "$what: '$text' is not a number"
    }
    set scale [dict get {"" 1 k 1e3 K 1e3 meg 1e6 MEG 1e6 m 1e-3 M 1e-3 u 1e-6 U 1e-6 n 1e-9 N 1e-9 p 1e-12 P 1e-12 f 1e-15 F 1e-15 a 1e-18 A 1e-18} $suffix]
    return [expr {double([string map [list $suffix ""] $text]) * $scale}]
}

proc parameters {fields what} {
    set values {}
    foreach field $fields {
        if {![regexp {^(\w+)=(\S+)$} $field -> name value]} {
            error "$what: '$field' is not a parameter"
        }
        dict set values [string tolower $name] [number $value "$what, $name"]
    }
    return $values
}

proc merge {path} {
    if {![file isfile $path]} {
        error "$path: no such file"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel

    set header ""
    set footer ""
    set transistors {}
    set order {}
    set mims {}
    set capacitors {}
    set pairs {}
    set dropped 0
    set line_number 0
    foreach line $lines {
        incr line_number
        set what "$path line $line_number"
        set fields [regexp -all -inline {\S+} $line]
        if {![llength $fields] || [string index $line 0] eq "*"} {
            continue
        }
        set head [string tolower [lindex $fields 0]]
        if {$head eq ".subckt"} {
            if {$header ne ""} {
                error "$what: a second .subckt"
            }
            set header $line
        } elseif {$head eq ".ends"} {
            set footer $line
        } elseif {[string match x* $head] && [llength $fields] == 6 && [string match *cap_mim* [lindex $fields 3]]} {
            lassign $fields name top bottom model
            if {$top eq $bottom} {
                incr dropped
                continue
            }
            lappend mims $line
        } elseif {[string match x* $head] && [llength $fields] >= 8} {
            lassign $fields name drain gate source bulk model
            set values [parameters [lrange $fields 6 end] $what]
            foreach key {w l ad as pd ps} {
                if {![dict exists $values $key]} {
                    error "$what: the transistor has no $key"
                }
            }
            if {$drain eq $gate && $gate eq $source && $source eq $bulk} {
                incr dropped
                continue
            }
            # drain and source may be swapped between fingers
            set ends [lsort [list $drain $source]]
            set key [list $model $gate $bulk {*}$ends [dict get $values l]]
            if {$drain ne [lindex $ends 0]} {
                set values [dict replace $values ad [dict get $values as] as [dict get $values ad] \
                                pd [dict get $values ps] ps [dict get $values pd]]
            }
            if {![dict exists $transistors $key]} {
                lappend order $key
                dict set transistors $key [dict create name $name fingers 0 w 0 ad 0 as 0 pd 0 ps 0]
            }
            set device [dict get $transistors $key]
            dict incr device fingers
            foreach parameter {w ad as pd ps} {
                dict set device $parameter [expr {[dict get $device $parameter] + [dict get $values $parameter]}]
            }
            dict set transistors $key $device
        } elseif {[string match c* $head] && [llength $fields] == 4} {
            lassign $fields name first second value
            if {$first eq $second} {
                incr dropped
                continue
            }
            set pair [lsort [list $first $second]]
            if {![dict exists $capacitors $pair]} {
                lappend pairs $pair
                dict set capacitors $pair 0.0
            }
            dict set capacitors $pair [expr {[dict get $capacitors $pair] + [number $value $what]}]
        } else {
            error "$what: cannot read '$line'"
        }
    }
    if {$header eq "" || $footer eq ""} {
        error "$path: no .subckt and .ends"
    }

    set output [list "* [lindex [regexp -all -inline {\S+} $header] 1], merged from $path by scripts/merge_extracted.tcl" $header]
    foreach key $order {
        lassign $key model gate bulk drain source length
        set device [dict get $transistors $key]
        set line [format "%s %s %s %s %s %s" [dict get $device name] $drain $gate $source $bulk $model]
        foreach parameter {ad pd as ps} {
            append line [format " %s=%.6g" $parameter [dict get $device $parameter]]
        }
        append line [format " w=%.6g l=%.6g nf=%d" [dict get $device w] $length [dict get $device fingers]]
        lappend output $line
    }
    lappend output {*}$mims
    set index 0
    foreach pair $pairs {
        lappend output [format "C%d %s %s %.6g" [incr index] {*}$pair [dict get $capacitors $pair]]
    }
    lappend output $footer
    set ::summary [format "merged: %d transistors from their fingers, %d MIM units, %d capacitors, %d shorted devices dropped" \
                       [llength $order] [llength $mims] [llength $pairs] $dropped]
    return [join $output \n]
}

if {[file normalize [info script]] eq [file normalize $::argv0]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh scripts/merge_extracted.tcl EXTRACTED.spice"
        exit 2
    }
    if {[catch {puts [merge [lindex $argv 0]]} message]} {
        puts stderr "error: $message"
        exit 1
    }
    puts stderr $::summary
}
