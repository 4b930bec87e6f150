# SYNTHETIC SETTLE.DAT

# Phase-2 pulses on a 500 ns grid, rising at 250 ns into their slot with 2 ns edges and falling
# at 478 ns, or a slot later where the pulse is held. Each pulse steps x1d by its size from 1 ns
# after the rise, with two time constants: x1d = base + size (1 - share e^-t/tau1 - (1 - share)
# e^-t/tau2), and x1d holds from 1 ns after the fall. The common mode is kicked by the pulse's
# kick and decays with cm_tau.
proc step_value {pulse elapsed} {
    lassign $pulse size tau1 share tau2
    if {$elapsed <= 0} {
        return 0.0
    }
    return [expr {$size * (1 - $share * exp(-$elapsed / $tau1) - (1 - $share) * exp(-$elapsed / $tau2))}]
}

# options: columns, undershoot (p2's dip before it rises), fall_kick (x1cm after the fall),
# end_kick (x1d from 1 ns before the fall), cm_tau (the common-mode kicks' time constant), stop
# (time of the last sample)
proc settle_case {folder pulses args} {
    set options [dict merge {columns {time x1d x1cm vcmo p2} undershoot 0 fall_kick 0 end_kick 0 cm_tau 20e-9 stop ""} $args]
    set slots {}
    set slot 0
    foreach pulse $pulses {
        lappend slots $slot
        incr slot [expr {[lindex $pulse 5] ? 2 : 1}]
    }
    set stop [dict get $options stop]
    if {$stop eq ""} {
        set stop [expr {$slot * 500e-9}]
    }
    set lines [list " [join [dict get $options columns] { }]"]
    set base 0.1
    set index 0
    set levels {}
    for {set k 0} {$k * 0.5e-9 <= $stop + 1e-15} {incr k} {
        set time [expr {$k * 0.5e-9}]
        # the pulse whose slots hold this time
        while {$index + 1 < [llength $pulses] && $time >= [lindex $slots $index+1] * 500e-9} {
            incr index
        }
        set pulse [lindex $pulses $index]
        lassign $pulse size tau1 share tau2 kick held
        set rise [expr {[lindex $slots $index] * 500e-9 + 250e-9}]
        set fall [expr {$rise + ($held ? 728e-9 : 228e-9)}]
        set local [expr {$time - [lindex $slots $index] * 500e-9}]
        set start [pulse_base $pulses $index]

        set p2 0.0
        if {[dict get $options undershoot] > 0 && $local >= 220e-9 && $local < 240e-9} {
            set dip [dict get $options undershoot]
            set p2 [expr {$local < 230e-9 ? -$dip + ($dip + 0.08) * ($local - 220e-9) / 10e-9 : 0.08 * (240e-9 - $local) / 10e-9}]
        } elseif {$time >= $rise && $time < $rise + 2e-9} {
            set p2 [expr {1.8 * ($time - $rise) / 2e-9}]
        } elseif {$time >= $rise + 2e-9 && $time < $fall} {
            set p2 1.8
        } elseif {$time >= $fall && $time < $fall + 2e-9} {
            set p2 [expr {1.8 * (1 - ($time - $fall) / 2e-9)}]
        }
        set edge [expr {$rise + 1e-9}]
        set x1d [expr {$start + [step_value $pulse [expr {min($time, $fall + 1e-9) - $edge}]]}]
        if {$time > $fall - 1e-9 && $time < $fall + 1e-9} {
            set x1d [expr {$x1d + [dict get $options end_kick]}]
        }
        set x1cm 0.9
        if {$time > $edge} {
            set x1cm [expr {0.9 + $kick * exp(-($time - $edge) / [dict get $options cm_tau])}]
            if {$time > $fall + 0.6e-9} {
                set x1cm [expr {$x1cm + [dict get $options fall_kick]}]
            }
        }
        set vcmo 0.8985
        set row {}
        foreach name [dict get $options columns] {
            lappend row [format %.10e [set $name]]
        }
        lappend lines " [join $row { }]"
    }
    write_file [file join $folder settle.dat] "[join $lines \n]\n"
    return $folder
}

