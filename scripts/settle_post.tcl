#!/usr/bin/env tclsh
source [file join [file dirname [file normalize [info script]]] measure.tcl]

# The steps' ends (--from, --to, --top-from, --top-to) are signed levels of x1d, and --pulse and
# --top-pulse count complete phase-2 pulses from 0. Every other option is a positive number.
proc parse_options {arguments defaults} {
    set options $defaults
    if {[llength $arguments] % 2} {
        error "option [lindex $arguments end] has no value"
    }
    foreach {name value} $arguments {
        if {![dict exists $defaults $name]} {
            error "unknown option '$name', expected one of [dict keys $defaults]"
        }
        if {$name in {--pulse --top-pulse}} {
            if {![string is integer -strict $value] || $value < 0} {
                error "option $name needs a pulse count from 0, got '$value'"
            }
        } elseif {![measure::is_number $value]} {
            error "option $name needs a number, got '$value'"
        } elseif {$name ni {--from --to --top-from --top-to} && !($value > 0)} {
            error "option $name needs a positive number, got '$value'"
        }
        dict set options $name $value
    }
    foreach name {--from --to} {
        if {[dict get $options $name] eq ""} {
            error "option $name, the step's intended level, is missing"
        }
    }
    set top [lmap name {--top-pulse --top-from --top-to} {expr {[dict get $options $name] ne ""}}]
    if {[llength [lsort -unique $top]] > 1} {
        error "options --top-pulse, --top-from and --top-to go together"
    }
    return $options
}

# Settling of x1d over one phase-2 pulse {start stop}, whose ends must be at the step's intended
# levels. A step that starts or ends off them was taken with the common mode or the idle pattern
# still moving, and its settling time is not the full step's.
proc step_settling {times difference pulse from to tolerance ends_tolerance} {
    lassign $pulse start stop
    set settle [measure::settle_time $times $difference $start $stop $tolerance]
    set before [measure::value_at $times $difference $start]
    set after [measure::value_at $times $difference $stop]
    foreach {end level name} [list $before $from start $after $to end] {
        if {abs($end - $level) > $ends_tolerance} {
            error [format "the step's %s is at %.4f V, not %.4f V within %.1f mV" $name $end $level [expr {$ends_tolerance * 1e3}]]
        }
    }
    return [list $settle [expr {$after - $before}]]
}

proc main {arguments} {
    set options [parse_options $arguments {--tol 0.6e-3 --cm-tol 1e-3 --from {} --to {} --ends-tol 10e-3 --pulse {}
        --top-pulse {} --top-from {} --top-to {}}]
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

    # COMPLETE PHASE-2 PULSES
    set low [tcl::mathfunc::min {*}$clock]
    set high [tcl::mathfunc::max {*}$clock]
    if {$high - $low < 0.5} {
        error "p2 swings only [format %.3g [expr {$high - $low}]] V"
    }
    # The phase runs from p2 leaving its low level to p2 leaving its high level. Switch-off kicks
    # start before the fall's midpoint, so a window ending there takes its settled value from a kick.
    set rises [measure::crossings $times $clock [expr {$low + 0.1 * ($high - $low)}] rise]
    set falls [measure::crossings $times $clock [expr {$high - 0.1 * ($high - $low)}] fall]
    # A pulse starts at the last rise before its fall, as p2 undershoots at the fall of phase 1
    # and recovers through the same level some 20 ns before it rises (ss_cold).
    set pulses {}
    set previous ""
    foreach fall $falls {
        set start ""
        foreach rise $rises {
            if {$rise < $fall && ($previous eq "" || $rise > $previous)} {
                set start $rise
            }
        }
        if {$start ne ""} {
            lappend pulses [list $start $fall]
        }
        set previous $fall
    }
    if {![llength $pulses]} {
        error "settle.dat holds no complete phase-2 pulse"
    }
    foreach {option name} {--pulse step --top-pulse "top step"} {
        set index [dict get $options $option]
        if {$index ne "" && $index >= [llength $pulses]} {
            error "the $name's pulse $index is past the [llength $pulses] complete phase-2 pulses of settle.dat"
        }
    }
    set index [dict get $options --pulse]
    set pulse [lindex $pulses [expr {$index eq "" ? "end" : $index}]]
    lassign $pulse start stop

    # SETTLING
    lassign [step_settling $times $difference $pulse [dict get $options --from] [dict get $options --to] \
                 [dict get $options --tol] [dict get $options --ends-tol]] settle step
    set cm_settle [measure::settle_time $times $common $start $stop [dict get $options --cm-tol]]
    set cm_start [expr {[measure::value_at $times $common $start] - [measure::value_at $times $target $start]}]
    if {[dict get $options --top-pulse] ne ""} {
        lassign [step_settling $times $difference [lindex $pulses [dict get $options --top-pulse]] \
                     [dict get $options --top-from] [dict get $options --top-to] \
                     [dict get $options --tol] [dict get $options --ends-tol]] top_settle top_step
    }

    puts [format "settle_ns = %.6g" [expr {$settle * 1e9}]]
    puts [format "cm_settle_ns = %.6g" [expr {$cm_settle * 1e9}]]
    puts [format "step_v = %.6g" $step]
    puts [format "phase_ns = %.6g" [expr {($stop - $start) * 1e9}]]
    puts [format "cm_start_mv = %.6g" [expr {$cm_start * 1e3}]]
    if {[info exists top_settle]} {
        puts [format "settle_top_ns = %.6g" [expr {$top_settle * 1e9}]]
        puts [format "top_step_v = %.6g" $top_step]
    }
}

if {[catch {main $argv} message]} {
    puts stderr "error: $message"
    exit 1
}
