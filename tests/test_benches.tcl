source [file join $::root scripts dc_bench.tcl]
source [file join $::root scripts offset_cm_bench.tcl]

# SYNTHETIC MODULATOR LOGS

# The second-order loop with shorted inputs, an offset of offset0 plus code
# times the step, written as the measures of a run with this schedule.
proc modulator_log {schedule offset0 step {a1 0.5} {reference 0.598} {vdd 1.8}} {
    set x1 0.01
    set x2 -0.02
    set cycle 0
    set lines {"Doing analysis at TEMP = 27.000000 and TNOM = 27.000000"}
    lappend lines [format "vdd_pin = %.6e" $vdd]
    set index 0
    foreach window $schedule {
        lassign $window name code count
        lappend lines [format "vref_w%d = %.6e" $index $reference]
        for {set k 0} {$k < $count} {incr k} {
            set y [expr {$x2 >= 0 ? 1 : -1}]
            lappend lines [format "x1p_%d = %.9e" $cycle [expr {0.9 + $x1 / 2}]]
            lappend lines [format "x1n_%d = %.9e" $cycle [expr {0.9 - $x1 / 2}]]
            lappend lines [format "y_%d = %.6e" $cycle [expr {$y > 0 ? $vdd - 0.001 : 0.001}]]
            set offset [expr {$offset0 + $code * $step}]
            set next [expr {$x1 + $a1 * ($offset - $y * $reference)}]
            set x2 [expr {$x2 + 0.5 * ($x1 - $y * $reference)}]
            set x1 $next
            incr cycle
        }
        incr index
    }
    lappend lines [format "x1p_%d = %.9e" $cycle [expr {0.9 + $x1 / 2}]]
    lappend lines [format "x1n_%d = %.9e" $cycle [expr {0.9 - $x1 / 2}]]
    return [join $lines \n]
}

# Every bit alone: the offset_cm run without its windows at other common modes
proc full_schedule {} {
    return [lsearch -all -inline -not -index 0 -glob [offset_cm::schedule] cm*]
}

proc short_schedule {} {
    return [offset_run::schedule]
}

test bench_trim_figures {
    set schedule [full_schedule]
    set step [expr {0.598 / 1536}]
    set trim [modulator_run::trim_figures [modulator_run::fit_windows [modulator_log $schedule 2.1e-3 $step] $schedule 1.8]]
    expect_near [dict get $trim offset0] 2.1e-3 1e-9 "offset0"
    expect_near [dict get $trim step] $step 1e-9 "step"
    foreach weight [dict get $trim weights] expected {1 2 4 8 16} {
        expect_near $weight $expected 1e-4 "weight $expected"
    }
    expect_near [dict get $trim range_pos] [expr {31 * $step}] 1e-8 "positive range"
    expect_near [dict get $trim range_neg] [expr {31 * $step}] 1e-8 "negative range"
    expect_equal [dict get $trim code] -5 "code for 2.1 mV"
    expect_equal [modulator_run::trim_reasons $trim] {} "reasons"
}

# The trim bit of 16 units does nothing, so every code above 15 falls short.
test bench_dead_top_bit {
    set schedule [full_schedule]
    set step [expr {0.598 / 1536}]
    set text [modulator_log $schedule -1.0e-3 $step]
    set fits [modulator_run::fit_windows $text $schedule 1.8]
    foreach name {code16 code31 code-31} code {0 15 -15} {
        set fit [dict get $fits $name]
        dict set fit offset [expr {-1.0e-3 + $code * $step}]
        dict set fits $name $fit
    }
    set reasons [modulator_run::trim_reasons [modulator_run::trim_figures $fits]]
    if {![string match "*bit 4 weighs*" $reasons] || ![string match "*positive range*" $reasons] || ![string match "*negative range*" $reasons]} {
        error "reasons were: $reasons"
    }
}