# x1d at the start of pulse index: 0.1 plus every earlier pulse's step at its end
proc pulse_base {pulses index} {
    set base 0.1
    for {set k 0} {$k < $index} {incr k} {
        set pulse [lindex $pulses $k]
        set length [expr {[lindex $pulse 5] ? 728e-9 : 228e-9}]
        set base [expr {$base + [step_value $pulse $length]}]
    }
    return $base
}

proc pulse_end {pulses index} {
    return [pulse_base $pulses [expr {$index + 1}]]
}

# The step option of pulse index at its own levels
proc step_option {pulses index} {
    return [format %d,%.6f,%.6f $index [pulse_base $pulses $index] [pulse_end $pulses $index]]
}

# Time after the edge at which the step last leaves the band about its value at the end of the
# measured window, found by bisection, plus the delay from p2's 10% crossing to the edge
proc true_settle_ns {pulse tolerance {delay 0.8e-9} {guard 5e-9}} {
    set length [expr {([lindex $pulse 5] ? 728e-9 : 228e-9) - $guard + 0.2e-9 - 1e-9}]
    set final [step_value $pulse $length]
    set low 0.0
    set high $length
    for {set k 0} {$k < 100} {incr k} {
        set middle [expr {($low + $high) / 2}]
        if {abs([step_value $pulse $middle] - $final) > $tolerance} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {($low + $delay) * 1e9}]
}

# size tau1 share tau2 cm-kick held. Pulses 1, 3 and 5 are held and measured as the top, centre
# and bottom steps. The top step's second time constant leaves it about 0.7 mV short at 228 ns, just
# outside the band.
set standard_pulses {
    {0.3 20e-9 1 20e-9 1e-3 0}
    {0.6 25e-9 0.9 50e-9 4e-3 1}
    {-0.5 20e-9 1 20e-9 -2e-3 0}
    {-0.6 22e-9 1 22e-9 3e-3 1}
    {0.07 20e-9 1 20e-9 1e-3 0}
    {-0.6 20e-9 0.9 45e-9 -5e-3 1}
}

proc standard_arguments {pulses} {
    return [list --top [step_option $pulses 1] --centre [step_option $pulses 3] --bottom [step_option $pulses 5]]
}

# A step with a second time constant, still moving at 228 ns, read in a held phase
test settle_post_two_time_constants {
    global standard_pulses
    set folder [settle_case [file join [scratch_folder] settle_standard] $standard_pulses]
    lassign [run_script settle_post.tcl [standard_arguments $standard_pulses] [list SIGNOFF_DIR $folder]] status output errors
    expect_equal $status 0 "exit status ($errors)"
    set found [figures $output]
    expect_equal [lsort [dict keys $found]] {bottom_step_v centre_step_v cm_end_drift_uv cm_settle_ns cm_start_mv end_drift_uv settle_bottom_ns settle_centre_ns settle_ns settle_top_ns top_step_v} "figures"
    set top [true_settle_ns [lindex $standard_pulses 1] 0.6e-3]
    expect_near [dict get $found settle_top_ns] $top 0.05 "settle_top_ns"
    # 25 ns alone would settle in about 170 ns, and the tail takes it past 228 ns
    expect_near $top 235.0 1.0 "the case's own top settling"
    expect_near [dict get $found settle_centre_ns] [true_settle_ns [lindex $standard_pulses 3] 0.6e-3] 0.05 "settle_centre_ns"
    expect_near [dict get $found settle_bottom_ns] [true_settle_ns [lindex $standard_pulses 5] 0.6e-3] 0.05 "settle_bottom_ns"
    expect_near [dict get $found settle_ns] $top 0.05 "settle_ns, the worst step"
    expect_near [dict get $found top_step_v] 0.6 1e-4 "top_step_v"
    expect_near [dict get $found centre_step_v] -0.6 1e-4 "centre_step_v"
    expect_near [dict get $found bottom_step_v] -0.6 1e-4 "bottom_step_v"
    # common mode: the largest kick, 5 mV with 20 ns, sets the worst
    expect_near [dict get $found cm_settle_ns] [expr {0.8 + 20 * log(5.0)}] 0.05 "cm_settle_ns"
    expect_near [dict get $found cm_start_mv] 1.5 1e-6 "cm_start_mv"
    expect_near [dict get $found end_drift_uv] 0 0.5 "end_drift_uv"
}

