#!/usr/bin/env tclsh
source [file join [file dirname [file normalize [info script]]] offset_bench.tcl]
source [file join [file dirname [file normalize [info script]]] model_run.tcl]
source [file join [file dirname [file normalize [info script]]] one_step.tcl]

namespace eval dc_run {
    variable input 0.3
    variable settle_cycles 8               ;# start states near the loop's, and the ladder taps settled
    variable average_cycles 256
    variable threshold 5e-3                ;# |x2| above which a decision must follow its sign
    variable bench_reference 0.6           ;# vrs, ahead of the 100 Ohm and the route to vref_i
    # Under gear alone at the default reltol of 1e-3 the comparator decided once against x2 at
    # +295 mV in 286 cycles at tt. The header's trtol=1 cures that under gear and under
    # trapezoids (comparator bench), so the deck keeps the default reltol and the header's
    # method; wrong_decisions watches it.
    variable settings {circuit modulator max_step 10e-9 sample_x2 1 save {v(xdut.p1)}}
}

# The averaged cycles are the deck's measured window, which samples x1, x2 and y. These
# lines add x2 at the comparator's clock edge (p1 rising) in every cycle, y in the settle
# cycles, and the vref pin's average over the averaged cycles.
proc dc_run::sample_lines {first count vdd} {
    set period $::modulator_run::period
    set start [expr {$first * $period}]
    set lines [list [format ".meas tran vref_dc avg v(xdut.vref_i) from=%.6e to=%.6e" $start [expr {$start + $count * $period}]]]
    for {set k 0} {$k < $first + $count} {incr k} {
        set edge [expr {max(0, $k * $period - 100e-9)}]
        foreach side {p n} {
            lappend lines [format ".meas tran x2%s_edge_%d find v(xdut.x2%s) when v(xdut.p1)=%.4g rise=1 td=%.6e" \
                               $side $k $side [expr {$vdd / 2.0}] $edge]
        }
        if {$k < $first} {
            lappend lines [format ".meas tran y_%d find v(xdut.y) at=%.6e" $k [expr {$k * $period + $::modulator_run::bit_time}]]
        }
    }
    return $lines
}

# The transistor run's steps over the averaged cycles, as one_step reads them
proc dc_run::steps {values first count input code vdd} {
    set steps {}
    for {set k $first} {$k < $first + $count} {incr k} {
        set next [expr {$k + 1}]
        lappend steps [dict create cycle $k input $input code $code \
                           x1 [expr {[dict get $values x1p_$k] - [dict get $values x1n_$k]}] \
                           x2 [expr {[dict get $values x2p_$k] - [dict get $values x2n_$k]}] \
                           y [measure::bits_from_levels [list [dict get $values y_$k]] $vdd] \
                           x1_next [expr {[dict get $values x1p_$next] - [dict get $values x1n_$next]}] \
                           x2_next [expr {[dict get $values x2p_$next] - [dict get $values x2n_$next]}] \
                           x2_edge [expr {[dict get $values x2p_edge_$k] - [dict get $values x2n_edge_$k]}]]
    }
    return $steps
}

# The error against the bench's reference source, and against vref_i inside the macro, which the
# ladder's own current through the 100 Ohm and the route pulls below it
proc dc_run::errors {mean reference input} {
    variable bench_reference
    return [dict create error_pct_fs [measure::error_pct_fs $mean $bench_reference $input] \
                error_internal_pct_fs [measure::error_pct_fs $mean $reference $input]]
}

