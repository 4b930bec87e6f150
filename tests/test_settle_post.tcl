# SYNTHETIC SETTLE.DAT

# Phase-2 pulses start every 500 ns at 250 ns with 2 ns edges, and the file
# ends inside a fourth, incomplete pulse. Each complete pulse has its own
# x1d step and time constant, and the third is the one to be measured.
proc settle_case {folder {columns {time x1d x1cm vcmo p2}} {stop 1800e-9} {fall_kick 0} {undershoot 0}} {
    set steps {{0.3 30e-9} {-0.2 25e-9} {-0.45 15e-9} {0.5 40e-9}}
    set kicks {{4e-3 20e-9} {-3e-3 25e-9} {6e-3 12e-9} {2e-3 30e-9}}
    set lines [list " [join $columns { }]"]
    set x1d 0.1
    for {set k 0} {$k * 0.5e-9 <= $stop + 1e-15} {incr k} {
        set time [expr {$k * 0.5e-9}]
        set cycle [expr {int(floor($time / 500e-9))}]
        set local [expr {$time - $cycle * 500e-9}]
        set rise 250e-9
        set fall 480e-9
        if {$undershoot > 0 && $local >= 220e-9 && $local < 230e-9} {
            set p2 [expr {-$undershoot + ($undershoot + 0.08) * ($local - 220e-9) / 10e-9}]
        } elseif {$undershoot > 0 && $local >= 230e-9 && $local < 240e-9} {
            set p2 [expr {0.08 * (240e-9 - $local) / 10e-9}]
        } elseif {$local < $rise} {
            set p2 0.0
        } elseif {$local < $rise + 2e-9} {
            set p2 [expr {1.8 * ($local - $rise) / 2e-9}]
        } elseif {$local < $fall} {
            set p2 1.8
        } elseif {$local < $fall + 2e-9} {
            set p2 [expr {1.8 * (1 - ($local - $fall) / 2e-9)}]
        } else {
            set p2 0.0
        }
        set base [expr {0.1 + [step_total $steps $cycle]}]
        set x1d $base
        set x1cm 0.9
        set vcmo 0.8985
        set edge [expr {$rise + 1e-9}]
        if {$local > $edge} {
            lassign [lindex $steps $cycle] size tau
            set elapsed [expr {min($local, $fall + 1e-9) - $edge}]
            set x1d [expr {$base + $size * (1 - exp(-$elapsed / $tau))}]
            lassign [lindex $kicks $cycle] kick cm_tau
            set x1cm [expr {0.9 + $kick * exp(-($local - $edge) / $cm_tau)}]
            if {$local > $fall + 0.6e-9} {
                set x1cm [expr {$x1cm + $fall_kick}]
            }
        }
        set row {}
        foreach name $columns {
            lappend row [format %.10e [set $name]]
        }
        lappend lines " [join $row { }]"
    }
    write_file [file join $folder settle.dat] "[join $lines \n]\n"
    return $folder
}

proc step_total {steps cycle} {
    set total 0.0
    for {set k 0} {$k < $cycle} {incr k} {
        lassign [lindex $steps $k] size tau
        set total [expr {$total + $size * (1 - exp(-230e-9 / $tau))}]
    }
    return $total
}

# the measured third pulse runs from 0.1 + 0.3 - 0.2 to 0.2 - 0.45, each less its first two tails
proc ends {} {
    set steps {{0.3 30e-9} {-0.2 25e-9} {-0.45 15e-9}}
    set before [expr {0.1 + [step_total $steps 2]}]
    set after [expr {0.1 + [step_total $steps 3]}]
    return [list --from [format %.6f $before] --to [format %.6f $after]]
}

proc expected_settle_ns {size tau tolerance} {
    return [expr {-$tau * log($tolerance / abs($size) + exp(-230e-9 / $tau)) * 1e9}]
}

test settle_post_last_pulse {
    set folder [settle_case [file join [scratch_folder] settle_last]]
    lassign [run_script settle_post.tcl [ends] [list SIGNOFF_DIR $folder]] status output errors
    expect_equal $status 0 "exit status ($errors)"
    set found [figures $output]
    expect_equal [lsort [dict keys $found]] {cm_settle_ns cm_start_mv phase_ns settle_ns step_v} "figures"
    expect_near [dict get $found cm_start_mv] 1.5 1e-6 "cm_start_mv"
    expect_near [dict get $found settle_ns] [expr {0.8 + [expected_settle_ns 0.45 15e-9 0.6e-3]}] 0.05 "settle_ns"
    expect_near [dict get $found cm_settle_ns] [expr {0.8 + 12 * log(6.0)}] 0.05 "cm_settle_ns"
    expect_near [dict get $found step_v] -0.45 1e-4 "step_v"
    expect_near [dict get $found phase_ns] 230 0.01 "phase_ns"
}

