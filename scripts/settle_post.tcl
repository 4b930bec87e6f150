#!/usr/bin/env tclsh
source [file join [file dirname [file normalize [info script]]] measure.tcl]

# Each measured step is given as --top, --centre or --bottom PULSE,FROM,TO: the complete phase-2
# pulse counted from 0, and the signed levels of x1d at its start and end. Every other option is
# a positive number.
variable step_names {top centre bottom}

proc parse_step {name text} {
    set fields [split $text ,]
    lassign $fields pulse from to
    if {[llength $fields] != 3 || ![string is integer -strict $pulse] || $pulse < 0
        || ![measure::is_number $from] || ![measure::is_number $to]} {
        error "option --$name needs PULSE,FROM,TO with a pulse count from 0 and two levels, got '$text'"
    }
    return [list $pulse $from $to]
}

proc parse_options {arguments defaults} {
    variable step_names
    set options $defaults
    set steps {}
    if {[llength $arguments] % 2} {
        error "option [lindex $arguments end] has no value"
    }
    foreach {name value} $arguments {
        set step [string range $name 2 end]
        if {$step in $step_names} {
            dict set steps $step [parse_step $step $value]
            continue
        }
        if {![dict exists $defaults $name]} {
            error "unknown option '$name', expected one of [concat [dict keys $defaults] [lmap step $step_names {string cat -- $step}]]"
        }
        if {![measure::is_number $value] || !($value > 0)} {
            error "option $name needs a positive number, got '$value'"
        }
        dict set options $name $value
    }
    if {![dict size $steps]} {
        error "no step to measure: give --top, --centre or --bottom"
    }
    return [list $options $steps]
}

# COMPLETE PHASE-2 PULSES

# The phase runs from p2 leaving its low level to p2 leaving its high level. Switch-off kicks
# start before the fall's midpoint, so a window ending there takes its settled value from a kick.
# A pulse starts at the last rise before its fall, as p2 undershoots at the fall of phase 1 and
# recovers through the same level some 20 ns before it rises (ss_cold).
proc phase_pulses {times clock} {
    set low [tcl::mathfunc::min {*}$clock]
    set high [tcl::mathfunc::max {*}$clock]
    if {$high - $low < 0.5} {
        error "p2 swings only [format %.3g [expr {$high - $low}]] V"
    }
    set rises [measure::crossings $times $clock [expr {$low + 0.1 * ($high - $low)}] rise]
    set falls [measure::crossings $times $clock [expr {$high - 0.1 * ($high - $low)}] fall]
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
    return $pulses
}

# SETTLING

# The final value is x1d at the end of the phase, which each measured step holds long enough for
# x1d to stop. A phase that ends with x1d still moving by more than --quiet over its last
# --quiet-span would take a point on the tail for the final value and call the tail settled.
# The phase is cut --end-guard before p2 leaves its high level, as the switch-off kick starts
# about a nanosecond before that.
proc step_settling {times difference pulse from to options name} {
    lassign $pulse start stop
    set stop [expr {$stop - [dict get $options --end-guard]}]
    set span [dict get $options --quiet-span]
    if {$stop - $start < 2.0 * $span} {
        error [format "the %s step's phase lasts %.1f ns, too short to show its last %.1f ns still" \
                   $name [expr {($stop - $start) * 1e9}] [expr {$span * 1e9}]]
    }
    set drift [measure::peak_to_peak $times $difference [expr {$stop - $span}] $stop]
    if {$drift > [dict get $options --quiet]} {
        error [format "x1d still moves %.2f uV over the last %.1f ns of the %s step's phase, more than %.2f uV, so its final value is not reached" \
                   [expr {$drift * 1e6}] [expr {$span * 1e9}] $name [expr {[dict get $options --quiet] * 1e6}]]
    }
    set settle [measure::settle_time $times $difference $start $stop [dict get $options --tol]]
    set before [measure::value_at $times $difference $start]
    set after [measure::value_at $times $difference $stop]
    set allowed [dict get $options --ends-tol]
    foreach {end level place} [list $before $from start $after $to end] {
        if {abs($end - $level) > $allowed} {
            error [format "the %s step's %s is at %.4f V, not %.4f V within %.1f mV" $name $place $end $level [expr {$allowed * 1e3}]]
        }
    }
    return [list $settle [expr {$after - $before}] $drift]
}

proc main {arguments} {
    variable step_names
    lassign [parse_options $arguments {--tol 0.6e-3 --cm-tol 1e-3 --ends-tol 10e-3 --quiet 10e-6 --cm-quiet 10e-6
                                     --quiet-span 100e-9 --end-guard 5e-9}] \
        options steps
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

    set pulses [phase_pulses $times $clock]
    set figures {}
    set worst ""
    set cm_worst ""
    set cm_start ""
    set drift_worst 0.0
    set cm_drift_worst 0.0
    foreach name $step_names {
        if {![dict exists $steps $name]} {
            continue
        }
        lassign [dict get $steps $name] index from to
        if {$index >= [llength $pulses]} {
            error "the $name step's pulse $index is past the [llength $pulses] complete phase-2 pulses of settle.dat"
        }
        set pulse [lindex $pulses $index]
        lassign $pulse start stop
        lassign [step_settling $times $difference $pulse $from $to $options $name] settle step drift
        # the common mode's final value is held to the same stillness as x1d's
        set end [expr {$stop - [dict get $options --end-guard]}]
        set cm_drift [measure::peak_to_peak $times $common [expr {$end - [dict get $options --quiet-span]}] $end]
        if {$cm_drift > [dict get $options --cm-quiet]} {
            error [format "x1cm still moves %.2f uV over the last %.1f ns of the %s step's phase, more than %.2f uV, so its final value is not reached" \
                       [expr {$cm_drift * 1e6}] [expr {[dict get $options --quiet-span] * 1e9}] $name [expr {[dict get $options --cm-quiet] * 1e6}]]
        }
        set cm_settle [measure::settle_time $times $common $start $end [dict get $options --cm-tol]]
        set cm_offset [expr {[measure::value_at $times $common $start] - [measure::value_at $times $target $start]}]

        lappend figures settle_${name}_ns [expr {$settle * 1e9}] ${name}_step_v $step
        set worst [expr {$worst eq "" ? $settle : max($worst, $settle)}]
        set cm_worst [expr {$cm_worst eq "" ? $cm_settle : max($cm_worst, $cm_settle)}]
        if {$cm_start eq "" || abs($cm_offset) > abs($cm_start)} {
            set cm_start $cm_offset
        }
        set drift_worst [expr {max($drift_worst, $drift)}]
        set cm_drift_worst [expr {max($cm_drift_worst, $cm_drift)}]
    }

    # settle_ns and cm_settle_ns are the worst of the measured steps
    puts [format "settle_ns = %.6g" [expr {$worst * 1e9}]]
    puts [format "cm_settle_ns = %.6g" [expr {$cm_worst * 1e9}]]
    foreach {name value} $figures {
        puts [format "%s = %.6g" $name $value]
    }
    puts [format "cm_start_mv = %.6g" [expr {$cm_start * 1e3}]]
    puts [format "end_drift_uv = %.6g" [expr {$drift_worst * 1e6}]]
    puts [format "cm_end_drift_uv = %.6g" [expr {$cm_drift_worst * 1e6}]]
}

if {[catch {main $argv} message]} {
    puts stderr "error: $message"
    exit 1
}
