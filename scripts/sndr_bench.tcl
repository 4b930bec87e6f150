#!/usr/bin/env tclsh
source [file join [file dirname [file normalize [info script]]] model_run.tcl]
source [file join [file dirname [file normalize [info script]]] spectrum.tcl]

namespace eval sndr_run {
    variable cycles 65536
    variable osr 128
    # A prime count of cycles in the record gives every sample its own phase, and 67
    # keeps the second and third harmonics (bins 134 and 201) inside the band of 256 bins.
    variable bin 67
    variable level_dbfs -6
    variable full_scale 0.6
}

# The model runs at code 0 with no offset: a DC level lands in bins 0 and 1,
# which the SNDR leaves out, so the bench needs no trim run.
proc sndr_run::main {} {
    variable cycles
    variable osr
    variable bin
    variable level_dbfs
    variable full_scale
    set point [modulator_run::point]

    # BLOCK RUNS AT THE CORNER
    set blocks [model_run::blocks $point 1]
    set parameters [model_run::parameters $blocks {}]

    # SINE THROUGH THE MODEL
    # The record is Hann-windowed, and the tone completes exactly bin cycles in it, so it
    # fills its own bin and the two beside it and leaks into no other bin of the band.
    set amplitude [expr {$full_scale * 10.0 ** ($level_dbfs / 20.0)}]
    set started [clock milliseconds]
    set run [model_run::simulate [dict get $point folder] model_sine $parameters \
                 [list sine $amplitude $bin $cycles] 0 $cycles]
    set result [spectrum::sndr [dict get $run bits] $bin $osr]
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]

    modulator_run::figure sndr_db [dict get $result sndr_db]
    modulator_run::figure inband_uv [expr {[dict get $blocks noise inband] * 1e6}]
    modulator_run::figure x1_peak_v [dict get $run x1_peak]
    modulator_run::figure x2_peak_v [dict get $run x2_peak]
    modulator_run::figure ota1_gain_db [expr {20.0 * log10([dict get $parameters GAIN1])}]
    modulator_run::figure ota2_gain_db [expr {20.0 * log10([dict get $parameters GAIN2])}]
    modulator_run::figure x1_limit_v [dict get $parameters X1_LIMIT]
    modulator_run::figure x2_limit_v [dict get $parameters X2_LIMIT]
    modulator_run::figure a1 [dict get $parameters A1]
    modulator_run::figure a2 [dict get $parameters A2]
    modulator_run::figure settle1 [dict get $parameters SETTLE1]
    modulator_run::figure settle2 [dict get $parameters SETTLE2]
    modulator_run::figure comparator_offset_mv [expr {[dict get $parameters COMPARATOR_OFFSET] * 1e3}]
    modulator_run::figure vref_v [dict get $parameters VREF]
    modulator_run::figure model_s $seconds %.1f
    modulator_run::remark [format "The SNDR is the model's, for a %g dBFS sine at bin %d of %d cycles and OSR %d, with the in-band noise estimate as white input noise." \
                               $level_dbfs $bin $cycles $osr]
    modulator_run::report
}

if {[file normalize [info script]] eq [file normalize $::argv0]} {
    if {[catch {sndr_run::main} message]} {
        puts stderr "error: $message"
        exit 1
    }
}
