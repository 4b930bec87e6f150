source [file join $::root scripts trim_search.tcl]

# SEARCH ON THE MODEL

# The trim adds code times the step, so a positive offset needs a negative code, and a step
# twice as large needs about half the code.
test trim_search_known_codes {
    set folder [scratch_folder]
    expect_equal [trim_search::code $folder plus {offset0 2.0e-3 step 0.390625e-3 weights {}}] -5 "code for +2 mV"
    expect_equal [trim_search::code $folder minus {offset0 -1.0e-3 step 0.390625e-3 weights {1 2 4 8 16}}] 3 "code for -1 mV"
    expect_equal [trim_search::code $folder coarse {offset0 2.0e-3 step 0.78125e-3 weights {}}] -3 "code for a doubled step"
}

# Measured weights go to the testbench as they are, and unmeasured ones are nominal.
test trim_search_case {
    set case [trim_search::case {offset0 -1.5e-3 step 0.39e-3 weights {1.01 2 4.02 8 15.9}}]
    expect_near [dict get $case offset_mv] -1.5 1e-12 "offset"
    expect_near [dict get $case step_mv] 0.39 1e-12 "step"
    expect_near [dict get $case w0] 1.01 1e-12 "bit 0"
    expect_near [dict get $case w4] 15.9 1e-12 "bit 4"
    set case [trim_search::case {offset0 1e-3 step 0.39e-3 weights {}}]
    expect_equal [lmap bit {0 1 2 3 4} {dict get $case w$bit}] {1 2 4 8 16} "nominal weights"
}

test trim_search_garbled {
    expect_error {trim_search::case {offset0 1e-3 weights {}}} "*no step*"
    expect_error {trim_search::case {offset0 x step 0.39e-3 weights {}}} "*not a finite number*"
    expect_error {trim_search::case {offset0 1e-3 step -0.39e-3 weights {}}} "*not positive*"
    expect_error {trim_search::case {offset0 1e-3 step 0.39e-3 weights {1 2 4}}} "*3 bit weights*"
}
