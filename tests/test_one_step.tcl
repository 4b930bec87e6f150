source [file join $::root scripts one_step.tcl]

# An ideal model (a = 0.5, no leak, no settling error) and recorded steps
proc ideal_parameters {args} {
    return [dict merge {VREF 0.6 A1 0.5 A2 0.5 GAIN1 1e12 GAIN2 1e12 STEP 0.4e-3 COMPARATOR_OFFSET 0.0
                        X1_LIMIT 1.5 X2_LIMIT 1.5 SEED 1} $args]
}

proc recorded {cycle x1 x2 y x1_next x2_next x2_edge {input 0.3} {code 0}} {
    return [dict create cycle $cycle input $input code $code x1 $x1 x2 $x2 y $y \
                x1_next $x1_next x2_next $x2_next x2_edge $x2_edge]
}

# KNOWN ANSWER

# With y = 1 the ideal model takes x1 from 0 to 0.5 (0.3 - 0.6) = -0.15 and x2 from 0.1 to
# 0.1 + 0.5 (0 - 0.6) = -0.2; with y = -1 it takes x1 from 0.1 to 0.55 and x2 from -0.2 to
# 0.15. The recorded x1 misses by +-3 mV and x2 by 10 mV in the second step. At a comparator
# offset of 20 mV the third decision (x2 at 16 mV, y = 1) is inside the 5 mV margin, and
# the fourth (10 mV, y = 1) is a miss.
test one_step_known_answer {
    set steps [list \
        [recorded 0 0.0 0.1 1 -0.147 -0.2 0.1] \
        [recorded 1 0.1 -0.2 -1 0.547 0.16 -0.2] \
        [recorded 2 -0.05 0.016 1 -0.2 -0.309 0.016] \
        [recorded 3 -0.2 0.01 1 -0.35 -0.39 0.01]]
    set figures [one_step::check [scratch_folder] known [ideal_parameters COMPARATOR_OFFSET 0.02] $steps 5e-3]
    set x1_moved [expr {0.147 ** 2 + 0.447 ** 2 + 0.15 ** 2 + 0.15 ** 2}]
    set x2_moved [expr {0.3 ** 2 + 0.36 ** 2 + 0.325 ** 2 + 0.4 ** 2}]
    expect_near [dict get $figures state_x1_pct] [expr {100.0 * sqrt(2 * 0.003 ** 2 / $x1_moved)}] 1e-6 "x1 figure"
    expect_near [dict get $figures state_x2_pct] [expr {100.0 * sqrt(0.01 ** 2 / $x2_moved)}] 1e-6 "x2 figure"
    expect_equal [dict get $figures model_comparator_misses] 1 "comparator misses"

    # the trim code enters x1 as the model's STEP times its weights
    set coded [list [recorded 0 0.0 0.1 1 [expr {-0.15 + 0.5 * -5 * 0.4e-3}] -0.2 0.1 0.3 -5] \
                    [recorded 1 0.1 -0.2 -1 [expr {0.55 + 0.5 * -5 * 0.4e-3}] 0.15 -0.2 0.3 -5]]
    set figures [one_step::check [scratch_folder] coded [ideal_parameters] $coded 5e-3]
    expect_near [dict get $figures state_x1_pct] 0 1e-6 "x1 figure at code -5"
}

# STATE FILES

test one_step_states_round_trip {
    set steps [list [recorded 8 0.01 0.02 1 -0.13 0.31 0.019 0.3 -4] [recorded 9 -0.13 0.31 -1 0.32 0.05 0.309 0.3 -4]]
    set path [file join [scratch_folder] states.txt]
    one_step::write_states $path $steps
    set back [one_step::read_states $path]
    expect_equal [llength $back] 2 "steps read back"
    foreach column {cycle input code x1 x2 y x1_next x2_next x2_edge} {
        expect_near [dict get [lindex $back 1] $column] [dict get [lindex $steps 1] $column] 1e-9 $column
    }
    expect_error {one_step::write_states $path [list [dict remove [lindex $steps 0] x2_edge]]} "*no x2_edge*"
}

