#!/usr/bin/env tclsh
source [file join [file dirname [file normalize [info script]]] modulator_run.tcl]
source [file join [file dirname [file normalize [info script]]] trim_search.tcl]

namespace eval offset_run {
    # Every point of a die runs the same trim run at 27 C and 1.8 V and gives the search the same
    # inputs, so all its points take one code. Bit 0 of one ff_cold die read 1.034 steps after 4
    # settle cycles against 1.024 after 8 (doc/notes/offset-windows.md), so the run settles 8.
    variable settle_cycles 8
    variable change_cycles 1               ;# after each code change
    variable windows {{0 3} {31 3} {-31 3}}
    variable trimmed_settle_cycles 4
    variable trimmed_cycles 20             ;# the trimmed offset row's window

    # These decks hold no comparator, so they integrate by trapezoids with ngspice's trtol of 7.
    # On the extracted first integrator at tt both methods at reltol 2e-5 read the nominal die's
    # offset as -42.0 and -42.1 uV; trapezoids at 1e-4 read -42.3 uV and gear at 1e-4 -32.1 uV.
    # The trimmed window, at one code from its start, reads within 1 uV of that at 2e-4, at
    # a tenth less cost. A raised charge floor (chgtol) halved the cost at tt but read ff_cold
    # dice up to 58 uV off (doc/notes/offset-windows.md).
    variable settings {circuit integrator max_step 10e-9 reltol 1e-4 trtol 7 method trap}
    variable trimmed_settings {circuit integrator max_step 10e-9 reltol 2e-4 trtol 7 method trap}
}

# RUN 1: TRIM AT 27 C AND 1.8 V

# Code 0 and +-31 give the offset, the step and both ranges. The bit weights are checked on the
# nominal die at each corner (offset_cm bench), and the search takes them as nominal.
proc offset_run::schedule {} {
    variable settle_cycles
    variable change_cycles
    variable windows
    return [modulator_run::trim_schedule $settle_cycles $change_cycles $windows]
}

proc offset_run::trim {point name title} {
    variable settings
    set schedule [schedule]
    set text [modulator_run::simulate $point $name $title 27 1.8 0 $schedule $settings]
    return [search_inputs [modulator_run::trim_figures [modulator_run::fit_windows $text $schedule 1.8]]]
}

# The trim figures as the search takes them: the measured offset and step with nominal weights
proc offset_run::search_inputs {trim} {
    if {[llength [dict get $trim weights]]} {
        error "the trim run measured bit weights, which the search must not take"
    }
    return $trim
}

proc offset_run::main {} {
    variable trimmed_settle_cycles
    variable trimmed_cycles
    variable trimmed_settings
    set point [modulator_run::point]

    set trim [trim $point offset_run1 "offset run 1: trim at 27 C and 1.8 V, shorted inputs"]
    modulator_run::figure before_mv [expr {abs([dict get $trim offset0]) * 1e3}]
    modulator_run::figure offset0_mv [expr {[dict get $trim offset0] * 1e3}]
    modulator_run::figure step_mv [expr {[dict get $trim step] * 1e3}]
    modulator_run::figure range_pos_mv [expr {[dict get $trim range_pos] * 1e3}]
    modulator_run::figure range_neg_mv [expr {[dict get $trim range_neg] * 1e3}]
    modulator_run::figure resid_uv [expr {[dict get $trim residual] * 1e6}]
    modulator_run::figure nearest_code [dict get $trim code] %d
    modulator_run::remark "Both runs hold the first integrator alone, loaded by integrator 2, with y alternating as in the idle loop."
    modulator_run::remark "Run 1 is the same at every point of a die and measures code 0 and +-31, so the search takes nominal bit weights, which the offset_cm bench checks on the nominal die."

    set reasons [modulator_run::trim_reasons $trim]
    if {[llength $reasons]} {
        foreach reason $reasons {
            modulator_run::remark "No trimmed offset is given because $reason."
        }
        modulator_run::report
        return
    }

    # TRIM SEARCH ON THE MODEL
    set code [trim_search::code $point offset_search $trim]
    modulator_run::figure code $code %d
    modulator_run::remark "The code is the successive-approximation search's, run in Icarus on the real-number model of the process corner's block runs at 27 C and 1.8 V with run 1's offset and step and nominal bit weights; nearest_code is the nearest integer to minus the offset over the step."

    # RUN 2: TRIMMED AT THE POINT
    set schedule [list [list settle $code $trimmed_settle_cycles] [list trimmed $code $trimmed_cycles]]
    set temp [dict get $point temp]
    set vdd [dict get $point vdd]
    set text [modulator_run::simulate $point offset_run2 "offset run 2: code $code at $temp C and $vdd V, shorted inputs" \
                  $temp $vdd 0 $schedule $trimmed_settings]
    set final [dict get [modulator_run::fit_windows $text $schedule $vdd] trimmed offset]
    modulator_run::figure after_mv [expr {abs($final) * 1e3}]
    modulator_run::figure offset_final_mv [expr {$final * 1e3}]

    # At 27 C and 1.8 V the trimmed offset must be the one that run 1 predicts, which also
    # shows that both runs drew the same mismatch.
    if {[modulator_run::at_trim_point $point]} {
        set predicted [expr {[dict get $trim offset0] + $code * [dict get $trim step]}]
        modulator_run::figure predicted_mv [expr {$predicted * 1e3}]
    }
    modulator_run::report
}

if {[file normalize [info script]] eq [file normalize $::argv0]} {
    if {[catch {offset_run::main} message]} {
        puts stderr "error: $message"
        exit 1
    }
}