test bench_wrong_step {
    set schedule [full_schedule]
    set step [expr {1.03 * 0.598 / 1536}]
    set trim [modulator_run::trim_figures [modulator_run::fit_windows [modulator_log $schedule 0.4e-3 $step] $schedule 1.8]]
    expect_equal [llength [modulator_run::trim_reasons $trim]] 1 "reason count"
    if {![string match "*step is*" [modulator_run::trim_reasons $trim]]} {
        error "reasons were: [modulator_run::trim_reasons $trim]"
    }
    set trim [modulator_run::trim_figures [modulator_run::fit_windows [modulator_log $schedule 0.4e-3 [expr {0.97 * 0.598 / 1536}]] $schedule 1.8]]
    if {![string match "*step is*" [modulator_run::trim_reasons $trim]]} {
        error "a step 3% low passed"
    }
}

# Code 0 and +-31 alone give the code, the step and both ranges, and no weights.
test bench_short_trim {
    set schedule [short_schedule]
    set step [expr {0.598 / 1536}]
    foreach offset {2.1e-3 -3.3e-3} code {-5 8} {
        set trim [modulator_run::trim_figures [modulator_run::fit_windows [modulator_log $schedule $offset $step] $schedule 1.8]]
        expect_near [dict get $trim offset0] $offset 1e-9 "offset0"
        expect_near [dict get $trim step] $step 1e-9 "step"
        expect_equal [dict get $trim weights] {} "weights"
        expect_equal [dict get $trim code] $code "code for $offset V"
        expect_equal [modulator_run::trim_reasons $trim] {} "reasons"
    }
}

# With code 0 and +-31 alone, a dead top bit still shows in both ranges and the step.
test bench_short_dead_top_bit {
    set schedule [short_schedule]
    set step [expr {0.598 / 1536}]
    set fits [modulator_run::fit_windows [modulator_log $schedule 0.5e-3 $step] $schedule 1.8]
    foreach name {code31 code-31} code {15 -15} {
        dict set fits $name offset [expr {0.5e-3 + $code * $step}]
    }
    set reasons [modulator_run::trim_reasons [modulator_run::trim_figures $fits]]
    foreach pattern {"*positive range*" "*negative range*" "*step is*"} {
        if {![string match $pattern $reasons]} {
            error "reasons were: $reasons"
        }
    }
}

test bench_trim_windows_missing {
    set schedule [full_schedule]
    set fits [modulator_run::fit_windows [modulator_log $schedule 0 [expr {0.598 / 1536}]] $schedule 1.8]
    expect_error {modulator_run::trim_figures [dict remove $fits code-31]} "*no window code-31*"
    expect_error {modulator_run::trim_figures [dict remove $fits code4]} "*4 of the 5 bits*"
}

# The worst residual is kept whichever window has it.
test bench_worst_residual {
    set schedule [full_schedule]
    set fits [modulator_run::fit_windows [modulator_log $schedule 0 [expr {0.598 / 1536}]] $schedule 1.8]
    foreach first {code1 code8} second {code8 code1} {
        set trial $fits
        dict set trial $first input_residual 5e-6
        dict set trial $second input_residual 2e-6
        expect_near [dict get [modulator_run::trim_figures $trial] residual] 5e-6 1e-12 "residual with $first worst"
    }
}

test bench_missing_measure {
    set schedule [full_schedule]
    set text [modulator_log $schedule 0 [expr {0.598 / 1536}]]
    set text [regsub -line {^x1n_20 = .*$} $text {}]
    expect_error {modulator_run::fit_windows $text $schedule 1.8} "*x1n_20 is missing*"
}

test bench_unresolved_latch {
    set schedule [full_schedule]
    set text [modulator_log $schedule 0 [expr {0.598 / 1536}]]
    set text [regsub -line {^y_20 = .*$} $text {y_20 = 9.0e-01}]
    expect_error {modulator_run::fit_windows $text $schedule 1.8} "*neither high nor low*"
}

# DECKS

test bench_trim_pins {
    set lines [split [modulator_run::trim_sources {{settle 0 10} {code0 0 20} {code1 1 10} {code-31 -31 10}} 1.8] \n]
    expect_equal [lindex $lines 0] "vtrim5 trim5_source 0 pwl(0 0 2.005000e-05 0 2.005200e-05 1.8)" "sign pin"
    expect_equal [lindex $lines 1] "rtrim5 trim5_source trim5 1k" "sign resistor"
    expect_equal [lindex $lines 10] "vtrim0 trim0_source 0 pwl(0 0 1.505000e-05 0 1.505200e-05 1.8)" "bit 0 pin"
    expect_equal [lindex $lines 2] "vtrim4 trim4_source 0 pwl(0 0 2.005000e-05 0 2.005200e-05 1.8)" "bit 4 pin"
}

