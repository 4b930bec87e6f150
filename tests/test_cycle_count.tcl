source [file join $::root scripts cycle_count.tcl]

set cycle_runs [file join $::root tests cases cycle_runs]

# KNOWN COUNTS

# settle 9 and supply 30 cycles of 500 ns, the offset bench's own 43, the planted fault's rerun
# of settle 9 more, and nothing for the phase generator and the logic bench
test cycle_count_known_tree {
    set totals [cycle_count::count [file join $::cycle_runs dsm2]]
    expect_equal [dict get $totals settle] 9 "settle"
    expect_equal [dict get $totals supply] 30 "supply"
    expect_equal [dict get $totals offset] 43 "offset"
    expect_equal [dict get $totals "settle (slow_delayed_phase)"] 9 "settle under the fault"
    expect_equal [dict get $totals phase_gen] 0 "phase generator"
    expect_equal [dict get $totals logic_bench] 0 "logic bench"
    set total 0
    dict for {bench cycles} $totals {incr total $cycles}
    expect_equal $total 91 "total"
}

test cycle_count_transients {
    set stage "xdut VDD 0 a b modulator\n"
    expect_equal [cycle_count::deck_cycles "$stage.tran 1n 20u 0 2n uic\n"] 40 "20 us"
    expect_equal [cycle_count::deck_cycles "$stage.tran 1n 1.234e-05 0 1e-08\n"] 25 "12.34 us, rounded up"
    expect_equal [cycle_count::deck_cycles "$stage.TRAN 1n 0.5us\n"] 1 "one cycle in upper case with a unit"
    expect_equal [cycle_count::deck_cycles "* modulator\n.include modulator.spice\n.tran 1n 20u\n"] 0 "modulator only named"
    expect_equal [cycle_count::deck_cycles "xi1 a b\n+ c integrator1\n.tran 1n 1u\n"] 2 "instance on a continuation"
}

test cycle_count_numbers {
    expect_near [cycle_count::spice_number 4.49u] 4.49e-6 1e-18 "4.49u"
    expect_near [cycle_count::spice_number 2MEG] 2e6 1e-6 "2MEG"
    expect_near [cycle_count::spice_number 3m] 3e-3 1e-15 "3m"
    expect_near [cycle_count::spice_number 1e-6] 1e-6 1e-18 "1e-6"
    expect_error {cycle_count::spice_number 4.49x} "*not a SPICE number*"
}

# GARBLED OR MISSING

test cycle_count_garbled {
    set stage "xdut VDD 0 a b integrator_stage\n"
    expect_error {cycle_count::deck_cycles "$stage.end\n"} "*0 .tran lines*"
    expect_error {cycle_count::deck_cycles "$stage.tran 1n abc\n"} "*not a SPICE number*"
    expect_error {cycle_count::deck_cycles "$stage.tran 1n 0\n"} "*stops at 0*"
    expect_error {cycle_count::command_cycles "after_mv = 0.1\n"} "*0 cycles_run lines*"
    expect_error {cycle_count::command_cycles "cycles_run = 12\ncycles_run = 12\n"} "*2 cycles_run lines*"
    expect_error {cycle_count::command_cycles "cycles_run = many\n"} "*not a count*"
}

test cycle_count_missing {
    set folder [file join [scratch_folder] cycle_missing]
    expect_error {cycle_count::count $folder} "*is not a folder*"
    file mkdir [file join $folder empty]
    expect_error {cycle_count::count [file join $folder empty]} "*no run folder*"

    # a command bench that simulated the stage but printed no count
    set run [file join $folder silent spec offset tt]
    write_file [file join $run command.log] "after_mv = 0.1\n"
    write_file [file join $run offset_run1.sp] "xdut a b integrator_stage\n.tran 1n 10u\n"
    expect_error {cycle_count::count [file join $folder silent]} "*prints no cycles_run*"

    lassign [run_script cycle_count.tcl [list [file join $folder nowhere]] {}] status output errors
    if {$status == 0 || [string match "*simulated cycles*" $output]} {
        error "a missing folder gave status $status and '$output'"
    }
}

test cycle_count_script {
    lassign [run_script cycle_count.tcl [list [file join $::cycle_runs dsm2]] {}] status output errors
    expect_equal $status 0 "status ($errors)"
    if {![regexp -line {^simulated cycles = 91$} $output]} {
        error "the script printed '$output'"
    }
}