test settle_post_tolerances {
    set folder [settle_case [file join [scratch_folder] settle_tolerance]]
    lassign [run_script settle_post.tcl [concat {--tol 1.2e-3 --cm-tol 2e-3} [ends]] [list SIGNOFF_DIR $folder]] status output errors
    expect_equal $status 0 "exit status ($errors)"
    set found [figures $output]
    expect_near [dict get $found settle_ns] [expr {0.8 + [expected_settle_ns 0.45 15e-9 1.2e-3]}] 0.05 "settle_ns at 1.2 mV"
    expect_near [dict get $found cm_settle_ns] [expr {0.8 + 12 * log(3.0)}] 0.05 "cm_settle_ns at 2 mV"
}

# A 1.5 mV common-mode kick 0.6 ns into the fall of p2, before its midpoint.
test settle_post_switch_off_kick {
    set folder [settle_case [file join [scratch_folder] settle_fall_kick] {time x1d x1cm vcmo p2} 1800e-9 -1.5e-3]
    lassign [run_script settle_post.tcl [ends] [list SIGNOFF_DIR $folder]] status output errors
    expect_equal $status 0 "exit status ($errors)"
    expect_near [dict get [figures $output] cm_settle_ns] [expr {0.8 + 12 * log(6.0)}] 0.05 "cm_settle_ns"
}

# Each pulse by its count from 0, and the top step's figures beside the step's own
test settle_post_pulses {
    set folder [settle_case [file join [scratch_folder] settle_pulses]]
    set steps {{0.3 30e-9} {-0.2 25e-9} {-0.45 15e-9}}
    set level1 [expr {0.1 + [step_total $steps 1]}]
    set level2 [expr {0.1 + [step_total $steps 2]}]
    set arguments [list --pulse 1 --from $level1 --to $level2 --top-pulse 0 --top-from 0.1 --top-to $level1]
    lassign [run_script settle_post.tcl $arguments [list SIGNOFF_DIR $folder]] status output errors
    expect_equal $status 0 "exit status ($errors)"
    set found [figures $output]
    expect_near [dict get $found settle_ns] [expr {0.8 + [expected_settle_ns 0.2 25e-9 0.6e-3]}] 0.05 "settle_ns of pulse 1"
    expect_near [dict get $found step_v] -0.2 1e-3 "step_v of pulse 1"
    expect_near [dict get $found cm_settle_ns] [expr {0.8 + 25 * log(3.0)}] 0.05 "cm_settle_ns of pulse 1"
    expect_near [dict get $found settle_top_ns] [expr {0.8 + [expected_settle_ns 0.3 30e-9 0.6e-3]}] 0.2 "settle_top_ns of pulse 0"
    expect_near [dict get $found top_step_v] 0.3 1e-3 "top_step_v of pulse 0"

    # the other way round
    set arguments [concat [ends] [list --top-pulse 1 --top-from $level1 --top-to $level2]]
    lassign [run_script settle_post.tcl $arguments [list SIGNOFF_DIR $folder]] status output errors
    expect_equal $status 0 "exit status ($errors)"
    set found [figures $output]
    expect_near [dict get $found settle_ns] [expr {0.8 + [expected_settle_ns 0.45 15e-9 0.6e-3]}] 0.05 "settle_ns of the last pulse"
    expect_near [dict get $found settle_top_ns] [expr {0.8 + [expected_settle_ns 0.2 25e-9 0.6e-3]}] 0.05 "settle_top_ns of pulse 1"
    expect_equal [dict exists [figures [lindex [run_script settle_post.tcl [ends] [list SIGNOFF_DIR $folder]] 1]] settle_top_ns] 0 "top figures without a top step"
}

# p2 dips 0.15 V below its low level as phase 1 falls and comes back over the rising level
# before it rises, so it crosses that level twice in a cycle.
test settle_post_undershoot {
    set folder [settle_case [file join [scratch_folder] settle_undershoot] {time x1d x1cm vcmo p2} 1800e-9 0 0.15]
    lassign [run_script settle_post.tcl [concat {--pulse 2} [ends]] [list SIGNOFF_DIR $folder]] status output errors
    expect_equal $status 0 "exit status ($errors)"
    set found [figures $output]
    expect_near [dict get $found settle_ns] [expr {0.95 + [expected_settle_ns 0.45 15e-9 0.6e-3]}] 0.05 "settle_ns"
    expect_near [dict get $found phase_ns] 230.167 0.01 "phase_ns"
}

# FAILURES

