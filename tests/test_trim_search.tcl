source [file join $::root scripts trim_search.tcl]

# SEARCH ON THE MODEL

# The trim adds code times the step, so a positive offset needs a negative code, and a step
# twice as large needs about half the code. With bit 4 at 18 steps, 16 steps of offset need
# code -15 (1 step left) rather than -16 (2 steps over).
test trim_search_known_codes {
    set folder [scratch_folder]
    set noise {NOISE 360e-6 SEED 1}
    expect_equal [trim_search::search $folder plus [dict merge $noise {OFFSET 2.0e-3 STEP 0.390625e-3}]] -5 "code for +2 mV"
    expect_equal [trim_search::search $folder minus [dict merge $noise {OFFSET -1.0e-3 STEP 0.390625e-3}]] 3 "code for -1 mV"
    expect_equal [trim_search::search $folder coarse [dict merge $noise {OFFSET 2.0e-3 STEP 0.78125e-3}]] -3 "code for a doubled step"
    expect_equal [trim_search::search $folder heavy_msb [dict merge $noise {OFFSET 6.25e-3 STEP 0.390625e-3 W4 18}]] -15 "code with bit 4 at 18 steps"
}

# Block-run figures as model_run::blocks gives them
proc trim_blocks {} {
    return [dict create \
        ota [dict create 1 [dict create gain 2000.0 limit 0.82] 2 [dict create gain 1500.0 limit 0.86]] \
        comparator [dict create offset 4e-3 hysteresis 0] \
        stage [dict create reference 0.597 scale1 0.49 settle1 1e-4 scale2 0.48 settle2 2e-4] \
        noise [dict create inband 30e-6 osr 128 sample 340e-6]]
}

# The whole model of the blocks, and the die's own offset, step and weights
test trim_search_parameters {
    set parameters [trim_search::parameters [trim_blocks] {offset0 -1.5e-3 step 0.39e-3 weights {1.01 2 4.02 8 15.9}}]
    expect_near [dict get $parameters OFFSET] -1.5e-3 1e-15 "offset"
    expect_near [dict get $parameters STEP] 0.39e-3 1e-15 "step"
    expect_near [dict get $parameters W0] 1.01 1e-12 "bit 0"
    expect_near [dict get $parameters W4] 15.9 1e-12 "bit 4"
    expect_near [dict get $parameters NOISE] 340e-6 1e-15 "noise"
    expect_near [dict get $parameters COMPARATOR_OFFSET] 4e-3 1e-15 "comparator offset"
    expect_near [dict get $parameters X1_LIMIT] 0.82 1e-12 "x1 swing"
    expect_near [dict get $parameters GAIN2] 1500 1e-9 "OTA2 gain"
    expect_near [dict get $parameters VREF] 0.597 1e-12 "reference"
    if {!([dict get $parameters A1] > 0.49)} {
        error "a1 [dict get $parameters A1] does not undo the gain and settling of a 0.49 step"
    }
    set parameters [trim_search::parameters [trim_blocks] {offset0 1e-3 step 0.39e-3 weights {}}]
    foreach bit {0 1 2 3 4} {
        if {[dict exists $parameters W$bit]} {
            error "unmeasured bit $bit is given a weight"
        }
    }
}

test trim_search_garbled {
    set blocks [trim_blocks]
    expect_error {trim_search::parameters $blocks {offset0 1e-3 weights {}}} "*no step*"
    expect_error {trim_search::parameters $blocks {offset0 x step 0.39e-3 weights {}}} "*not a finite number*"
    expect_error {trim_search::parameters $blocks {offset0 1e-3 step -0.39e-3 weights {}}} "*not positive*"
    expect_error {trim_search::parameters $blocks {offset0 1e-3 step 0.39e-3 weights {1 2 4}}} "*3 bit weights*"
    expect_error {trim_search::parameters [dict remove $blocks noise] {offset0 1e-3 step 0.39e-3 weights {}}} "*no noise*"
    expect_error {trim_search::search [scratch_folder] nan {OFFSET nan STEP 0.39e-3}} "*OFFSET*"
}

# The block runs for the search are at the trim's 27 C and 1.8 V, whatever the point's, with
# the point's process, in a folder of their own.
test trim_search_point {
    set base [file join [scratch_folder] point]
    file mkdir $base
    set point [dict create folder $base header /corner/ss.spice temp 125 vdd 1.62 netlist {/a.spice /b.spice}]
    set search [trim_search::trim_point $point dc_search]
    expect_equal [dict get $search temp] 27 "temperature"
    expect_equal [dict get $search vdd] 1.8 "supply"
    expect_equal [dict get $search header] /corner/ss.spice "header"
    expect_equal [dict get $search netlist] {/a.spice /b.spice} "netlists"
    expect_equal [dict get $search folder] [file join $base dc_search] "folder"
    if {![file isdirectory [file join $base dc_search]]} {
        error "the search folder was not made"
    }
}
