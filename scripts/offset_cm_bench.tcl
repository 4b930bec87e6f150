#!/usr/bin/env tclsh
source [file join [file dirname [file normalize [info script]]] offset_bench.tcl]

namespace eval offset_cm {
    variable settle_cycles 8
    variable change_cycles 1               ;# after each code change
    variable trim_cycles 3
    variable trim_codes {1 2 4 8 16 31 -31}

    # Levels {name level settle cycles}, the reference first. On the extraction of commit
    # 30131fd at tt the summing nodes' common mode went 0.57 of its remaining way a cycle after
    # a 0.1 V input step, and the first settle cycle, which holds the edge, does not sample the
    # new level. The reference comes right before the others because with Cs1's top plates
    # joined code 0 read 24 uV apart at cycles 8 and 40 (schematic, tt). With y alternating, an
    # even window takes no bias from a reference charge that moves with the common mode.
    variable levels {{cm03 0.3 1 4} {cm02 0.2 6 4} {cm04 0.4 7 4}}
    variable summing_from 430e-9           ;# summing nodes averaged late in phase 2
    variable summing_to 470e-9
    variable summing_nodes {v(xdut.xi1.sp) v(xdut.xi1.sn)}
}

# SCHEDULE

# Code 0 and every bit alone at 0.3 V, then code 0 at each common mode. The bits come first,
# because coming back to 0.3 V from another level would need as long a settle again.
proc offset_cm::schedule {} {
    variable settle_cycles
    variable change_cycles
    variable trim_cycles
    variable trim_codes
    variable levels
    set reference [lindex $levels 0 1]
    set schedule [list [list settle 0 $settle_cycles $reference] [list code0 0 $trim_cycles $reference]]
    foreach code $trim_codes {
        lappend schedule [list settle $code $change_cycles $reference] [list code$code $code $trim_cycles $reference]
    }
    foreach entry $levels {
        lassign $entry name level settle cycles
        lappend schedule [list settle 0 $settle $level] [list $name 0 $cycles $level]
    }
    return $schedule
}

# Names of the common-mode windows, the reference first
proc offset_cm::common_mode_windows {} {
    variable levels
    return [lmap entry $levels {lindex $entry 0}]
}

# The code windows and the common-mode windows are fitted apart, each with its own B, so that
# the common-mode windows cannot move the bit weights. The common-mode windows take the code
# windows' leak: on the extraction of commit 30131fd the reference charge moves with the
# summing nodes' common mode, and with a leak of their own, which x1 alternating with y can
# barely tell from B, the fit read the leak as 0.011 for 0.0002 and the offset 480 uV off.
proc offset_cm::fit_parts {text schedule vdd} {
    set names [common_mode_windows]
    set trim_schedule {}
    set common_schedule {}
    foreach window $schedule {
        set name [lindex $window 0]
        lappend trim_schedule [expr {[string match code* $name] ? $window : [lreplace $window 0 0 settle]}]
        lappend common_schedule [expr {$name in $names ? $window : [lreplace $window 0 0 settle]}]
    }
    set trim_fits [modulator_run::fit_windows $text $trim_schedule $vdd]
    set leak [dict get $trim_fits code0 g]
    return [list $trim_fits [modulator_run::fit_windows $text $common_schedule $vdd $leak]]
}

# SUMMING NODES

# Both summing nodes averaged late in phase 2 of every cycle of the common-mode windows
proc offset_cm::summing_lines {schedule} {
    variable summing_from
    variable summing_to
    variable summing_nodes
    set period $::modulator_run::period
    set names [common_mode_windows]
    set lines {}
    set cycle 0
    foreach window $schedule {
        lassign $window name code count
        if {$name in $names} {
            for {set k $cycle} {$k < $cycle + $count} {incr k} {
                foreach side {sp sn} node $summing_nodes {
                    lappend lines [format ".meas tran %s_%d avg %s from=%.6e to=%.6e" $side $k $node \
                                       [expr {$k * $period + $summing_from}] [expr {$k * $period + $summing_to}]]
                }
            }
        }
        incr cycle $count
    }
    return $lines
}

