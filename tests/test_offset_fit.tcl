# SYNTHETIC FIRST-INTEGRATOR STEPS

# x1 samples for steps gain * (offset - bit * charge_reference), with the
# offset fitted against the reference at the pin.
proc integrate {bits offset gain charge_reference {start 0.05}} {
    set samples [list $start]
    foreach bit $bits {
        lappend samples [expr {[lindex $samples end] + $gain * ($offset - $bit * $charge_reference)}]
    }
    return $samples
}

# Twenty bits with the given sum: alternating, then the first few flipped.
proc bits_with_sum {sum} {
    set bits {}
    for {set k 0} {$k < 10} {incr k} {
        lappend bits 1 -1
    }
    set flip [expr {abs($sum) / 2}]
    set index [expr {$sum > 0 ? 1 : 0}]
    for {set k 0} {$k < $flip} {incr k} {
        lset bits $index [expr {-[lindex $bits $index]}]
        incr index 2
    }
    return $bits
}

test offset_fit_sums {
    foreach sum {0 2 -2} {
        set bits [bits_with_sum $sum]
        expect_equal [tcl::mathop::+ {*}$bits] $sum "bit sum"
        foreach offset {1.3e-3 -2.7e-3} {
            set fit [measure::offset_fit [integrate $bits $offset 0.5 0.6] $bits 0.6]
            expect_near [dict get $fit offset] $offset 1e-9 "offset at sum $sum"
            expect_near [dict get $fit B] 0.3 1e-9 "B at sum $sum"
            expect_near [dict get $fit residual] 0 1e-12 "residual at sum $sum"
        }
    }
}

# A low or high a1 and a reference 0.33% low at the pin, either of which
# biases an estimate from the nominal a1 VREF when the bits do not sum to zero.
test offset_fit_gain_errors {
    foreach sum {2 -2 0} {
        set bits [bits_with_sum $sum]
        foreach gain {0.47 0.52} {
            set reference 0.598
            set fit [measure::offset_fit [integrate $bits 0.8e-3 $gain $reference] $bits $reference]
            expect_near [dict get $fit offset] 0.8e-3 1e-9 "offset at a1 = $gain, sum $sum"
            expect_near [dict get $fit A] [expr {$gain * 0.8e-3}] 1e-12 "A"
        }
    }
}

# The fit refers the offset to the reference passed, so a factor of 2 in it
# doubles the result.
test offset_fit_scales_with_reference {
    set bits [bits_with_sum 2]
    set samples [integrate $bits 1e-3 0.5 0.6]
    expect_near [dict get [measure::offset_fit $samples $bits 1.2] offset] 2e-3 1e-9 "offset at twice the reference"
}

test offset_fit_residual {
    set bits [bits_with_sum 0]
    set samples [integrate $bits 1e-3 0.5 0.6]
    lset samples 10 [expr {[lindex $samples 10] + 1e-4}]
    set fit [measure::offset_fit $samples $bits 0.6]
    if {!([dict get $fit residual] > 2e-5)} {
        error "a 0.1 mV disturbance left a residual of [dict get $fit residual]"
    }
    expect_near [dict get $fit input_residual] [expr {[dict get $fit residual] / [dict get $fit B] * 0.6}] 1e-12 "input residual"
}

# A leaky first integrator in a first-order loop: x1 loses g x1 a cycle, and y is the
# sign of x1. Windows of ten steps follow each other with their own offsets.
proc leaky_windows {offsets leak {gain 0.5} {reference 0.6} {start 0.15}} {
    set x1 $start
    set windows {}
    foreach offset $offsets {
        set samples [list $x1]
        set bits {}
        for {set n 0} {$n < 10} {incr n} {
            set bit [expr {$x1 >= 0 ? 1 : -1}]
            set x1 [expr {$x1 + $gain * ($offset - $bit * $reference) - $leak * $x1}]
            lappend bits $bit
            lappend samples $x1
        }
        lappend windows [list $samples $bits $reference]
    }
    return $windows
}

test offset_fit_leak {
    set offsets {5.9e-3 6.29e-3 -6.1e-3 17.9e-3}
    foreach leak {2e-4 -1e-4} {
        set fits [measure::offset_fit_windows [leaky_windows $offsets $leak]]
        foreach fit $fits offset $offsets {
            expect_near [dict get $fit offset] $offset 1e-8 "offset $offset with a leak of $leak"
            expect_near [dict get $fit g] $leak 1e-7 "leak"
            expect_near [dict get $fit B] 0.3 1e-8 "B"
        }
    }
}

# A leak given is used as it is: the right one gives every offset, a wrong one does not.
test offset_fit_given_leak {
    set offsets {5.9e-3 6.29e-3 -6.1e-3 17.9e-3}
    set windows [leaky_windows $offsets 2e-4]
    foreach fit [measure::offset_fit_windows $windows 2e-4] offset $offsets {
        expect_near [dict get $fit offset] $offset 1e-8 "offset $offset with the leak given"
        expect_near [dict get $fit g] 2e-4 1e-15 "leak"
        expect_near [dict get $fit residual] 0 1e-12 "residual"
    }
    set worst 0
    foreach fit [measure::offset_fit_windows $windows 0] offset $offsets {
        expect_near [dict get $fit g] 0 1e-15 "leak given as zero"
        set worst [expr {max($worst, abs([dict get $fit offset] - $offset))}]
    }
    if {!($worst > 1e-6)} {
        error "a wrong leak left every offset within $worst V"
    }
}