test bench_deck_overrides {
    set cells [write_file [file join [scratch_folder] cells.spice] ".subckt ota_folded1 a b\n.ends\n"]
    set point [dict create folder [scratch_folder] header /header.spice temp 125 vdd 1.62 netlist [list $cells]]
    set schedule [full_schedule]
    set cycles [modulator_run::schedule_cycles $schedule]
    set deck [modulator_run::deck "title" $point 27 1.8 0 $schedule {circuit integrator max_step 7e-9 reltol 2e-4 trtol 7} {vbn 0.62 vcmo 0.91 vrefmid 0.298}]
    set lines [split $deck \n]
    expect_equal [lrange $lines 0 6] [list {* title} {.include "/header.spice"} {.option reltol=2e-4} {.option trtol=7} {.temp 27} {.param vdd=1.8} ".include \"$cells\""] "deck head"
    set measured 0
    set samples 0
    foreach window $schedule {
        if {[lindex $window 0] ne "settle"} {
            incr measured [lindex $window 2]
            incr samples [expr {[lindex $window 2] + 1}]
        }
    }
    expect_equal [llength [regexp -all -inline -line {^\.meas tran x1p_\d+ } $deck]] $samples "x1 samples"
    expect_equal [llength [regexp -all -inline -line {^\.meas tran y_\d+ } $deck]] $measured "bits"
    expect_equal [llength [regexp -all -inline -line {^\.meas tran x2p_\d+ } $deck]] 0 "x2 samples unasked"
    set sampled [modulator_run::deck "title" $point 27 1.8 0 $schedule {circuit integrator max_step 7e-9 sample_x2 1} {vbn 0.62 vcmo 0.91 vrefmid 0.298}]
    foreach side {p n} {
        expect_equal [llength [regexp -all -inline -line "^\\.meas tran x2${side}_\\d+ " $sampled]] $samples "x2$side samples"
    }
    if {![regexp -line {^\.meas tran x1p_(\d+) find v\(xdut\.x1p\) at=(\S+)$} $sampled -> cycle time]
        || ![regexp -line "^\\.meas tran x2n_$cycle find v\\(xdut\\.x2n\\) at=$time\$" $sampled]} {
        error "x2 is not sampled at x1's instant"
    }
    if {![regexp -line {^\.save .* v\(xdut\.x2p\) v\(xdut\.x2n\)} $sampled]} {
        error "the deck samples x2 without saving it"
    }
    if {![regexp -line {^\.tran 1n (\S+) } $deck -> stop] || $stop < $cycles * 500e-9 + 220e-9} {
        error "the transient stops before the last sample"
    }
    if {![regexp -line {^\.tran 1n \S+ 0 7e-09$} $deck]} {
        error "the deck's largest step is not the 7 ns asked for"
    }
    if {![regexp -line {^xdut .* integrator_stage$} $deck]} {
        error "the integrator deck holds no integrator_stage"
    }
    set deck [modulator_run::deck "title" $point 27 1.8 0 $schedule {circuit modulator max_step 10e-9} {vbn 0.62 vcmo 0.91 vrefmid 0.298}]
    if {[regexp -line {^\.option} $deck]} {
        error "a deck without reltol sets options of its own"
    }
    if {![regexp -line {^\.tran 1n \S+ 0 1e-08$} $deck] || ![regexp -line {^xdut .* modulator$} $deck]} {
        error "the modulator deck's step or circuit is wrong"
    }
    expect_error {modulator_run::deck "title" $point 27 1.8 0 $schedule {circuit integrator}} "*no max_step*"
    expect_error {modulator_run::deck "title" $point 27 1.8 0 $schedule {circuit integrator max_step 0}} "*not a positive number*"
    expect_error {modulator_run::deck "title" $point 27 1.8 0 $schedule {circuit integrator max_step 1e-8 reltol x}} "*reltol*"
    expect_error {modulator_run::deck "title" $point 27 1.8 0 $schedule {circuit integrator max_step 1e-8 trtol 0}} "*trtol*"
    expect_error {modulator_run::deck "title" $point 27 1.8 0 $schedule {circuit loop max_step 1e-8}} "*unknown circuit*"
    set deck [modulator_run::deck "title" $point 27 1.8 0 $schedule {circuit integrator max_step 1e-8 trtol 7 method trap} {vbn 0.62 vcmo 0.91 vrefmid 0.298}]
    expect_equal [lrange [split $deck \n] 2 3] {{.option trtol=7} {.option method=trap}} "trapezoids after the header"
    foreach circuit {integrator modulator} {
        set deck [modulator_run::deck "title" $point 27 1.8 0 $schedule [list circuit $circuit max_step 1e-8] {vbn 0.62 vcmo 0.91 vrefmid 0.298}]
        foreach stage {xi1 xi2} {
            if {![regexp -line "^\\.ic v\\(xdut\\.$stage\\.sp\\)=0\\.298 v\\(xdut\\.$stage\\.sn\\)=0\\.298\$" $deck]} {
                error "the $circuit deck does not start $stage's summing nodes at VREFMID"
            }
        }
    }
    expect_error {modulator_run::deck "title" $point 27 1.8 0 $schedule {circuit integrator max_step 1e-8 method euler}} "*neither gear nor trap*"

    # the CMFB starts from the levels given, and without them the deck is the operating point
    set deck [modulator_run::deck "title" $point 27 1.8 0 $schedule {circuit integrator max_step 1e-8} {vbn 0.62 vcmo 0.91 vrefmid 0.298}]
    if {![regexp -line {^\.ic v\(xdut\.xi1\.cmc\)=0\.62 v\(xdut\.xi1\.xcmfb\.topp\)=0\.62 v\(xdut\.xi1\.xcmfb\.topn\)=0\.62$} $deck] ||
        ![regexp -line {^\.ic v\(xdut\.xi2\.xcmfb\.botp\)=0\.91 v\(xdut\.xi2\.xcmfb\.botn\)=0\.91$} $deck]} {
        error "the CMFB does not start from the levels given"
    }
    set deck [modulator_run::deck "title" $point 27 1.8 0 $schedule {circuit integrator max_step 1e-8}]
    if {[regexp -line {^\.tran} $deck] || [regexp -line {^\.ic} $deck] || ![regexp -line {^op$} $deck] ||
        ![regexp -line {^print v\(xdut\.vbn\) v\(xdut\.VCMO\) v\(xdut\.VREFMID\)$} $deck]} {
        error "the deck without a start is not the operating point"
    }
    expect_error {modulator_run::deck "title" $point 27 1.8 0 $schedule {circuit integrator max_step 1e-8} {vbn 0.62}} "*no vcmo*"
    expect_error {modulator_run::deck "title" $point 27 1.8 0 $schedule {circuit integrator max_step 1e-8} {vbn x vcmo 0.9}} "*no vbn*"
    expect_error {modulator_run::deck "title" $point 27 1.8 0 $schedule {circuit integrator max_step 1e-8} {vbn 0.62 vcmo 0.9}} "*no vrefmid*"
}

