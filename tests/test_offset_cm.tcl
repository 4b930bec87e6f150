source [file join $::root scripts offset_cm_bench.tcl]

# SYNTHETIC OFFSET_CM LOGS

# The summing nodes of every common-mode window's cycles, at levels given by window name
proc summing_log {schedule levels {difference 0.004}} {
    set lines {}
    set cycle 0
    foreach window $schedule {
        lassign $window name code count
        if {[dict exists $levels $name]} {
            for {set k $cycle} {$k < $cycle + $count} {incr k} {
                set level [dict get $levels $name]
                lappend lines [format "sp_%d = %.9e" $k [expr {$level + $difference / 2}]]
                lappend lines [format "sn_%d = %.9e" $k [expr {$level - $difference / 2}]]
            }
        }
        incr cycle $count
    }
    return [join $lines \n]
}

# Both fits of the offset_cm run, with the offsets at 0.2 and 0.4 V moved by the shifts given
proc offset_cm_fits {offset0 step shift02 shift04} {
    set schedule [offset_cm::schedule]
    lassign [offset_cm::fit_parts [modulator_log $schedule $offset0 $step] $schedule 1.8] trim_fits common_fits
    dict set common_fits cm02 offset [expr {$offset0 + $shift02}]
    dict set common_fits cm04 offset [expr {$offset0 + $shift04}]
    return [list $trim_fits $common_fits]
}

# INPUT COMMON MODE

# The inputs move in phase 2 of the first cycle of a settle window with a new level, with a 2 ns
# edge, and both keep the differential input about it.
test offset_cm_input_sources {
    set lines [split [modulator_run::input_sources {{settle 0 8 0.3} {code0 0 3 0.3} {settle 0 1 0.2} {cm02 0 3 0.2} {settle 0 1 0.4}} 0.1] \n]
    expect_equal [lindex $lines 0] "vsp vinp_source 0 pwl(0.000000e+00 0.35 5.800000e-06 0.35 5.802000e-06 0.25 7.800000e-06 0.25 7.802000e-06 0.45)" "positive input"
    expect_equal [lindex $lines 1] "rip vinp_source vinp 1k" "positive resistor"
    expect_equal [lindex $lines 2] "vsn vinn_source 0 pwl(0.000000e+00 0.25 5.800000e-06 0.25 5.802000e-06 0.15 7.800000e-06 0.15 7.802000e-06 0.35)" "negative input"
    expect_equal [llength $lines] 4 "lines"
}

# Without levels, or with one level throughout, the inputs are the constant sources of before.
test offset_cm_input_sources_constant {
    expect_equal [modulator_run::input_sources {{settle 0 8} {code0 0 3}} 0] \
        "vsp vinp_source 0 0.3\nrip vinp_source vinp 1k\nvsn vinn_source 0 0.3\nrin vinn_source vinn 1k" "no levels"
    expect_equal [lindex [split [modulator_run::input_sources {{settle 0 8 0.4} {code0 0 3 0.4}} 0.2] \n] 2] "vsn vinn_source 0 0.3" "one level"
}

test offset_cm_input_sources_garbled {
    expect_error {modulator_run::input_sources {{settle 0 8 0.3} {code0 0 3 low}} 0} "*code0's input common mode 'low'*"
    expect_error {modulator_run::input_sources {{settle 0 8 0.3} {code0 0 3 0.2}} 0} "*code0 moves the input common mode*"
}