# The worst step is taken whichever it is, in both orders
test settle_post_worst_step {
    global standard_pulses
    set pulses $standard_pulses
    lset pulses 1 {0.6 20e-9 1 20e-9 4e-3 1}
    lset pulses 5 {-0.6 25e-9 0.9 50e-9 -5e-3 1}
    set folder [settle_case [file join [scratch_folder] settle_bottom_worst] $pulses]
    lassign [run_script settle_post.tcl [standard_arguments $pulses] [list SIGNOFF_DIR $folder]] status output errors
    expect_equal $status 0 "exit status ($errors)"
    set found [figures $output]
    set bottom [true_settle_ns [lindex $pulses 5] 0.6e-3]
    expect_near [dict get $found settle_ns] $bottom 0.05 "settle_ns with the bottom step slowest"
    expect_near [dict get $found settle_bottom_ns] $bottom 0.05 "settle_bottom_ns"
    expect_near [dict get $found settle_top_ns] [true_settle_ns [lindex $pulses 1] 0.6e-3] 0.05 "settle_top_ns"

    lset pulses 5 {-0.6 20e-9 1 20e-9 -5e-3 1}
    lset pulses 3 {-0.6 25e-9 0.9 50e-9 3e-3 1}
    set folder [settle_case [file join [scratch_folder] settle_centre_worst] $pulses]
    lassign [run_script settle_post.tcl [standard_arguments $pulses] [list SIGNOFF_DIR $folder]] status output errors
    expect_equal $status 0 "exit status ($errors)"
    expect_near [dict get [figures $output] settle_ns] [true_settle_ns [lindex $pulses 3] 0.6e-3] 0.05 "settle_ns with the centre step slowest"
}

# A single step given alone, and a wider band
test settle_post_one_step {
    global standard_pulses
    set folder [settle_case [file join [scratch_folder] settle_one] $standard_pulses]
    set arguments [list --tol 1.2e-3 --cm-tol 2e-3 --centre [step_option $standard_pulses 3]]
    lassign [run_script settle_post.tcl $arguments [list SIGNOFF_DIR $folder]] status output errors
    expect_equal $status 0 "exit status ($errors)"
    set found [figures $output]
    expect_equal [lsort [dict keys $found]] {centre_step_v cm_end_drift_uv cm_settle_ns cm_start_mv end_drift_uv settle_centre_ns settle_ns} "figures"
    expect_near [dict get $found settle_ns] [expr {0.8 + 22 * log(0.6 / 1.2e-3)}] 0.05 "settle_ns at 1.2 mV"
    expect_near [dict get $found cm_settle_ns] [expr {0.8 + 20 * log(1.5)}] 0.05 "cm_settle_ns at 2 mV"
}

# A kick on x1d from a nanosecond before p2 falls, and on x1cm just after, lie in the guard
test settle_post_switch_off_kicks {
    global standard_pulses
    set folder [settle_case [file join [scratch_folder] settle_kicks] $standard_pulses end_kick 50e-6 fall_kick -1.5e-3]
    lassign [run_script settle_post.tcl [standard_arguments $standard_pulses] [list SIGNOFF_DIR $folder]] status output errors
    expect_equal $status 0 "exit status ($errors)"
    set found [figures $output]
    expect_near [dict get $found settle_top_ns] [true_settle_ns [lindex $standard_pulses 1] 0.6e-3] 0.05 "settle_top_ns"
    expect_near [dict get $found cm_settle_ns] [expr {0.8 + 20 * log(5.0)}] 0.05 "cm_settle_ns"
    # without the guard the kick is read as a phase that has not settled
    expect_script_failure [run_script settle_post.tcl [concat [standard_arguments $standard_pulses] {--end-guard 0.1e-9}] \
                               [list SIGNOFF_DIR $folder]] "*still moves*uV over the last 100.0 ns*"
}