# vbn, VCMO and VREFMID are read from the operating point's print, in either case and any
# order, and a missing, doubled or garbled value fails.
test bench_start_levels {
    set start [modulator_run::start_levels "v(xdut.vbn) = 6.123000e-01\nv(xdut.vcmo) = 9.100000e-01\nv(xdut.vrefmid) = 2.99e-01\n" op]
    expect_near [dict get $start vbn] 0.6123 1e-9 "vbn"
    expect_near [dict get $start vcmo] 0.91 1e-9 "VCMO"
    expect_near [dict get $start vrefmid] 0.299 1e-9 "VREFMID"
    set start [modulator_run::start_levels "V(XDUT.VREFMID) = 0.3\nV(XDUT.VCMO) = 0.8\nv(xdut.vbn) = 0.5\n" op]
    expect_near [dict get $start vbn] 0.5 1e-9 "vbn after VCMO"
    expect_near [dict get $start vcmo] 0.8 1e-9 "VCMO before vbn"
    expect_near [dict get $start vrefmid] 0.3 1e-9 "VREFMID first"
    expect_error {modulator_run::start_levels "v(xdut.vbn) = 0.6\nv(xdut.vrefmid) = 0.3\n" op} "*v(xdut.vcmo)*"
    expect_error {modulator_run::start_levels "v(xdut.vbn) = 0.6\nv(xdut.vcmo) = 0.9\n" op} "*v(xdut.vrefmid)*"
    expect_error {modulator_run::start_levels "v(xdut.vbn) = 0.6\nv(xdut.vbn) = 0.7\nv(xdut.vcmo) = 0.9\nv(xdut.vrefmid) = 0.3\n" op} "*v(xdut.vbn)*"
    expect_error {modulator_run::start_levels "v(xdut.vbn) = nan\nv(xdut.vcmo) = 0.9\nv(xdut.vrefmid) = 0.3\n" op} "*v(xdut.vbn)*"
}