# The summing nodes' common mode in each common-mode window, the mean over its cycles
proc offset_cm::summing_levels {text schedule} {
    set names [common_mode_windows]
    set levels {}
    set cycle 0
    foreach window $schedule {
        lassign $window name code count
        if {$name in $names} {
            set measures {}
            for {set k $cycle} {$k < $cycle + $count} {incr k} {
                lappend measures sp_$k sn_$k
            }
            set values [measure::log_values $text $measures]
            set sum 0.0
            for {set k $cycle} {$k < $cycle + $count} {incr k} {
                set sum [expr {$sum + ([dict get $values sp_$k] + [dict get $values sn_$k]) / 2.0}]
            }
            dict set levels $name [expr {$sum / $count}]
        }
        incr cycle $count
    }
    foreach name $names {
        if {![dict exists $levels $name]} {
            error "the schedule has no window $name"
        }
    }
    return $levels
}

# FIGURES

# Shifts of the offset and of the summing nodes' common mode from the reference window, and the
# trim figures from the code windows
proc offset_cm::figures {trim_fits common_fits sums} {
    set trim [modulator_run::trim_figures $trim_fits]
    set names [common_mode_windows]
    foreach name $names {
        if {![dict exists $common_fits $name] || ![dict exists $sums $name]} {
            error "the run has no window $name"
        }
    }
    set reference [lindex $names 0]
    set offset [dict get $common_fits $reference offset]
    set result [dict create offset_uv [expr {$offset * 1e6}] sum_cm_mv [expr {[dict get $sums $reference] * 1e3}]]
    foreach name [lrange $names 1 end] {
        dict set result offset_${name}_shift_uv [expr {([dict get $common_fits $name offset] - $offset) * 1e6}]
        dict set result sum_${name}_shift_mv [expr {([dict get $sums $name] - [dict get $sums $reference]) * 1e3}]
    }
    set worst 0.0
    set bit 0
    foreach weight [dict get $trim weights] {
        dict set result w$bit $weight
        set error [expr {($weight / (1 << $bit) - 1) * 100}]
        if {abs($error) > abs($worst)} {
            set worst $error
        }
        incr bit
    }
    dict set result weight_error_pct [expr {abs($worst)}]
    dict set result step_mv [expr {[dict get $trim step] * 1e3}]
    dict set result step_error_pct [expr {([dict get $trim step] / [dict get $trim nominal] - 1) * 100}]
    dict set result range_pos_mv [expr {[dict get $trim range_pos] * 1e3}]
    dict set result range_neg_mv [expr {[dict get $trim range_neg] * 1e3}]
    dict set result resid_uv [expr {[dict get $trim residual] * 1e6}]
    set residual 0.0
    dict for {name fit} $common_fits {
        set residual [expr {max($residual, [dict get $fit input_residual])}]
    }
    dict set result cm_resid_uv [expr {$residual * 1e6}]
    return [list $result [modulator_run::trim_reasons $trim]]
}

proc offset_cm::main {} {
    variable summing_nodes
    set point [modulator_run::point]
    set temp [dict get $point temp]
    set vdd [dict get $point vdd]
    set schedule [schedule]
    set settings $::offset_run::settings
    dict set settings save $summing_nodes
    dict set settings extra [summing_lines $schedule]

    set text [modulator_run::simulate $point offset_cm "offset_cm: every trim bit, then code 0 at input common modes 0.3, 0.2 and 0.4 V, at $temp C and $vdd V, shorted inputs" \
                  $temp $vdd 0 $schedule $settings]
    lassign [fit_parts $text $schedule $vdd] trim_fits common_fits
    lassign [figures $trim_fits $common_fits [summing_levels $text $schedule]] result reasons
    dict for {name value} $result {
        modulator_run::figure $name $value
    }
    modulator_run::remark "The run holds the first integrator alone, loaded by integrator 2, with y alternating as in the idle loop and the die's own temperature and supply."
    foreach reason $reasons {
        modulator_run::remark "The trim array fails its check because $reason."
    }
    modulator_run::report
}

if {[file normalize [info script]] eq [file normalize $::argv0]} {
    if {[catch {offset_cm::main} message]} {
        puts stderr "error: $message"
        exit 1
    }
}
