#!/usr/bin/env tclsh
source [file join [file dirname [file normalize [info script]]] measure.tcl]

proc main {arguments} {
    if {[llength $arguments]} {
        error "loop_post.tcl takes no arguments"
    }
    if {![info exists ::env(SIGNOFF_DIR)]} {
        error "SIGNOFF_DIR is not set"
    }

    # BOTH PHASE CONFIGURATIONS
    foreach phase {p1 p2} {
        set table [measure::read_wrdata [file join $::env(SIGNOFF_DIR) loop_$phase.dat]]
        set frequencies [measure::vector $table frequency]
        set loop [measure::complex_vector $table gl]
        set margin [measure::loop_margin $frequencies $loop]
        dict set results $phase pm [dict get $margin pm_deg]
        dict set results $phase fc [dict get $margin fc_hz]
        dict set results $phase rr [dict get [measure::loop_margin $frequencies [measure::complex_vector $table grr]] pm_deg]
        dict set results $phase cm [dict get [measure::loop_margin $frequencies [measure::complex_vector $table gcm]] pm_deg]
    }

    # WORSE OF THE TWO
    foreach figure {pm rr cm} {
        set worst($figure) [expr {min([dict get $results p1 $figure], [dict get $results p2 $figure])}]
    }
    puts [format "pm_deg = %.6g" $worst(pm)]
    foreach phase {p1 p2} {
        puts [format "pm_%s_deg = %.6g" $phase [dict get $results $phase pm]]
    }
    foreach phase {p1 p2} {
        puts [format "fc_%s_mhz = %.6g" $phase [expr {[dict get $results $phase fc] * 1e-6}]]
    }
    puts [format "rr_pm_deg = %.6g" $worst(rr)]
    puts [format "cm_pm_deg = %.6g" $worst(cm)]
}

if {[catch {main $argv} message]} {
    puts stderr "error: $message"
    exit 1
}