# The trim run has code 0 and +-31 only, and the offset_cm run every bit alone and then code 0 at
# each common mode, each window after a settle at its own code and level.
test bench_offset_schedules {
    set names [lmap window [offset_run::schedule] {lindex $window 0}]
    expect_equal [lsearch -all -inline -not $names settle] {code0 code31 code-31} "trim run"
    expect_equal [lindex [offset_run::schedule] 0] {settle 0 8} "trim run's settle"
    expect_equal [modulator_run::schedule_cycles [offset_run::schedule]] 19 "trim run's cycles"
    foreach window [offset_run::schedule] {
        lassign $window name code cycles
        if {$name ne "settle" && $code ne [string range $name 4 end]} {
            error "window $name runs at code $code"
        }
    }
    set schedule [offset_cm::schedule]
    set measured [lsearch -all -inline -not -index 0 $schedule settle]
    expect_equal [lmap window $measured {lindex $window 0}] {code0 code1 code2 code4 code8 code16 code31 code-31 cm03 cm02 cm04} "offset_cm run"
    expect_equal [lmap window $measured {lindex $window 3}] {0.3 0.3 0.3 0.3 0.3 0.3 0.3 0.3 0.3 0.2 0.4} "common modes"
    expect_equal [lindex $schedule 0] {settle 0 8 0.3} "offset_cm run's settle"
    expect_equal [modulator_run::schedule_cycles $schedule] 65 "offset_cm run's cycles"
    for {set index 2} {$index < [llength $schedule]} {incr index 2} {
        lassign [lindex $schedule $index] name code cycles level
        lassign [lindex $schedule $index+1] window_name window_code window_cycles window_level
        if {$name ne "settle" || $code != $window_code || $level != $window_level} {
            error "window [lindex $schedule $index+1] does not follow a settle at its code and level"
        }
        expect_equal [list $cycles $window_cycles] [expr {[string match cm* $window_name] ? [dict get {cm03 {1 4} cm02 {6 4} cm04 {7 4}} $window_name] : {1 3}}] "$window_name's settle and window"
    }
    expect_equal [modulator_run::trim_schedule 5 2 {{0 6} {7 3} {-7 4}}] {{settle 0 5} {code0 0 6} {settle 7 2} {code7 7 3} {settle -7 2} {code-7 -7 4}} "settle after each change"
    expect_equal [modulator_run::trim_schedule 5 0 {{0 3} {7 3}}] {{settle 0 5} {code0 0 3} {code7 7 3}} "no settle after a change"
    expect_error {modulator_run::trim_schedule 5 1 {{7 3} {0 3}}} "*starts with its code-0 window*"
}

# Both offset schedules read their own settings, and the trimmed window is the row's 20 cycles.
test bench_offset_settings {
    expect_equal [dict get $offset_run::settings circuit] integrator "offset circuit"
    expect_equal [dict get $offset_run::settings method] trap "trim runs integrate by trapezoids"
    expect_equal [dict get $offset_run::trimmed_settings method] trap "trimmed window too"
    expect_equal [dict exists $dc_run::settings method] 0 "the dc run keeps the header's method for its comparator"
    expect_equal $offset_run::trimmed_cycles 20 "trimmed window"
    expect_equal [dict get $dc_run::settings circuit] modulator "dc circuit"
    expect_equal $dc_run::average_cycles 256 "dc window"
}

