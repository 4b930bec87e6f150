source [file join $::root scripts logic_reset.tcl]
source [file join $::root scripts logic_flow.tcl]

# TRIM SEARCH CASES

proc case_file {name text} {
    return [write_file [file join [scratch_folder] logic $name] $text]
}

test logic_cases_values {
    set path [case_file two.txt "# comment\n\nplus_1p0  1.0 0.390625 1 2 4 8 16 360 14 nearest\nminus -2.5 0.3984375 1.02 2 4 8 15.8 0 3 nearest # late comment\n"]
    set cases [logic_bench::read_cases $path]
    expect_equal [dict keys $cases] {plus_1p0 minus} "case names"
    expect_equal [logic_bench::parameters [dict get $cases plus_1p0]] [list \
        -Ptrim_sar_bench.OFFSET=1.0000000000e-03 -Ptrim_sar_bench.STEP=3.9062500000e-04 \
        -Ptrim_sar_bench.W0=1.0000000000e+00 -Ptrim_sar_bench.W1=2.0000000000e+00 \
        -Ptrim_sar_bench.W2=4.0000000000e+00 -Ptrim_sar_bench.W3=8.0000000000e+00 \
        -Ptrim_sar_bench.W4=1.6000000000e+01 -Ptrim_sar_bench.NOISE=3.6000000000e-04 \
        -Ptrim_sar_bench.SEED=14] "overrides of plus_1p0"
    set minus [logic_bench::parameters [dict get $cases minus]]
    expect_equal [lindex $minus 0] -Ptrim_sar_bench.OFFSET=-2.5000000000e-03 "negative offset"
    expect_equal [lindex $minus 2] -Ptrim_sar_bench.W0=1.0200000000e+00 "bit 0 weight"
    expect_equal [lindex $minus 6] -Ptrim_sar_bench.W4=1.5800000000e+01 "bit 4 weight"
    expect_equal [lindex $minus 7] -Ptrim_sar_bench.NOISE=0.0000000000e+00 "no noise"
}

test logic_cases_rejected {
    set good "a 1.0 0.390625 1 2 4 8 16 360 14 nearest\n"
    expect_error {logic_bench::read_cases [file join [scratch_folder] logic missing.txt]} "*no such file*"
    expect_error {logic_bench::read_cases [case_file empty.txt "# only a comment\n"]} "*no cases*"
    expect_error {logic_bench::read_cases [case_file short.txt "a 1.0 0.390625 1 2 4 8 16 360 nearest\n"]} "*line 1: 10 fields*"
    expect_error {logic_bench::read_cases [case_file garbled.txt "a 1.0x 0.390625 1 2 4 8 16 360 14 nearest\n"]} "*offset_mv is '1.0x'*"
    expect_error {logic_bench::read_cases [case_file step.txt "a 1.0 0 1 2 4 8 16 360 14 nearest\n"]} "*step_mv must be positive*"
    expect_error {logic_bench::read_cases [case_file noise.txt "a 1.0 0.390625 1 2 4 8 16 -1 14 nearest\n"]} "*noise_uv must not be negative*"
    expect_error {logic_bench::read_cases [case_file seed.txt "a 1.0 0.390625 1 2 4 8 16 360 1.5 nearest\n"]} "*seed is '1.5'*"
    expect_error {logic_bench::read_cases [case_file rule.txt "a 1.0 0.390625 1 2 4 8 16 360 14 closest\n"]} "*rule 'closest'*"
    expect_error {logic_bench::read_cases [case_file twice.txt "$good$good"]} "*line 2: case a is listed twice*"
}

test logic_cases_committed {
    set cases [logic_bench::read_cases [file join $::root tests cases trim_search.txt]]
    set offsets {}
    dict for {name case} $cases {
        lappend offsets [dict get $case offset_mv]
    }
    if {[tcl::mathfunc::min {*}$offsets] > -12 || [tcl::mathfunc::max {*}$offsets] < 12} {
        error "the cases do not reach both ends of the range: $offsets"
    }
}

# VERDICT LINES

