# COMPARATOR DECISIONS AGAINST x2

test decisions_known_count {
    set states {0.1 -0.2 0.3 0.003 -0.004 -0.05}
    expect_equal [measure::wrong_decisions $states {1 -1 1 -1 1 1} 5e-3] 1 "one wrong"
    expect_equal [measure::wrong_decisions $states {-1 1 -1 1 -1 -1} 5e-3] 3 "bits swapped"
    expect_equal [measure::wrong_decisions $states {1 -1 1 1 -1 -1} 5e-3] 0 "all right"
}

# Decisions within the threshold count only when the threshold is below them.
test decisions_threshold {
    set states {4e-3 -4e-3 6e-3}
    set bits {-1 1 -1}
    expect_equal [measure::wrong_decisions $states $bits 5e-3] 1 "at 5 mV"
    expect_equal [measure::wrong_decisions $states $bits 1e-3] 3 "at 1 mV"
    expect_equal [measure::wrong_decisions $states $bits 10e-3] 0 "at 10 mV"
}

test decisions_garbled {
    expect_error {measure::wrong_decisions {0.1 0.2} {1} 5e-3} "*2 x2 values and 1 decisions*"
    expect_error {measure::wrong_decisions {0.1 nan} {1 1} 5e-3} "*not a finite number*"
    expect_error {measure::wrong_decisions {} {} 5e-3} "*no values*"
    expect_error {measure::wrong_decisions {0.1 0.2} {1 0} 5e-3} "*not -1 or +1*"
    expect_error {measure::wrong_decisions {0.1 0.2} {1 1} -1e-3} "*negative*"
    expect_error {measure::wrong_decisions {0.1 0.2} {1 1} x} "*not a finite number*"
}