test one_step_states_rejected {
    set header "# cycle input code x1 x2 y x1_next x2_next x2_edge\n"
    set good "8 0.3 -4 0.01 0.02 1 -0.13 0.31 0.019\n"
    set folder [file join [scratch_folder] states]
    expect_error {one_step::read_states [file join $folder none.txt]} "*no such file*"
    expect_error {one_step::read_states [write_file [file join $folder short.txt] "$header$good 9 0.3 -4 0.01 0.02 1 -0.13 0.31\n"]} "*line 3: 8 fields*"
    expect_error {one_step::read_states [write_file [file join $folder number.txt] "$header$good 9 0.3 -4 0.01 0.02x 1 -0.13 0.31 0.019\n"]} "*line 3: x2 is '0.02x'*"
    expect_error {one_step::read_states [write_file [file join $folder decision.txt] "$header$good 9 0.3 -4 0.01 0.02 0 -0.13 0.31 0.019\n"]} "*line 3: y is '0'*"
    expect_error {one_step::read_states [write_file [file join $folder code.txt] "$header$good 9 0.3 40 0.01 0.02 1 -0.13 0.31 0.019\n"]} "*code 40*"
    expect_error {one_step::read_states [write_file [file join $folder cycle.txt] "$header$good 9.5 0.3 -4 0.01 0.02 1 -0.13 0.31 0.019\n"]} "*cycle is '9.5'*"
    expect_error {one_step::read_states [write_file [file join $folder one.txt] "$header$good"]} "*1 steps, too few*"
}

test one_step_figures_rejected {
    set steps [list [recorded 0 0.0 0.1 1 -0.15 -0.2 0.1] [recorded 1 -0.15 -0.2 -1 0.3 0.175 -0.2]]
    set predictions [list [dict create x1_next -0.15 x2_next -0.2 decision 1] [dict create x1_next 0.3 x2_next 0.175 decision -1]]
    expect_error {one_step::figures $steps [lrange $predictions 0 0] 0 5e-3} "*2 steps and 1 predictions*"
    expect_error {one_step::figures [lrange $steps 0 0] [lrange $predictions 0 0] 0 5e-3} "*too few*"
    set still [list [recorded 0 0.1 0.1 1 0.1 -0.2 0.1] [recorded 1 0.1 -0.2 -1 0.1 0.175 -0.2]]
    expect_error {one_step::figures $still $predictions 0 5e-3} "*x1 never moves*"
    expect_error {one_step::check [scratch_folder] garbled [ideal_parameters A1 0.5x] $steps 5e-3} "*A1*not a finite number*"
    expect_error {one_step::check [scratch_folder] unknown [ideal_parameters NOSUCH 1.0] $steps 5e-3} "*could not build*"
}

# SLIPS ON A TRANSISTOR RUN

proc case_parameters {name} {
    set parameters {}
    foreach line [split [measure::read_text [file join $::tests_folder cases $name]] \n] {
        set line [string trim $line]
        if {$line ne "" && [string index $line 0] ne "#"} {
            dict set parameters [lindex $line 0] [lindex $line 1]
        }
    }
    return $parameters
}

# The dc run at tt steps within 0.1% of its own steps under its own parameters. x1 peaks at
# 0.71 V and x2 at 0.46 V there. A slip of 3% in a1 or a2, a leak 80 times as large (an OTA
# gain of 50), 3% of each step left unsettled, a swing limit inside the run's peak or the
# comparator offset at the specification's 30 mV either way must each break its row.
test one_step_slips {
    set steps [one_step::read_states [file join $::tests_folder cases one_step_tt.txt]]
    expect_equal [llength $steps] 256 "steps of the dc run"
    set parameters [case_parameters one_step_tt_parameters.txt]
    set folder [file join [scratch_folder] slips]
    file mkdir $folder
    set figures [one_step::check $folder own $parameters $steps 5e-3]
    foreach name {state_x1_pct state_x2_pct} {
        if {!([dict get $figures $name] < 0.1)} {
            error "$name is [dict get $figures $name] under the run's own parameters"
        }
    }
    expect_equal [dict get $figures model_comparator_misses] 0 "comparator misses under the run's own parameters"

    set a1 [dict get $parameters A1]
    set a2 [dict get $parameters A2]
    foreach {slip changes figure limit} [list \
        a1 [list A1 [expr {$a1 * 1.03}]] state_x1_pct 2 \
        a1_low [list A1 [expr {$a1 * 0.97}]] state_x1_pct 2 \
        a2 [list A2 [expr {$a2 * 1.03}]] state_x2_pct 2 \
        leak1 {GAIN1 50} state_x1_pct 2 \
        leak2 {GAIN2 50} state_x2_pct 2 \
        settle1 {SETTLE1 0.03} state_x1_pct 2 \
        settle2 {SETTLE2 0.03} state_x2_pct 2 \
        swing1 {X1_LIMIT 0.6} state_x1_pct 2 \
        swing2 {X2_LIMIT 0.4} state_x2_pct 2 \
        comparator_high {COMPARATOR_OFFSET 0.03} model_comparator_misses 0 \
        comparator_low {COMPARATOR_OFFSET -0.03} model_comparator_misses 0] {
        set figures [one_step::check $folder $slip [dict merge $parameters $changes] $steps 5e-3]
        if {!([dict get $figures $figure] > $limit)} {
            error "the $slip slip leaves $figure at [dict get $figures $figure], within $limit"
        }
    }
}