test offset_cm_deck {
    set cells [write_file [file join [scratch_folder] cells_cm.spice] ".subckt ota_folded1 a b\n.ends\n"]
    set point [dict create folder [scratch_folder] header /header.spice temp 125 vdd 1.62 netlist [list $cells]]
    set schedule [offset_cm::schedule]
    set settings $offset_run::settings
    dict set settings save $offset_cm::summing_nodes
    dict set settings extra [offset_cm::summing_lines $schedule]
    set deck [modulator_run::deck "title" $point 125 1.62 0 $schedule $settings {vbn 0.62 vcmo 0.91 vrefmid 0.298}]
    if {![regexp -line {^vsp vinp_source 0 pwl\(0\.000000e\+00 0\.3 2\.230000e-05 0\.3 2\.230200e-05 0\.2 } $deck]} {
        error "the deck does not move the inputs to 0.2 V in cycle 44"
    }
    if {![regexp -line {^\.save .* v\(xdut\.xi1\.sp\) v\(xdut\.xi1\.sn\)$} $deck]} {
        error "the deck does not keep the summing nodes"
    }
    expect_equal [llength [regexp -all -inline -line {^\.meas tran s[pn]_\d+ avg } $deck]] 24 "summing-node averages"
    if {![regexp -line {^\.temp 125$} $deck] || ![regexp -line {^\.param vdd=1\.62$} $deck]} {
        error "the deck is not at the temperature and supply given"
    }
}

# SUMMING NODES

# Late in phase 2 of each cycle of the three common-mode windows: cycles 40 to 43, 50 to 53, 61 to 64
test offset_cm_summing_lines {
    set lines [offset_cm::summing_lines [offset_cm::schedule]]
    expect_equal [llength $lines] 24 "lines"
    expect_equal [lindex $lines 0] ".meas tran sp_40 avg v(xdut.xi1.sp) from=2.043000e-05 to=2.047000e-05" "first"
    expect_equal [lindex $lines 1] ".meas tran sn_40 avg v(xdut.xi1.sn) from=2.043000e-05 to=2.047000e-05" "first, n side"
    expect_equal [lindex $lines 8] ".meas tran sp_50 avg v(xdut.xi1.sp) from=2.543000e-05 to=2.547000e-05" "0.2 V window"
    expect_equal [lindex $lines end] ".meas tran sn_64 avg v(xdut.xi1.sn) from=3.243000e-05 to=3.247000e-05" "last"
}

# The common mode is the mean of both nodes over the window, whatever their difference.
test offset_cm_summing_levels {
    set schedule [offset_cm::schedule]
    set levels [offset_cm::summing_levels [summing_log $schedule {cm03 0.301 cm02 0.2935 cm04 0.3092}] $schedule]
    expect_near [dict get $levels cm03] 0.301 1e-9 "at 0.3 V"
    expect_near [dict get $levels cm02] 0.2935 1e-9 "at 0.2 V"
    expect_near [dict get $levels cm04] 0.3092 1e-9 "at 0.4 V"
    set text [summing_log $schedule {cm03 0.3 cm02 0.3 cm04 0.3} 0.02]
    set text [regsub -line {^sp_52 = .*$} $text {sp_52 = 3.3e-01}]
    expect_near [dict get [offset_cm::summing_levels $text $schedule] cm02] [expr {0.3 + 0.01 / 4}] 1e-9 "one node 20 mV up in one cycle"
}

test offset_cm_summing_missing {
    set schedule [offset_cm::schedule]
    set text [summing_log $schedule {cm03 0.3 cm02 0.3 cm04 0.3}]
    expect_error {offset_cm::summing_levels [regsub -line {^sn_63 = .*$} $text {}] $schedule} "*sn_63 is missing*"
    expect_error {offset_cm::summing_levels [regsub -line {^sp_43 = .*$} $text {sp_43 = failed}] $schedule} "*sp_43 is 'failed'*"
    expect_error {offset_cm::summing_levels $text [lsearch -all -inline -not -index 0 $schedule cm04]} "*no window cm04*"
}

# FIGURES

test offset_cm_figures {
    set step [expr {0.598 / 1536}]
    set schedule [offset_cm::schedule]
    set sums {cm03 0.301 cm02 0.2935 cm04 0.3092}
    lassign [offset_cm::figures {*}[offset_cm_fits -41e-6 $step -846e-6 843e-6] $sums] result reasons
    expect_near [dict get $result offset_uv] -41 1e-3 "offset"
    expect_near [dict get $result offset_cm02_shift_uv] -846 1e-3 "offset shift at 0.2 V"
    expect_near [dict get $result offset_cm04_shift_uv] 843 1e-3 "offset shift at 0.4 V"
    expect_near [dict get $result sum_cm_mv] 301 1e-6 "summing nodes"
    expect_near [dict get $result sum_cm02_shift_mv] -7.5 1e-6 "summing-node shift at 0.2 V"
    expect_near [dict get $result sum_cm04_shift_mv] 8.2 1e-6 "summing-node shift at 0.4 V"
    expect_near [dict get $result step_mv] [expr {$step * 1e3}] 1e-6 "step"
    expect_near [dict get $result step_error_pct] 0 1e-3 "step error"
    expect_near [dict get $result range_pos_mv] [expr {31 * $step * 1e3}] 1e-5 "positive range"
    expect_near [dict get $result w4] 16 1e-3 "bit 4"
    expect_near [dict get $result weight_error_pct] 0 0.01 "weight error"
    expect_equal $reasons {} "reasons"

    # the shifts at 0.2 and 0.4 V do not enter the step
    lassign [offset_cm::figures {*}[offset_cm_fits 0 $step 2e-3 2e-3] $sums] result
    expect_near [dict get $result step_error_pct] 0 1e-3 "step with both shifts up"
}

# The worst weight error is kept whichever bit has it, and a step 3% off is a reason.
test offset_cm_worst_weight {
    set step [expr {0.598 / 1536}]
    set sums {cm03 0.3 cm02 0.3 cm04 0.3}
    foreach first {code1 code8} second {code8 code1} {
        lassign [offset_cm_fits 0 $step 0 0] trim_fits common_fits
        dict set trim_fits $first offset [expr {1.025 * [dict get $trim_fits $first code] * $step}]
        dict set trim_fits $second offset [expr {0.985 * [dict get $trim_fits $second code] * $step}]
        lassign [offset_cm::figures $trim_fits $common_fits $sums] result reasons
        expect_near [dict get $result weight_error_pct] 2.5 0.05 "worst weight with $first off most"
    }
    lassign [offset_cm_fits 0 $step 0 0] trim_fits common_fits
    dict set trim_fits code2 offset [expr {2 * 1.04 * $step}]
    lassign [offset_cm::figures $trim_fits $common_fits $sums] result reasons
    expect_near [dict get $result weight_error_pct] 4 0.1 "bit 1 4% heavy"
    if {![string match "*bit 1 weighs*" $reasons]} {
        error "reasons were: $reasons"
    }
    lassign [offset_cm::figures {*}[offset_cm_fits 0 [expr {1.03 * $step}] 0 0] $sums] result reasons
    expect_near [dict get $result step_error_pct] 3 0.01 "step 3% large"
    if {![string match "*step is*" $reasons]} {
        error "reasons were: $reasons"
    }
}

# A common-mode window that drifts shows in its own fit's residual and leaves the bits alone.
test offset_cm_fits_apart {
    set step [expr {0.598 / 1536}]
    set schedule [offset_cm::schedule]
    set text [modulator_log $schedule 0 $step]
    foreach k {61 62 63 64 65} {
        regexp -line "^x1p_$k = (\\S+)\$" $text -> level
        set text [regsub -line "^x1p_$k = .*\$" $text [format "x1p_%d = %.9e" $k [expr {$level + ($k - 61) ** 2 * 30e-6}]]]
    }
    lassign [offset_cm::fit_parts $text $schedule 1.8] trim_fits common_fits
    expect_equal [dict keys $trim_fits] {code0 code1 code2 code4 code8 code16 code31 code-31} "code windows"
    expect_equal [dict keys $common_fits] {cm03 cm02 cm04} "common-mode windows"
    if {!([dict get $common_fits cm04 input_residual] > 1e-6)} {
        error "the drifting window's residual is [dict get $common_fits cm04 input_residual]"
    }
    lassign [offset_cm::figures $trim_fits $common_fits {cm03 0.3 cm02 0.3 cm04 0.3}] result
    expect_near [dict get $result weight_error_pct] 0 0.01 "weights"
    expect_near [dict get $result resid_uv] 0 1e-3 "code windows' residual"
    if {!([dict get $result cm_resid_uv] > 1)} {
        error "cm_resid_uv is [dict get $result cm_resid_uv]"
    }
}

test offset_cm_figures_missing {
    set step [expr {0.598 / 1536}]
    lassign [offset_cm_fits 0 $step 0 0] trim_fits common_fits
    set sums {cm03 0.3 cm02 0.3 cm04 0.3}
    expect_error {offset_cm::figures $trim_fits [dict remove $common_fits cm04] $sums} "*no window cm04*"
    expect_error {offset_cm::figures $trim_fits $common_fits {cm03 0.3 cm04 0.3}} "*no window cm02*"
    expect_error {offset_cm::figures $trim_fits $common_fits {cm02 0.3 cm04 0.3}} "*no window cm03*"
    expect_error {offset_cm::figures [dict remove $trim_fits code16] $common_fits $sums} "*4 of the 5 bits*"
}

# AROUND A STAND-IN NGSPICE

test offset_cm_failed_runs {
    expect_script_failure [run_script offset_cm_bench.tcl {} [bench_environment status]] "*exited with status 1*"
    expect_script_failure [run_script offset_cm_bench.tcl {} [bench_environment empty]] "*is missing*"
    set environment [bench_environment hot]
    expect_script_failure [run_script offset_cm_bench.tcl {} $environment] "*ran at '125.000000' C, not at 27 C*"
}

# ONE CODE A DIE

# Every point of a die writes the same trim run, whatever its temperature and supply, and the
# search takes the measured offset and step with nominal bit weights.
test offset_one_code_a_die {
    set decks {}
    foreach point {trim cold hot} temp {27 -40 125} vdd {1.8 1.62 1.98} {
        set environment [bench_environment empty $point]
        dict set environment SIGNOFF_TEMP $temp
        dict set environment SIGNOFF_VDD $vdd
        expect_script_failure [run_script offset_bench.tcl {} $environment] "*is missing*"
        set folder [dict get $environment SIGNOFF_DIR]
        foreach name {offset_run1_op offset_run1} {
            lappend decks $name [string map [list $folder FOLDER] [measure::read_text [file join $folder $name.sp]]]
        }
    }
    foreach {name deck} [lrange $decks 4 end] {
        expect_equal $deck [dict get [lrange $decks 0 3] $name] "$name"
    }
    if {![regexp -line {^\.temp 27$} [lindex $decks 3]] || ![regexp -line {^\.param vdd=1\.8$} [lindex $decks 3]]} {
        error "the trim run is not at 27 C and 1.8 V"
    }

    set step [expr {1.01 * 0.598 / 1536}]
    set schedule [offset_run::schedule]
    set trim [offset_run::search_inputs [modulator_run::trim_figures [modulator_run::fit_windows [modulator_log $schedule 1.3e-3 $step] $schedule 1.8]]]
    set parameters [trim_search::parameters [trim_blocks] $trim]
    expect_near [dict get $parameters OFFSET] 1.3e-3 1e-9 "offset"
    expect_near [dict get $parameters STEP] $step 1e-9 "measured step"
    foreach bit {0 1 2 3 4} {
        if {[dict exists $parameters W$bit]} {
            error "bit $bit is given a weight [dict get $parameters W$bit], where the model's nominal one is wanted"
        }
    }
    expect_error {offset_run::search_inputs [dict replace $trim weights {1 2 4 8 16}]} "*measured bit weights*"
}
