#!/usr/bin/env tclsh
source [file join [file dirname [file normalize [info script]]] measure.tcl]

# The step's two ends (--from, --to) are signed levels of x1d; every other option is a positive number.
proc parse_options {arguments defaults} {
    set options $defaults
    if {[llength $arguments] % 2} {
        error "option [lindex $arguments end] has no value"
    }
    foreach {name value} $arguments {
        if {![dict exists $defaults $name]} {
            error "unknown option '$name', expected one of [dict keys $defaults]"
        }
        if {![measure::is_number $value]} {
            error "option $name needs a number, got '$value'"
        }
        if {$name ni {--from --to} && !($value > 0)} {
            error "option $name needs a positive number, got '$value'"
        }
        dict set options $name $value
    }
    foreach name {--from --to} {
        if {[dict get $options $name] eq ""} {
            error "option $name, the step's intended level, is missing"
        }
    }
    return $options
}

proc main {arguments} {
    set options [parse_options $arguments {--tol 0.6e-3 --cm-tol 1e-3 --from {} --to {} --ends-tol 10e-3}]
    if {![info exists ::env(SIGNOFF_DIR)]} {
        error "SIGNOFF_DIR is not set"
    }
    set table [measure::read_wrdata [file join $::env(SIGNOFF_DIR) settle.dat]]
    set times [measure::vector $table time]
    set difference [measure::vector $table x1d]
    set common [measure::vector $table x1cm]
    set target [measure::vector $table vcmo]
    set clock [measure::vector $table p2]
    measure::check_waveform $times $clock

    # LAST COMPLETE PHASE 2
    set low [tcl::mathfunc::min {*}$clock]
    set high [tcl::mathfunc::max {*}$clock]
    if {$high - $low < 0.5} {
        error "p2 swings only [format %.3g [expr {$high - $low}]] V"
    }
    # The phase runs from p2 leaving its low level to p2 leaving its high level. Switch-off kicks
    # start before the fall's midpoint, so a window ending there takes its settled value from a kick.
    set rises [measure::crossings $times $clock [expr {$low + 0.1 * ($high - $low)}] rise]
    set falls [measure::crossings $times $clock [expr {$high - 0.1 * ($high - $low)}] fall]
    set start ""
    foreach rise [lreverse $rises] {
        foreach fall $falls {
            if {$fall > $rise} {
                set start $rise
                set stop $fall
                break
            }
        }
        if {$start ne ""} {
            break
        }
    }
    if {$start eq ""} {
        error "settle.dat holds no complete phase-2 pulse"
    }

    # SETTLING
    set settle [measure::settle_time $times $difference $start $stop [dict get $options --tol]]
    set cm_settle [measure::settle_time $times $common $start $stop [dict get $options --cm-tol]]
    set before [measure::value_at $times $difference $start]
    set after [measure::value_at $times $difference $stop]
    set step [expr {$after - $before}]

    # A step that starts or ends off its intended level was taken with the common mode or the
    # idle pattern still moving, and its settling time is not the full step's.
    foreach {end level name} [list $before [dict get $options --from] start $after [dict get $options --to] end] {
        if {abs($end - $level) > [dict get $options --ends-tol]} {
            error [format "the step's %s is at %.4f V, not %.4f V within %.1f mV" $name $end $level [expr {[dict get $options --ends-tol] * 1e3}]]
        }
    }
    set cm_start [expr {[measure::value_at $times $common $start] - [measure::value_at $times $target $start]}]

    puts [format "settle_ns = %.6g" [expr {$settle * 1e9}]]
    puts [format "cm_settle_ns = %.6g" [expr {$cm_settle * 1e9}]]
    puts [format "step_v = %.6g" $step]
    puts [format "phase_ns = %.6g" [expr {($stop - $start) * 1e9}]]
    puts [format "cm_start_mv = %.6g" [expr {$cm_start * 1e3}]]
}

if {[catch {main $argv} message]} {
    puts stderr "error: $message"
    exit 1
}