# Alternating bits over an even window: a reference charge 1% larger in one window leaves
# each window's A exact, in either order, and shows in the residual.
test offset_fit_given_leak_even_windows {
    set leak 3e-4
    foreach charges {{0.6 0.606} {0.606 0.6}} {
        set windows {}
        set x1 0.15
        foreach offset {1e-3 -2e-3} charge $charges {
            set samples [list $x1]
            set bits {}
            foreach bit {1 -1 1 -1} {
                set x1 [expr {$x1 + 0.5 * ($offset - $bit * $charge) - $leak * $x1}]
                lappend bits $bit
                lappend samples $x1
            }
            lappend windows [list $samples $bits 0.6]
        }
        set fits [measure::offset_fit_windows $windows $leak]
        foreach fit $fits offset {1e-3 -2e-3} {
            expect_near [dict get $fit A] [expr {0.5 * $offset}] 1e-12 "A with charges $charges"
        }
        if {!([dict get [lindex $fits 0] residual] > 1e-4)} {
            error "the reference charge's step left no residual"
        }
    }
}

test offset_fit_given_leak_garbled {
    set windows [leaky_windows {1e-3} 2e-4]
    expect_error {measure::offset_fit_windows $windows nan} "*leak*"
    set short [list [list {0.1 -0.2 0.1} {1 -1} 0.6]]
    expect_error {measure::offset_fit_windows $short 2e-4} "*at least 3 steps over 1 windows*"
}

# Windows of two steps, as the trim run's larger bits have, share B and the leak with a longer
# window, in either order.
test offset_fit_two_step_windows {
    set offsets {1.2e-3 -0.8e-3 4.1e-3}
    set windows [leaky_windows $offsets 2e-4]
    set short {}
    foreach window $windows index {0 1 2} {
        lassign $window samples bits reference
        if {$index == 0} {
            lappend short $window
        } else {
            lappend short [list [lrange $samples 0 2] [lrange $bits 0 1] $reference]
        }
    }
    foreach order [list $short [lreverse $short]] expected [list $offsets [lreverse $offsets]] {
        foreach fit [measure::offset_fit_windows $order] offset $expected {
            expect_near [dict get $fit offset] $offset 1e-7 "offset $offset from a two-step window"
            expect_near [dict get $fit B] 0.3 1e-5 "B"
        }
    }
}

# The same windows fitted one by one without the leak are off by tens of microvolts,
# which is what the shared leak removes.
test offset_fit_leak_matters {
    set windows [leaky_windows {5.9e-3 6.29e-3} 2e-4]
    set worst 0.0
    foreach window $windows offset {5.9e-3 6.29e-3} {
        lassign $window samples bits
        set drift 0.0
        foreach bit $bits x [lrange $samples 0 end-1] next [lrange $samples 1 end] {
            set drift [expr {$drift + ($next - $x) + 0.3 * $bit}]
        }
        set plain [expr {$drift / [llength $bits] / 0.3 * 0.6}]
        set worst [expr {max($worst, abs($plain - $offset))}]
    }
    if {!($worst > 10e-6)} {
        error "the leak moved a plain estimate by only $worst V"
    }
}

# Alternating bits about x1 = 0 with no drift hold no news of the leak, so the fit
# must still give the offsets and a leak near zero.
test offset_fit_leak_undetermined {
    set fits [measure::offset_fit_windows [leaky_windows {0 0 0} 0]]
    foreach fit $fits {
        expect_near [dict get $fit offset] 0 1e-9 "offset"
        expect_near [dict get $fit g] 0 1e-9 "leak"
    }
}

test offset_fit_windows_garbled {
    set windows [leaky_windows {1e-3 2e-3} 1e-4]
    lassign [lindex $windows 1] samples bits reference
    expect_error {measure::offset_fit_windows [list [lindex $windows 0] [list [lrange $samples 0 end-1] $bits $reference]]} "*one more x1 sample*"
    expect_error {measure::offset_fit_windows [list [lindex $windows 0] [list [lreplace $samples 3 3 x] $bits $reference]]} "*not a finite number*"
    expect_error {measure::offset_fit_windows [list [lindex $windows 0] [list [lrange $samples 0 1] [lrange $bits 0 0] $reference]]} "*at least two steps a window*"
    expect_error {measure::offset_fit_windows [list [list [lrange $samples 0 2] [lrange $bits 0 1] $reference]]} "*at least 4 steps over 1 windows*"
    expect_error {measure::offset_fit_windows {}} "*at least one window*"
}

# FAILURES

test offset_fit_constant_bits {
    set bits [lrepeat 20 1]
    expect_error {measure::offset_fit [integrate $bits 1e-3 0.5 0.6] $bits 0.6} "*constant*"
    set bits [lrepeat 20 -1]
    expect_error {measure::offset_fit [integrate $bits 1e-3 0.5 0.6] $bits 0.6} "*constant*"
}

test offset_fit_missing_samples {
    set bits [bits_with_sum 0]
    set samples [integrate $bits 1e-3 0.5 0.6]
    expect_error {measure::offset_fit [lrange $samples 0 end-1] $bits 0.6} "*one more x1 sample*"
    expect_error {measure::offset_fit [lreplace $samples 5 5 ""] $bits 0.6} "*not a finite number*"
    expect_error {measure::offset_fit [lreplace $samples 5 5 nan] $bits 0.6} "*not a finite number*"
}

test offset_fit_garbled_bits {
    set bits [bits_with_sum 0]
    set samples [integrate $bits 1e-3 0.5 0.6]
    expect_error {measure::offset_fit $samples [lreplace $bits 3 3 0] 0.6} "*not -1 or +1*"
    expect_error {measure::offset_fit $samples $bits 0} "*not positive*"
}

# Steps that rise with the bit mean a swapped DAC or a swapped sign.
test offset_fit_wrong_sign {
    set bits [bits_with_sum 0]
    expect_error {measure::offset_fit [integrate $bits 1e-3 0.5 -0.6] $bits 0.6} "*wrong*"
}