# x2 is found at each p1 rising edge from 100 ns before the cycle, and y in phase 2.
# y comes from the deck's measured window after the settle cycles, so only the settle cycles
# have y lines of their own.
test bench_dc_samples {
    set lines [dc_run::sample_lines 3 4 1.8]
    expect_equal [llength $lines] 18 "lines"
    expect_equal [lindex $lines 0] ".meas tran vref_dc avg v(xdut.vref_i) from=1.500000e-06 to=3.500000e-06" "reference"
    expect_equal [lindex $lines 1] ".meas tran x2p_edge_0 find v(xdut.x2p) when v(xdut.p1)=0.9 rise=1 td=0.000000e+00" "x2p in cycle 0"
    expect_equal [lindex $lines 2] ".meas tran x2n_edge_0 find v(xdut.x2n) when v(xdut.p1)=0.9 rise=1 td=0.000000e+00" "x2n in cycle 0"
    expect_equal [lindex $lines 9] ".meas tran y_2 find v(xdut.y) at=1.400000e-06" "y in cycle 2"
    expect_equal [lindex $lines 10] ".meas tran x2p_edge_3 find v(xdut.x2p) when v(xdut.p1)=0.9 rise=1 td=1.400000e-06" "x2p in cycle 3"
    expect_equal [lsearch -all -inline -glob $lines "*y_3 *"] {} "y in cycle 3"
    expect_equal [lindex [dc_run::sample_lines 1 2 1.62] 1] ".meas tran x2p_edge_0 find v(xdut.x2p) when v(xdut.p1)=0.81 rise=1 td=0.000000e+00" "edge at 1.62 V"
}

# 0.5 of the bench's 0.6 V is the 0.3 V input exactly, while vref_i at 0.598 V reads it
# 1 mV (0.167% of full scale) low.
test bench_dc_errors {
    set errors [dc_run::errors 0.5 0.598 0.3]
    expect_near [dict get $errors error_pct_fs] 0 1e-12 "error against the bench's reference"
    expect_near [dict get $errors error_internal_pct_fs] [expr {100.0 * 0.001 / 0.6}] 1e-9 "error against vref_i"
    set errors [dc_run::errors 0.51 0.598 0.3]
    expect_near [dict get $errors error_pct_fs] 1.0 1e-9 "a mean 0.01 high"
    expect_error {dc_run::errors 0.5 x 0.3} "*not a finite number*"
}

# Each step pairs a cycle's x1, x2 and y with the next cycle's x1 and x2, as differences.
test bench_dc_steps {
    set values {}
    foreach cycle {3 4 5} x1p {1.0 1.1 0.95} x2p {0.9 0.7 1.2} {
        dict set values x1p_$cycle $x1p
        dict set values x1n_$cycle 0.9
        dict set values x2p_$cycle $x2p
        dict set values x2n_$cycle 0.8
        dict set values x2p_edge_$cycle [expr {$x2p + 0.01}]
        dict set values x2n_edge_$cycle 0.8
        dict set values y_$cycle [expr {$x2p > 0.8 ? 1.8 : 0.0}]
    }
    set steps [dc_run::steps $values 3 2 0.3 -4 1.8]
    expect_equal [llength $steps] 2 "steps"
    set step [lindex $steps 1]
    expect_equal [dict get $step cycle] 4 "cycle"
    expect_equal [dict get $step code] -4 "code"
    expect_equal [dict get $step y] -1 "decision"
    expect_near [dict get $step x1] 0.2 1e-12 "x1"
    expect_near [dict get $step x2] -0.1 1e-12 "x2"
    expect_near [dict get $step x1_next] 0.05 1e-12 "next x1"
    expect_near [dict get $step x2_next] 0.4 1e-12 "next x2"
    expect_near [dict get $step x2_edge] -0.09 1e-12 "x2 at the edge"
    expect_error {dc_run::steps $values 3 3 0.3 -4 1.8} "*x1p_6*"
}

# COMMAND BENCHES AROUND A STAND-IN NGSPICE

# The stand-in writes what its mode asks for, so that the benches can be
# seen to fail on each kind of broken run.
proc fake_ngspice {mode} {
    set folder [file join [scratch_folder] fake_$mode]
    write_file [file join $folder ngspice] [string map [list MODE $mode] {#!/bin/sh
case "$2" in
  *_op.sp) case MODE in status|error|hot) ;; *) echo "Doing analysis at TEMP = 27.000000"; echo "v(xdut.vbn) = 6.0e-01"; echo "v(xdut.vcmo) = 9.0e-01"; echo "v(xdut.vrefmid) = 3.0e-01"; exit 0 ;; esac ;;
