#!/usr/bin/env tclsh
source [file join [file dirname [file normalize [info script]]] measure.tcl]
package require math::fourier

namespace eval spectrum {
    variable pi [expr {acos(-1)}]
    variable neighbour_ratio 0.25          ;# Hann: each neighbour of a tone on its bin holds a quarter of its power
    variable neighbour_tolerance 0.02
}

# SAMPLES

# One finite number a line. A blank line, a garbled value or a count that is
# not a power of two fails.
proc spectrum::read_samples {path} {
    set text [string trimright [measure::read_text $path]]
    if {$text eq ""} {
        error "$path: no samples"
    }
    set samples {}
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        set value [string trim $line]
        if {![measure::is_number $value]} {
            error "$path line $line_number: '$value' is not a finite number"
        }
        lappend samples $value
    }
    return $samples
}

proc spectrum::check_length {count} {
    if {$count < 16 || ($count & ($count - 1)) != 0} {
        error "$count samples, a power of two of at least 16 is needed"
    }
}

# POWER SPECTRUM

# Power of each bin from DC to half the rate, through a Hann window, by tcllib's FFT. The mean
# is kept, so a DC level lands in bins 0 and 1.
proc spectrum::power {samples} {
    variable pi
    set count [llength $samples]
    check_length $count
    measure::require_numbers $samples "samples"
    set windowed {}
    set index 0
    foreach sample $samples {
        lappend windowed [expr {$sample * 0.5 * (1.0 - cos(2.0 * $pi * $index / $count))}]
        incr index
    }
    set bins [math::fourier::dft $windowed]
    if {[llength $bins] != $count} {
        error "the FFT gave [llength $bins] bins for $count samples"
    }
    set powers {}
    foreach bin [lrange $bins 0 [expr {$count / 2}]] {
        lassign $bin real imaginary
        lappend powers [expr {$real ** 2 + $imaginary ** 2}]
    }
    return $powers
}

# SNDR

# The tone must complete exactly bin cycles in the record. Under the Hann window
# it then fills its bin and the two beside it, and nothing else, so the signal
# is those three bins and no leakage reaches the noise. A tone off its bin leaks
# into the band as 1/d^3 of its power, which would count as noise, so it fails:
# its neighbours then differ from a quarter of its power. The noise and
# distortion are every other bin from 2 up to the band edge count/(2 osr),
# harmonics included; bins 0 and 1 hold the DC level.
proc spectrum::sndr {samples bin osr} {
    variable neighbour_ratio
    variable neighbour_tolerance
    set count [llength $samples]
    check_length $count
    if {![string is integer -strict $osr] || $osr < 2} {
        error "oversampling ratio '$osr' is not an integer of at least 2"
    }
    set edge [expr {$count / (2 * $osr)}]
    if {![string is integer -strict $bin] || $bin < 3 || $bin + 1 > $edge} {
        error "tone bin '$bin' is not an integer from 3 to [expr {$edge - 1}], inside the band"
    }
    set powers [power $samples]

    set peak 2
    for {set k 2} {$k <= $edge} {incr k} {
        if {[lindex $powers $k] > [lindex $powers $peak]} {
            set peak $k
        }
    }
    if {$peak != $bin} {
        error "the largest bin in the band is $peak, not the tone's bin $bin"
    }
    set centre [lindex $powers $bin]
    foreach side {-1 1} {
        set ratio [expr {[lindex $powers $bin+$side] / $centre}]
        if {abs($ratio - $neighbour_ratio) > $neighbour_tolerance} {
            error [format "the tone is not on bin %d: bin %d holds %.4f of its power, not %.2f" \
                       $bin [expr {$bin + $side}] $ratio $neighbour_ratio]
        }
    }

    set signal 0.0
    set noise 0.0
    for {set k 2} {$k <= $edge} {incr k} {
        if {abs($k - $bin) <= 1} {
            set signal [expr {$signal + [lindex $powers $k]}]
        } else {
            set noise [expr {$noise + [lindex $powers $k]}]
        }
    }
    if {!($noise > 0)} {
        error "the band holds no noise, so the SNDR is undefined"
    }
    return [dict create sndr_db [expr {10.0 * log10($signal / $noise)}] \
                signal $signal noise $noise edge $edge]
}

# COMMAND LINE

proc spectrum::main {arguments} {
    set options {--bin "" --osr ""}
    if {[llength $arguments] != 5} {
        error "usage: spectrum.tcl --bin BIN --osr OSR FILE"
    }
    foreach {name value} [lrange $arguments 0 3] {
        if {![dict exists $options $name]} {
            error "unknown option '$name', expected --bin and --osr"
        }
        dict set options $name $value
    }
    set samples [read_samples [lindex $arguments 4]]
    set result [sndr $samples [dict get $options --bin] [dict get $options --osr]]
    puts [format "sndr_db = %.6g" [dict get $result sndr_db]]
}

if {[file normalize [info script]] eq [file normalize $::argv0]} {
    if {[catch {spectrum::main $argv} message]} {
        puts stderr "error: $message"
        exit 1
    }
}