# p2 dips below its low level before it rises and comes back over the rising level
test settle_post_undershoot {
    global standard_pulses
    set folder [settle_case [file join [scratch_folder] settle_undershoot] $standard_pulses undershoot 0.15]
    lassign [run_script settle_post.tcl [standard_arguments $standard_pulses] [list SIGNOFF_DIR $folder]] status output errors
    expect_equal $status 0 "exit status ($errors)"
    # the 10% level moves 0.15 ns earlier in the rise
    set top [true_settle_ns [lindex $standard_pulses 1] 0.6e-3 0.95e-9]
    expect_near [dict get [figures $output] settle_top_ns] $top 0.05 "settle_top_ns"
}

# FAILURES

# The same two time constants in a phase of the usual 228 ns: x1d is still moving at its end
test settle_post_phase_too_short {
    set pulses {
        {0.3 20e-9 1 20e-9 1e-3 0}
        {0.6 25e-9 0.9 50e-9 4e-3 0}
        {-0.5 20e-9 1 20e-9 -2e-3 0}
    }
    set folder [settle_case [file join [scratch_folder] settle_short_phase] $pulses]
    expect_script_failure [run_script settle_post.tcl [list --top [step_option $pulses 1]] [list SIGNOFF_DIR $folder]] \
        "*still moves*top step's phase*final value is not reached*"
}

# Common-mode kicks that decay with 150 ns: the top step's 4 mV kick still moves about 31 uV over
# the last 100 ns of its held phase, so its final value is not reached
test settle_post_common_mode_too_slow {
    global standard_pulses
    set folder [settle_case [file join [scratch_folder] settle_cm_slow] $standard_pulses cm_tau 150e-9]
    expect_script_failure [run_script settle_post.tcl [standard_arguments $standard_pulses] [list SIGNOFF_DIR $folder]] \
        "*x1cm still moves 30.* uV*top step's phase*final value is not reached*"
    # the same kicks with 20 ns are still at the end
    set folder [settle_case [file join [scratch_folder] settle_cm_fast] $standard_pulses]
    lassign [run_script settle_post.tcl [standard_arguments $standard_pulses] [list SIGNOFF_DIR $folder]] status output errors
    expect_equal $status 0 "exit status ($errors)"
    expect_near [dict get [figures $output] cm_end_drift_uv] 0 0.5 "cm_end_drift_uv"
}

test settle_post_pulse_missing {
    global standard_pulses
    set folder [settle_case [file join [scratch_folder] settle_pulse_missing] $standard_pulses]
    expect_script_failure [run_script settle_post.tcl {--bottom 6,0,0} [list SIGNOFF_DIR $folder]] "*bottom step's pulse 6 is past the 6 complete*"
    expect_script_failure [run_script settle_post.tcl {--top 1.5,0.1,0.7} [list SIGNOFF_DIR $folder]] "*PULSE,FROM,TO*"
    expect_script_failure [run_script settle_post.tcl {--top -1,0.1,0.7} [list SIGNOFF_DIR $folder]] "*PULSE,FROM,TO*"
    expect_script_failure [run_script settle_post.tcl {--top 1,0.1} [list SIGNOFF_DIR $folder]] "*PULSE,FROM,TO*"
    expect_script_failure [run_script settle_post.tcl {--top 1,0.1,x} [list SIGNOFF_DIR $folder]] "*PULSE,FROM,TO*"
    expect_script_failure [run_script settle_post.tcl {--tol 1e-3} [list SIGNOFF_DIR $folder]] "*no step to measure*"
}