esac
case MODE in
  status) echo "Doing analysis at TEMP = 27.000000"; exit 1 ;;
  error) echo "Doing analysis at TEMP = 27.000000"; echo "Error: no such vector v(xdut.y)"; exit 0 ;;
  empty) echo "Doing analysis at TEMP = 27.000000"; exit 0 ;;
  hot) echo "Doing analysis at TEMP = 125.000000"; echo "vdd_pin = 1.8"; exit 0 ;;
  timestep) echo "Doing analysis at TEMP = 27.000000"; echo "doAnalyses: TRAN:  Timestep too small" >&2; exit 0 ;;
  count) echo "$2" >> "$(dirname "$0")/runs"; echo "Doing analysis at TEMP = 27.000000"; echo "vdd_pin = 1.8"; exit 0 ;;
esac
}]
    file attributes [file join $folder ngspice] -permissions 0755
    return $folder
}

# Each mode gets its own parent folder.
proc bench_environment {mode {point point}} {
    set folder [file join [scratch_folder] bench_$mode $point]
    file mkdir $folder
    write_file [file join $folder header.spice] "* header\n"
    write_file [file join $folder cells.spice] "* cells\n"
    return [list PATH "[fake_ngspice $mode]:$::env(PATH)" SIGNOFF_DIR $folder SIGNOFF_HEADER [file join $folder header.spice] \
                SIGNOFF_NETLIST [file join $folder cells.spice] SIGNOFF_TEMP 27 SIGNOFF_VDD 1.8]
}

test bench_ngspice_status {
    expect_script_failure [run_script offset_bench.tcl {} [bench_environment status]] "*exited with status 1*"
    expect_script_failure [run_script dc_bench.tcl {} [bench_environment status]] "*exited with status 1*"
}

test bench_ngspice_error {
    expect_script_failure [run_script offset_bench.tcl {} [bench_environment error]] "*no such vector*"
    expect_script_failure [run_script dc_bench.tcl {} [bench_environment timestep]] "*Timestep too small*"
}

test bench_no_measures {
    expect_script_failure [run_script offset_bench.tcl {} [bench_environment empty]] "*is missing*"
}

# Run 1 trims at 27 C whatever the corner's own temperature is.
test bench_wrong_temperature {
    expect_script_failure [run_script offset_bench.tcl {} [bench_environment hot]] "*ran at '125.000000' C, not at 27 C*"
}

# Two points of the same die each run their own trim run.
test bench_points_run_alone {
    set first [run_script offset_bench.tcl {} [bench_environment count first]]
    set second [run_script offset_bench.tcl {} [bench_environment count second]]
    expect_script_failure $first "*is missing*"
    expect_script_failure $second "*is missing*"
    set runs [split [string trim [measure::read_text [file join [fake_ngspice count] runs]]] \n]
    expect_equal [llength $runs] 2 "transient runs for two points"
    foreach run $runs point {first second} {
        if {![string match "*/$point/offset_run1.sp" $run]} {
            error "run '$run' is not point $point's own trim run"
        }
    }
}

test bench_environment_unset {
    set environment [bench_environment empty]
    dict unset environment SIGNOFF_HEADER
    expect_script_failure [run_script offset_bench.tcl {} $environment] "*SIGNOFF_HEADER is not set*"
    set environment [bench_environment empty]
    dict set environment SIGNOFF_TEMP hot
    expect_script_failure [run_script dc_bench.tcl {} $environment] "*not a number*"
}