proc dc_run::main {} {
    variable input
    variable settle_cycles
    variable average_cycles
    variable threshold
    variable settings
    set point [modulator_run::point]

    # RUN 1: CODE AT 27 C AND 1.8 V
    set trim [offset_run::trim $point dc_run1 "dc run 1: trim at 27 C and 1.8 V, shorted inputs"]
    set code [trim_search::code $point dc_search $trim]

    # RUN 2: DC INPUT AT THE POINT
    set temp [dict get $point temp]
    set vdd [dict get $point vdd]
    set total [expr {$settle_cycles + $average_cycles}]
    set schedule [list [list settle $code $settle_cycles] [list dc $code $average_cycles]]
    dict set settings extra [sample_lines $settle_cycles $average_cycles $vdd]
    set text [modulator_run::simulate $point dc_run2 "dc run 2: code $code at $temp C and $vdd V, $input V differential input" \
                  $temp $vdd $input $schedule $settings]

    set names [list vref_dc]
    for {set k 0} {$k < $total} {incr k} {
        lappend names x2p_edge_$k x2n_edge_$k y_$k
    }
    for {set k $settle_cycles} {$k <= $total} {incr k} {
        lappend names x1p_$k x1n_$k x2p_$k x2n_$k
    }
    set values [measure::log_values $text $names]
    set levels {}
    set states {}
    for {set k 0} {$k < $total} {incr k} {
        lappend levels [dict get $values y_$k]
        lappend states [expr {[dict get $values x2p_edge_$k] - [dict get $values x2n_edge_$k]}]
    }
    set steps [steps $values $settle_cycles $average_cycles $input $code $vdd]
    one_step::write_states [file join [dict get $point folder] dc_states.txt] $steps
    set bits [measure::bits_from_levels $levels $vdd]
    set mean [measure::triangular_mean [lrange $bits $settle_cycles end]]
    set reference [dict get $values vref_dc]

    set errors [errors $mean $reference $input]
    modulator_run::figure error_pct_fs [dict get $errors error_pct_fs]
    modulator_run::figure error_internal_pct_fs [dict get $errors error_internal_pct_fs]
    modulator_run::figure wrong_decisions [measure::wrong_decisions $states $bits $threshold] %d
    modulator_run::figure mean_y $mean
    modulator_run::figure vref_pin_v $reference
    modulator_run::figure offset0_mv [expr {[dict get $trim offset0] * 1e3}]
    modulator_run::figure step_mv [expr {[dict get $trim step] * 1e3}]
    modulator_run::figure code $code %d
    modulator_run::figure nearest_code [dict get $trim code] %d
    modulator_run::remark "The code is the successive-approximation search's, run in Icarus on the real-number model of block runs at 27 C and 1.8 V with run 1's offset and step and nominal bit weights; nearest_code is the nearest integer to minus the offset over the step."
    set reasons [modulator_run::trim_reasons $trim]
    foreach reason $reasons {
        modulator_run::remark "The trim run at 27 C and 1.8 V is suspect, as $reason."
    }

    # MODEL AT THE SAME POINT, CODE AND INPUT
    set parameters [model_run::parameters [model_run::blocks $point 0] $trim]
    set model_mean [model_run::dc_mean $point $parameters $code $input $settle_cycles $average_cycles]
    modulator_run::figure agree_pct_fs [measure::error_pct_fs $model_mean $reference [expr {$mean * $reference}]]
    modulator_run::remark [format "The model averages %.6g with parameters from block runs at this point, the trim run's offset and step, nominal bit weights and no input noise." $model_mean]

    # ONE MODEL STEP FROM EACH TRANSISTOR STATE
    set states [one_step::check [dict get $point folder] model_step $parameters $steps $threshold]
    modulator_run::figure state_x1_pct [dict get $states state_x1_pct]
    modulator_run::figure state_x2_pct [dict get $states state_x2_pct]
    modulator_run::figure model_comparator_misses [dict get $states model_comparator_misses] %d
    modulator_run::remark [format "The model stepped once from each of the %d transistor states of the averaged cycles, with the transistor's y, and its comparator (offset %.3g mV) decided on x2 at each of their edges." \
                               [llength $steps] [expr {[dict get $parameters COMPARATOR_OFFSET] * 1e3}]]
    modulator_run::report
}

if {[file normalize [info script]] eq [file normalize $::argv0]} {
    if {[catch {dc_run::main} message]} {
        puts stderr "error: $message"
        exit 1
    }
}