# Each end of each step off by 12 mV either way, against the 10 mV allowed
test settle_post_step_ends {
    global standard_pulses
    set folder [settle_case [file join [scratch_folder] settle_ends] $standard_pulses]
    foreach {name index} {top 1 bottom 5} {
        lassign [split [step_option $standard_pulses $index] ,] pulse from to
        foreach {level_from level_to place} [list [expr {$from + 0.012}] $to start [expr {$from - 0.012}] $to start \
                                                  $from [expr {$to + 0.012}] end $from [expr {$to - 0.012}] end] {
            set arguments [dict replace [standard_arguments $standard_pulses] --$name $pulse,$level_from,$level_to]
            expect_script_failure [run_script settle_post.tcl $arguments [list SIGNOFF_DIR $folder]] "*$name step's $place*within 10.0 mV*"
        }
    }
    lassign [split [step_option $standard_pulses 1] ,] pulse from to
    set arguments [dict replace [standard_arguments $standard_pulses] --top $pulse,[expr {$from + 0.008}],$to]
    lassign [run_script settle_post.tcl $arguments [list SIGNOFF_DIR $folder]] status output errors
    expect_equal $status 0 "exit status with the top step's start 8 mV off ($errors)"
}

test settle_post_no_folder {
    global standard_pulses
    expect_script_failure [run_script settle_post.tcl [standard_arguments $standard_pulses] {}] "*SIGNOFF_DIR*"
}

test settle_post_missing_file {
    global standard_pulses
    set folder [file join [scratch_folder] settle_none]
    file mkdir $folder
    expect_script_failure [run_script settle_post.tcl [standard_arguments $standard_pulses] [list SIGNOFF_DIR $folder]] "*no such file*"
}

test settle_post_missing_columns {
    global standard_pulses
    foreach {columns missing} {{time x1d vcmo p2} x1cm {time x1d x1cm p2} vcmo {time x1cm x1d vcmo} p2} {
        set folder [settle_case [file join [scratch_folder] settle_column_$missing] $standard_pulses columns $columns]
        expect_script_failure [run_script settle_post.tcl [standard_arguments $standard_pulses] [list SIGNOFF_DIR $folder]] "*no vector named $missing*"
    }
}

test settle_post_no_complete_pulse {
    global standard_pulses
    set folder [settle_case [file join [scratch_folder] settle_short] $standard_pulses stop 400e-9]
    expect_script_failure [run_script settle_post.tcl [standard_arguments $standard_pulses] [list SIGNOFF_DIR $folder]] "*no complete phase-2 pulse*"
}

test settle_post_garbled_value {
    global standard_pulses
    set folder [settle_case [file join [scratch_folder] settle_garbled] $standard_pulses]
    set path [file join $folder settle.dat]
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    lset lines 100 [regsub {(\S+)$} [lindex $lines 100] nan]
    write_file $path [join $lines \n]
    expect_script_failure [run_script settle_post.tcl [standard_arguments $standard_pulses] [list SIGNOFF_DIR $folder]] "*line 101*nan*"
}

test settle_post_bad_option {
    global standard_pulses
    set folder [settle_case [file join [scratch_folder] settle_option] $standard_pulses]
    expect_script_failure [run_script settle_post.tcl {--tolerance 1e-3} [list SIGNOFF_DIR $folder]] "*unknown option*"
    expect_script_failure [run_script settle_post.tcl {--pulse 8} [list SIGNOFF_DIR $folder]] "*unknown option*"
    expect_script_failure [run_script settle_post.tcl {--tol} [list SIGNOFF_DIR $folder]] "*no value*"
    expect_script_failure [run_script settle_post.tcl [concat {--tol -1} [standard_arguments $standard_pulses]] [list SIGNOFF_DIR $folder]] "*positive number*"
    expect_script_failure [run_script settle_post.tcl [concat {--quiet 0} [standard_arguments $standard_pulses]] [list SIGNOFF_DIR $folder]] "*positive number*"
}
