# SYNTHETIC WAVEFORMS

# v = base + size (1 - exp(-(t - start)/tau)) after start, sampled every step.
proc exponential {start stop base size tau {step 0.1e-9} {from 0}} {
    set times {}
    set values {}
    for {set k 0} {$from + $k * $step <= $stop + 1e-15} {incr k} {
        set time [expr {$from + $k * $step}]
        lappend times $time
        if {$time <= $start} {
            lappend values $base
        } else {
            lappend values [expr {$base + $size * (1 - exp(-($time - $start) / $tau))}]
        }
    }
    return [list $times $values]
}

# Against v(stop): size (exp(-x/tau) - exp(-T/tau)) = tol.
proc expected_settle {size tau span tolerance} {
    return [expr {-$tau * log($tolerance / abs($size) + exp(-$span / $tau))}]
}

test settle_exponential {
    lassign [exponential 250e-9 480e-9 0.1 0.6 20e-9] times values
    set settle [measure::settle_time $times $values 250e-9 480e-9 0.6e-3]
    expect_near $settle [expected_settle 0.6 20e-9 230e-9 0.6e-3] 0.05e-9 "rising step"
    lassign [exponential 250e-9 480e-9 0.1 -0.6 20e-9] times values
    set settle [measure::settle_time $times $values 250e-9 480e-9 0.6e-3]
    expect_near $settle [expected_settle 0.6 20e-9 230e-9 0.6e-3] 0.05e-9 "falling step"
}

# A faster step must settle sooner, and the time counts from the edge.
test settle_scales_with_tau {
    lassign [exponential 250e-9 480e-9 0 0.6 10e-9] times values
    set fast [measure::settle_time $times $values 250e-9 480e-9 0.6e-3]
    expect_near $fast [expected_settle 0.6 10e-9 230e-9 0.6e-3] 0.05e-9 "tau 10 ns"
    expect_near $fast 69.08e-9 0.1e-9 "ten ln(1000) ns"
}

# Excursions before the edge are outside the window and do not count.
test settle_ignores_before_edge {
    lassign [exponential 250e-9 480e-9 0 0.6 10e-9] times values
    lset values 2000 5.0
    set settle [measure::settle_time $times $values 250e-9 480e-9 0.6e-3]
    expect_near $settle [expected_settle 0.6 10e-9 230e-9 0.6e-3] 0.05e-9 "with a spike at 200 ns"
}

# Ringing that last leaves the band below the settled value.
test settle_ringing {
    set times {}
    set values {}
    for {set k 0} {$k <= 2300} {incr k} {
        set time [expr {$k * 0.1e-9}]
        lappend times $time
        lappend values [expr {0.6 * (1 - exp(-$time / 30e-9) * cos($time / 10e-9))}]
    }
    set settle [measure::settle_time $times $values 0 230e-9 1e-3]
    set final [lindex $values end]
    set last -1
    foreach time $times value $values {
        if {abs($value - $final) > 1e-3} {
            set last $time
        }
    }
    if {!($settle > $last && $settle < $last + 0.1e-9)} {
        error "ringing settles at $settle, the last sample outside is at $last"
    }
}

# The settled value is interpolated at the end of the phase.
test settle_window_between_samples {
    lassign [exponential 250e-9 500e-9 0 0.6 10e-9 1e-9] times values
    set settle [measure::settle_time $times $values 250.5e-9 480.5e-9 0.6e-3]
    expect_near $settle [expr {[expected_settle 0.6 10e-9 230.5e-9 0.6e-3] - 0.5e-9}] 0.3e-9 "coarse samples"
}

# FAILURES

test settle_not_covered {
    lassign [exponential 250e-9 480e-9 0 0.6 10e-9 0.1e-9 100e-9] times values
    expect_error {measure::settle_time $times $values 250e-9 490e-9 0.6e-3} "*outside the waveform*"
    expect_error {measure::settle_time $times $values 50e-9 480e-9 0.6e-3} "*outside the waveform*"
}

test settle_no_step {
    lassign [exponential 250e-9 480e-9 0.3 0.0 10e-9] times values
    expect_error {measure::settle_time $times $values 250e-9 480e-9 0.6e-3} "*never leaves the band*"
}

test settle_garbled_waveform {
    expect_error {measure::settle_time {0 1e-9 2e-9} {0 nan 1} 0 2e-9 1e-3} "*not a finite number*"
    expect_error {measure::settle_time {0 2e-9 1e-9} {0 1 1} 0 2e-9 1e-3} "*goes back*"
    expect_error {measure::settle_time {0 1e-9 2e-9} {0 1} 0 2e-9 1e-3} "*3 times and 2 values*"
    expect_error {measure::settle_time {0 1e-9 2e-9} {0 1 1} 2e-9 1e-9 1e-3} "*before its start*"
}

# PEAK TO PEAK

# A ramp of 1 V/us read over 100 ns is 100 mV, the window's ends interpolated, and a spike
# inside the window counts whichever way it points
test peak_to_peak_ramp {
    set times {}
    set values {}
    for {set k 0} {$k <= 100} {incr k} {
        lappend times [expr {$k * 10e-9}]
        lappend values [expr {$k * 10e-3}]
    }
    expect_near [measure::peak_to_peak $times $values 305e-9 405e-9] 0.1 1e-12 "ramp over 100 ns"
    lset values 35 0.0
    expect_near [measure::peak_to_peak $times $values 305e-9 405e-9] 0.405 1e-12 "with a dip to zero"
    lset values 35 0.35
    lset values 36 2.0
    expect_near [measure::peak_to_peak $times $values 305e-9 405e-9] [expr {2.0 - 0.305}] 1e-12 "with a spike to 2 V"
}

test peak_to_peak_failures {
    expect_error {measure::peak_to_peak {0 1e-9 2e-9} {0 1 1} 2e-9 1e-9} "*before its start*"
    expect_error {measure::peak_to_peak {0 1e-9 2e-9} {0 nan 1} 0 2e-9} "*not a finite number*"
    expect_error {measure::peak_to_peak {0 1e-9 2e-9} {0 1 1} 0 3e-9} "*outside the waveform*"
}