# The extraction of the first integrator is flat, so its CMFB plates go by flat names, and the
# schematic's by hierarchical ones, also where the hand-written integrator1 is in the cell netlist.
test bench_deck_first_integrator {
    set folder [scratch_folder]
    set schematic [write_file [file join $folder cells_schematic.spice] ".subckt ota_folded1 a b\n.ends\n"]
    set extracted [write_file [file join $folder cells_extracted.spice] ".subckt integrator1 a b\n.ends integrator1\n"]
    set schedule [full_schedule]
    set point [dict create folder $folder header /header.spice temp 27 vdd 1.8 netlist [list $schematic]]
    set deck [modulator_run::deck "title" $point 27 1.8 0 $schedule {circuit integrator max_step 1e-8} {vbn 0.62 vcmo 0.91 vrefmid 0.298}]
    if {![regexp -line {v\(xdut\.xi1\.xcmfb\.topp\)} $deck]} {
        error "the schematic CMFB plates are not under their hierarchical names"
    }
    dict set point netlist [list $schematic $extracted]
    set deck [modulator_run::deck "title" $point 27 1.8 0 $schedule {circuit integrator max_step 1e-8} {vbn 0.62 vcmo 0.91 vrefmid 0.298}]
    if {![regexp -line {v\(xdut\.xi1\.xcmfb_topp\)} $deck] || ![regexp -line {v\(xdut\.xi2\.xcmfb\.topp\)} $deck]} {
        error "the CMFB plates are not named for the extraction of the first integrator alone"
    }
    set hand_written [write_file [file join $folder cells_hand_written.spice] \
                          ".subckt integrator1 a b\nxcmfb x1p x1n cmc VCMO vbn p1 p1b p2 p2b VDD VSS cmfb_sc\n.ends\n"]
    dict set point netlist [list $schematic $hand_written]
    set deck [modulator_run::deck "title" $point 27 1.8 0 $schedule {circuit integrator max_step 1e-8} {vbn 0.62 vcmo 0.91 vrefmid 0.298}]
    if {![regexp -line {v\(xdut\.xi1\.xcmfb\.topp\)} $deck]} {
        error "the hand-written first integrator's CMFB plates are not under their hierarchical names"
    }
    dict set point netlist [list [file join $folder none.spice]]
    expect_error {modulator_run::deck "title" $point 27 1.8 0 $schedule {circuit integrator max_step 1e-8}} "*no such file*"
}

# The input common mode is 0.3 V unless a crossing's corner sets vincm.
test bench_input_common_mode {
    set saved [array get ::env SIGNOFF_VINCM]
    unset -nocomplain ::env(SIGNOFF_VINCM)
    set result [catch {
        expect_near [modulator_run::input_common_mode] 0.3 1e-12 "default"
        set ::env(SIGNOFF_VINCM) 0.2
        expect_near [modulator_run::input_common_mode] 0.2 1e-12 "crossing"
        set ::env(SIGNOFF_VINCM) low
        expect_error {modulator_run::input_common_mode} "*not a number*"
    } message]
    unset -nocomplain ::env(SIGNOFF_VINCM)
    array set ::env $saved
    if {$result} {
        error $message
    }
}

# FLAT OR HAND-WRITTEN FIRST INTEGRATOR

test deck_extracted_integrator {
    set folder [file join [scratch_folder] extracted_integrator]
    set flat [write_file [file join $folder flat.spice] ".subckt integrator1 VDD VSS x1p x1n\nX1 sp x1p sky130_fd_pr__cap_mim_m3_1 l=3.1 w=3.1\n.ends\n.subckt integrator2 a b\nxcmfb a b cm cmfb_sc\n.ends\n"]
    set written [write_file [file join $folder written.spice] ".subckt integrator1 VDD VSS x1p x1n\nxota sn sp x1p x1n cmc ota_folded1\nxcmfb x1p x1n cmc VCMO vbn\n+ p1 p1b VDD VSS cmfb_sc\n.ends integrator1\n"]
    set none [write_file [file join $folder none.spice] ".subckt tgate a b en enb VDD VSS\n.ends\n"]
    set open [write_file [file join $folder open.spice] ".subckt integrator1 VDD VSS x1p x1n\nX1 sp x1p cap\n"]
    expect_equal [modulator_run::extracted_integrator [list $flat]] 1 "flat extraction"
    expect_equal [modulator_run::extracted_integrator [list $written]] 0 "hand-written level"
    expect_equal [modulator_run::extracted_integrator [list $none $flat]] 1 "flat extraction in a later file"
    expect_equal [modulator_run::extracted_integrator [list $none]] 0 "no first integrator"
    expect_error {modulator_run::extracted_integrator [list $open]} "*no .ends*"
}
