# IDEAL GM WITH THE FIRST INTEGRATOR CAPACITORS

# G = -L with L = beta (s Cf - gm) / (s (Co + Cf)) and beta = Cf / (Cf + Ci + Cp),
# the loop with both summing nodes driven, which keeps the feedforward through Cf.
proc ideal_loop {ci cp cf co gm frequencies} {
    set beta [expr {$cf / ($cf + $ci + $cp)}]
    set gains {}
    foreach frequency $frequencies {
        set w [expr {2 * acos(-1) * $frequency}]
        # -beta (j w Cf - gm) / (j w (Co + Cf))
        set real [expr {-$beta * $cf / ($co + $cf)}]
        set imaginary [expr {-$beta * $gm / ($w * ($co + $cf))}]
        lappend gains [list $real $imaginary]
    }
    return $gains
}

proc decades {low high per_decade} {
    set frequencies {}
    set count [expr {int(round(log10($high / $low) * $per_decade))}]
    for {set k 0} {$k <= $count} {incr k} {
        lappend frequencies [expr {$low * 10 ** (double($k) / $per_decade)}]
    }
    return $frequencies
}

# Phase margin 90 - atan(w Cf / gm) at the crossover, solved by hand.
proc ideal_margin {ci cp cf co gm} {
    set beta [expr {$cf / ($cf + $ci + $cp)}]
    set ratio [expr {($co + $cf) / ($beta * $cf)}]
    set x [expr {1 / sqrt($ratio * $ratio - 1)}]
    set w [expr {$x * $gm / $cf}]
    return [list [expr {90 - atan($x) * 180 / acos(-1)}] [expr {$w / (2 * acos(-1))}]]
}

test loop_ideal_phase2 {
    set frequencies [decades 1e3 1e11 40]
    set margin [measure::loop_margin $frequencies [ideal_loop 1.0e-12 0.55e-12 2.0e-12 2.5e-12 560e-6 $frequencies]]
    lassign [ideal_margin 1.0e-12 0.55e-12 2.0e-12 2.5e-12 560e-6] expected crossover
    expect_near $expected 75.5 0.05 "hand value"
    expect_near [dict get $margin pm_deg] $expected 0.02 "phase-2 margin"
    expect_near [dict get $margin fc_hz] $crossover [expr {0.002 * $crossover}] "phase-2 crossover"
    expect_equal [dict get $margin gm_db] "" "gain margin"
}

test loop_ideal_phase1 {
    set frequencies [decades 1e3 1e11 40]
    set margin [measure::loop_margin $frequencies [ideal_loop 0 0.55e-12 2.0e-12 2.75e-12 560e-6 $frequencies]]
    lassign [ideal_margin 0 0.55e-12 2.0e-12 2.75e-12 560e-6] expected crossover
    expect_near $expected 70.7 0.05 "hand value"
    expect_near [dict get $margin pm_deg] $expected 0.02 "phase-1 margin"
    expect_near [dict get $margin fc_hz] $crossover [expr {0.002 * $crossover}] "phase-1 crossover"
}

# OTHER LOOPS

# K / (s (1 + s/p)^2): a return ratio with two non-dominant poles.
proc pole_loop {gain pole frequencies {poles 2}} {
    set gains {}
    foreach frequency $frequencies {
        set w [expr {2 * acos(-1) * $frequency}]
        set real 0.0
        set imaginary [expr {-$gain / $w}]
        for {set k 0} {$k < $poles} {incr k} {
            set a 1.0
            set b [expr {$w / $pole}]
            set denominator [expr {$a * $a + $b * $b}]
            set next_real [expr {($real * $a + $imaginary * $b) / $denominator}]
            set imaginary [expr {($imaginary * $a - $real * $b) / $denominator}]
            set real $next_real
        }
        lappend gains [list $real $imaginary]
    }
    return $gains
}

# With K = p/4 the crossover is near p/4, and the margin follows 90 - 2 atan.
test loop_non_dominant_poles {
    set frequencies [decades 1e3 1e11 50]
    set pole [expr {2 * acos(-1) * 100e6}]
    set margin [measure::loop_margin $frequencies [pole_loop [expr {$pole / 4}] $pole $frequencies]]
    set w [expr {2 * acos(-1) * [dict get $margin fc_hz]}]
    expect_near [dict get $margin pm_deg] [expr {90 - 2 * atan($w / $pole) * 180 / acos(-1)}] 0.05 "margin"
    if {!([dict get $margin pm_deg] > 50 && [dict get $margin pm_deg] < 65)} {
        error "margin [dict get $margin pm_deg] is not about 60 degrees"
    }
    expect_near [dict get $margin f180_hz] 100e6 1e6 "phase crossover at the pole"
    expect_near [dict get $margin gm_db] [expr {20 * log10(2.0 / 0.25)}] 0.1 "gain margin"
}

# Three poles and a crossover past -180: the phase must be unwrapped to give
# a negative margin, never one above 180.
test loop_unwrapped_negative_margin {
    set frequencies [decades 1e3 1e11 50]
    set pole [expr {2 * acos(-1) * 1e6}]
    set margin [measure::loop_margin $frequencies [pole_loop [expr {$pole * 20}] $pole $frequencies 3]]
    if {!([dict get $margin pm_deg] < 0)} {
        error "margin is [dict get $margin pm_deg], expected negative"
    }
    expect_near [dict get $margin f180_hz] [expr {1e6 / sqrt(3)}] 0.01e6 "phase crossover"
}

# FAILURES

test loop_starts_below_one {
    set frequencies [decades 1e9 1e11 10]
    expect_error {measure::loop_margin $frequencies [ideal_loop 1.0e-12 0.55e-12 2.0e-12 2.5e-12 560e-6 $frequencies]} "*starts at or below 1*"
}

test loop_never_crosses {
    set frequencies [decades 1e3 1e6 10]
    expect_error {measure::loop_margin $frequencies [ideal_loop 1.0e-12 0.55e-12 2.0e-12 2.5e-12 560e-6 $frequencies]} "*never falls through 1*"
}

test loop_garbled {
    expect_error {measure::loop_margin {1e3 1e4} {{10 0}}} "*2 frequencies and 1 gains*"
    expect_error {measure::loop_margin {1e4 1e3} {{10 0} {1 0}}} "*rising*"
    expect_error {measure::loop_margin {1e3 1e4} {{10 0} {nan 0}}} "*not a finite number*"
    expect_error {measure::loop_margin {1e3 1e4} {{10 0} 0.1}} "*not a complex pair*"
}