test logic_verdict_lines {
    set verdict [logic_bench::read_verdict "VCD info\nverdict pass code -3 nearest -3 residual_uv -171.875 nearest_uv -171.875 tolerance_uv 26.979 cycles 57806 busy 0\n\$finish called"]
    expect_equal [dict get $verdict result] pass "result"
    expect_equal [dict get $verdict code] -3 "code"
    expect_equal [dict get $verdict tolerance_uv] 26.979 "tolerance"
    set verdict [logic_bench::read_verdict "verdict fail reason no_done cycles 57892"]
    expect_equal [dict get $verdict result] fail "no done"
    expect_error {logic_bench::read_verdict "\$finish called"} "*0 verdict lines*"
    expect_error {logic_bench::read_verdict "verdict pass code 1 nearest 1 residual_uv 1 nearest_uv 1 tolerance_uv 1\nverdict pass code 1 nearest 1 residual_uv 1 nearest_uv 1 tolerance_uv 1"} "*2 verdict lines*"
    expect_error {logic_bench::read_verdict "verdict maybe code 1"} "*neither pass nor fail*"
    expect_error {logic_bench::read_verdict "verdict pass code"} "*does not pair*"
    expect_error {logic_bench::read_verdict "verdict pass code -3 nearest -3 residual_uv nan nearest_uv 1 tolerance_uv 1"} "*residual_uv*"
}

# TRIM SEARCH RUNS

# An MSB 1.5 steps short makes code 16 smaller than code 15. At -14.8 steps the search keeps 16
# (residual -0.3 steps) while 15 leaves +0.2 steps, so the noiseless case must fail.
test logic_bench_counts_failures {
    set path [case_file runs.txt [join {
        "plus_1p0 1.0 0.390625 1 2 4 8 16 360 14 nearest"
        "msb_short -5.78125 0.390625 1 2 4 8 14.5 0 5 nearest"
    } \n]]
    set folder [file join [scratch_folder] logic_runs]
    file mkdir $folder
    lassign [run_script logic_bench.tcl [list --cases $path] [list SIGNOFF_DIR $folder]] status output errors
    expect_equal $status 0 "exit status ($errors)"
    expect_equal [figures $output] {failures 1} "figures"
    if {![regexp -line {^plus_1p0 +pass: code -3 } $output]} {
        error "plus_1p0 should pass with code -3: $output"
    }
    if {![regexp -line {^msb_short +fail: code \+16 } $output] || ![regexp -line {^failed cases: msb_short$} $output]} {
        error "msb_short should fail with code +16: $output"
    }
}

test logic_bench_needs_simulator {
    set path [case_file one.txt "a 1.0 0.390625 1 2 4 8 16 360 14 nearest\n"]
    set result [run_script logic_bench.tcl [list --cases $path] [list SIGNOFF_DIR [scratch_folder] PATH ""]]
    expect_script_failure $result "*iverilog*"
    set result [run_script logic_bench.tcl [list --cases [file join [scratch_folder] none.txt]] [list SIGNOFF_DIR [scratch_folder]]]
    expect_script_failure $result "*no such file*"
}

# RESET TEST

# The stand-in leaves trim unknown until start and done unknown until the first clock edge.
test logic_reset_counts_unknown_bits {
    set folder [file join [scratch_folder] logic_reset]
    file mkdir $folder
    lassign [run_script logic_reset.tcl {--rtl tests/cases/trim_sar_unreset.sv} [list SIGNOFF_DIR $folder]] status output errors
    expect_equal $status 0 "exit status ($errors)"
    expect_equal [figures $output] {unknown_outputs 7} "figures"
    if {[regexp -line {^unknown output bit 6 } $output]} {
        error "busy is reset in the stand-in, yet it was counted: $output"
    }
}

test logic_reset_lines {
    expect_equal [logic_reset::read_count "unknown output bit 7 of {done, busy, trim}\nunknown_outputs = 1\n"] 1 "count"
    expect_error {logic_reset::read_count "\$finish called"} "*0 unknown_outputs lines*"
    expect_error {logic_reset::read_count "unknown_outputs = 0\nunknown_outputs = 0"} "*2 unknown_outputs lines*"
    expect_error {logic_reset::read_count "unknown_outputs = x"} "*not a count*"
    set result [run_script logic_reset.tcl {--rtl tests/cases/no_such_rtl.sv} [list SIGNOFF_DIR [scratch_folder]]]
    expect_script_failure $result "*no such file*"
}

# FLOW REPORTS

proc flow_case {name} {
    return [file join $::root tests cases $name]
}