test settle_post_pulse_missing {
    set folder [settle_case [file join [scratch_folder] settle_pulse_missing]]
    expect_script_failure [run_script settle_post.tcl [concat {--pulse 3} [ends]] [list SIGNOFF_DIR $folder]] "*pulse 3 is past the 3 complete*"
    expect_script_failure [run_script settle_post.tcl [concat [ends] {--top-pulse 5 --top-from 0 --top-to 0}] [list SIGNOFF_DIR $folder]] "*top step's pulse 5*"
    expect_script_failure [run_script settle_post.tcl [concat [ends] {--top-pulse 1 --top-from 0.4}] [list SIGNOFF_DIR $folder]] "*go together*"
    expect_script_failure [run_script settle_post.tcl [concat [ends] {--pulse 1.5}] [list SIGNOFF_DIR $folder]] "*pulse count*"
    expect_script_failure [run_script settle_post.tcl [concat [ends] {--pulse -1}] [list SIGNOFF_DIR $folder]] "*pulse count*"
}

# The top step's ends are held to its own levels: pulse 0 runs from 0.1 to about 0.4.
test settle_post_top_ends {
    set folder [settle_case [file join [scratch_folder] settle_top_ends]]
    set level1 [expr {0.1 + [step_total {{0.3 30e-9}} 1]}]
    expect_script_failure [run_script settle_post.tcl [concat [ends] [list --top-pulse 0 --top-from 0.1 --top-to [expr {$level1 + 0.012}]]] \
                               [list SIGNOFF_DIR $folder]] "*step's end*within 10.0 mV*"
    expect_script_failure [run_script settle_post.tcl [concat [ends] [list --top-pulse 0 --top-from 0.088 --top-to $level1]] \
                               [list SIGNOFF_DIR $folder]] "*step's start*within 10.0 mV*"
}

test settle_post_no_folder {
    expect_script_failure [run_script settle_post.tcl [ends] {}] "*SIGNOFF_DIR*"
}

test settle_post_missing_file {
    set folder [file join [scratch_folder] settle_none]
    file mkdir $folder
    expect_script_failure [run_script settle_post.tcl [ends] [list SIGNOFF_DIR $folder]] "*no such file*"
}

test settle_post_missing_column {
    set folder [settle_case [file join [scratch_folder] settle_column] {time x1d vcmo p2}]
    expect_script_failure [run_script settle_post.tcl [ends] [list SIGNOFF_DIR $folder]] "*no vector named x1cm*"
}

test settle_post_no_complete_pulse {
    set folder [settle_case [file join [scratch_folder] settle_short] {time x1d x1cm vcmo p2} 400e-9]
    expect_script_failure [run_script settle_post.tcl [ends] [list SIGNOFF_DIR $folder]] "*no complete phase-2 pulse*"
}

test settle_post_garbled_value {
    set folder [settle_case [file join [scratch_folder] settle_garbled]]
    set path [file join $folder settle.dat]
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    lset lines 100 [regsub {(\S+)$} [lindex $lines 100] nan]
    write_file $path [join $lines \n]
    expect_script_failure [run_script settle_post.tcl [ends] [list SIGNOFF_DIR $folder]] "*line 101*nan*"
}

test settle_post_bad_option {
    set folder [settle_case [file join [scratch_folder] settle_option]]
    expect_script_failure [run_script settle_post.tcl {--tolerance 1e-3} [list SIGNOFF_DIR $folder]] "*unknown option*"
    expect_script_failure [run_script settle_post.tcl {--tol} [list SIGNOFF_DIR $folder]] "*no value*"
    expect_script_failure [run_script settle_post.tcl [concat {--tol -1} [ends]] [list SIGNOFF_DIR $folder]] "*positive number*"
    expect_script_failure [run_script settle_post.tcl {--to -0.25} [list SIGNOFF_DIR $folder]] "*--from*missing*"
}

# Both ends, each off by 12 mV in turn and either way, against the 10 mV allowed.
test settle_post_step_ends {
    set folder [settle_case [file join [scratch_folder] settle_ends]]
    lassign [ends] - from - to
    foreach {option level name} [list --from [expr {$from + 0.012}] start --from [expr {$from - 0.012}] start \
                                     --to [expr {$to + 0.012}] end --to [expr {$to - 0.012}] end] {
        set arguments [dict replace [ends] $option $level]
        expect_script_failure [run_script settle_post.tcl $arguments [list SIGNOFF_DIR $folder]] "*step's $name*within 10.0 mV*"
    }
    set arguments [dict replace [ends] --from [expr {$from + 0.008}]]
    lassign [run_script settle_post.tcl $arguments [list SIGNOFF_DIR $folder]] status output errors
    expect_equal $status 0 "exit status with the start 8 mV off ($errors)"
}

test settle_post_missing_target {
    set folder [settle_case [file join [scratch_folder] settle_target] {time x1d x1cm p2}]
    expect_script_failure [run_script settle_post.tcl [ends] [list SIGNOFF_DIR $folder]] "*no vector named vcmo*"
}