# Setup slack 12.35 ns on the slow corner and hold slack 0.23 ns on the fast one, each below
# the asynchronous group's
test logic_flow_slacks {
    lassign [logic_flow::read_slacks [flow_case logic_flow_finish.rpt]] setup hold
    expect_near $setup 12.35 1e-9 "setup slack"
    expect_near $hold 0.23 1e-9 "hold slack"
}

test logic_flow_worst_path {
    set met "   1.5000   slack (MET)\n"
    set violated "  -0.3000   slack (VIOLATED)\n"
    expect_near [logic_flow::path_slack "$met$violated" max] -0.3 1e-9 "met first"
    expect_near [logic_flow::path_slack "$violated$met" max] -0.3 1e-9 "violated first"
    expect_error {logic_flow::path_slack "No paths found.\n" max} "*reports no slack*"
    expect_error {logic_flow::path_slack "   0.5000   slack (VIOLATED)\n" max} "*calls a slack of 0.5000 VIOLATED*"
    expect_error {logic_flow::path_slack "   0.5x00   slack (MET)\n" max} "*not a number*"
}

test logic_flow_missing_section {
    set text [measure::read_text [flow_case logic_flow_finish.rpt]]
    foreach delay {min max} {
        set title "finish report_checks -path_delay $delay"
        set path [write_file [file join [scratch_folder] logic_flow no_$delay.rpt] [string map [list $title "finish report_checks"] $text]]
        expect_error {logic_flow::read_slacks $path} "*no section '$title'*"
    }
    expect_error {logic_flow::read_slacks [file join [scratch_folder] logic_flow none.rpt]} "*no such file*"
}

test logic_flow_route_violations {
    expect_equal [logic_flow::read_route_violations [flow_case logic_flow_route.json]] 0 "clean route"
    set text [measure::read_text [flow_case logic_flow_route.json]]
    set path [write_file [file join [scratch_folder] logic_flow dirty.json] [string map {"drc_errors\": 0" "drc_errors\": 3"} $text]]
    expect_equal [logic_flow::read_route_violations $path] 3 "three left"
    set path [write_file [file join [scratch_folder] logic_flow early.json] [string map {"drc_errors\": 0" "drc_errors_early\": 0"} $text]]
    expect_error {logic_flow::read_route_violations $path} "*has no detailedroute__route__drc_errors*"
    set path [write_file [file join [scratch_folder] logic_flow cut.json] [string range $text 0 40]]
    expect_error {logic_flow::read_route_violations $path} "*"
}

test logic_flow_corners_and_derate {
    set libraries [dict create slow $logic_flow::slow_lib fast $logic_flow::fast_lib]
    logic_flow::check_setup [flow_case logic_flow_report.log] [flow_case logic_flow_final.sdc] $libraries
    set log [measure::read_text [flow_case logic_flow_report.log]]
    set sdc [measure::read_text [flow_case logic_flow_final.sdc]]
    set one_corner [write_file [file join [scratch_folder] logic_flow one_corner.log] [string map {"-corner fast" "-corner typical"} $log]]
    expect_error {logic_flow::check_setup $one_corner [flow_case logic_flow_final.sdc] $libraries} "*no sky130_fd_sc_hd__ff_n40C_1v95.lib read for the fast corner*"
    set swapped [dict create slow $logic_flow::fast_lib fast $logic_flow::slow_lib]
    expect_error {logic_flow::check_setup [flow_case logic_flow_report.log] [flow_case logic_flow_final.sdc] $swapped} "*for the slow corner*"
    set no_late [write_file [file join [scratch_folder] logic_flow no_late.sdc] [string map {"-late 1.0500" "-late 1.0000"} $sdc]]
    expect_error {logic_flow::check_setup [flow_case logic_flow_report.log] $no_late $libraries} "*late delays by 1.05*"
    set no_early [write_file [file join [scratch_folder] logic_flow no_early.sdc] [string map {"set_timing_derate -early 0.9500\n" ""} $sdc]]
    expect_error {logic_flow::check_setup [flow_case logic_flow_report.log] $no_early $libraries} "*early delays by 0.95*"
}

test logic_flow_needs_flow {
    set result [run_script logic_flow.tcl {} [list SIGNOFF_DIR [file join [scratch_folder] logic_flow_run] FLOW_HOME [file join [scratch_folder] no_flow]]]
    expect_script_failure $result "*no Makefile*"
}
