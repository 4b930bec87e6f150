source [file join $root scripts model_run.tcl]
source [file join $root scripts spectrum.tcl]

# OTA SWING

# An OTA whose input for output v is offset + (v/4000) exp((v/scale)^4), with
# scale_positive above zero and scale_negative below
proc swing_inputs {outputs offset scale_positive scale_negative} {
    set inputs {}
    foreach output $outputs {
        set scale [expr {$output >= 0 ? $scale_positive : $scale_negative}]
        lappend inputs [expr {$offset + $output / 4000.0 * exp(($output / $scale) ** 4)}]
    }
    return $inputs
}

# The output at which that input has moved by error, by bisection
proc swing_limit {scale error} {
    set low 0.0
    set high 3.0
    for {set pass 0} {$pass < 60} {incr pass} {
        set middle [expr {($low + $high) / 2}]
        if {$middle / 4000.0 * exp(($middle / $scale) ** 4) < $error} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return $low
}

proc fine_outputs {} {
    set outputs {}
    for {set k -200} {$k <= 200} {incr k} {
        lappend outputs [expr {$k == 0 ? 0 : $k / 100.0}]
    }
    return $outputs
}

test model_ota_swing_known {
    set outputs [fine_outputs]
    set found [model_run::ota_swing $outputs [swing_inputs $outputs 50e-6 1.1 0.9] 2e-3]
    expect_near [dict get $found positive] [swing_limit 1.1 2e-3] 1e-3 "positive limit"
    expect_near [dict get $found negative] [expr {-[swing_limit 0.9 2e-3]}] 1e-3 "negative limit"
    expect_near [dict get $found limit] [swing_limit 0.9 2e-3] 1e-3 "smaller limit"
    expect_near [dict get $found offset] 50e-6 1e-12 "input offset"
    set found [model_run::ota_swing $outputs [swing_inputs $outputs -50e-6 0.9 1.1] 2e-3]
    expect_near [dict get $found positive] [swing_limit 0.9 2e-3] 1e-3 "positive limit, swapped"
    expect_near [dict get $found limit] [swing_limit 0.9 2e-3] 1e-3 "smaller limit, swapped"
    set found [model_run::ota_swing $outputs [swing_inputs $outputs 0 1.1 1.1] 4e-3]
    expect_near [dict get $found limit] [swing_limit 1.1 4e-3] 1e-3 "limit at twice the error"
}

# On the bench's own targets the interpolation stays within 10 mV.
test model_ota_swing_bench_targets {
    set outputs $model_run::ota_targets
    foreach scale {0.75 1.0 1.3} {
        set found [model_run::ota_swing $outputs [swing_inputs $outputs 0 $scale $scale] $model_run::swing_error]
        expect_near [dict get $found limit] [swing_limit $scale $model_run::swing_error] 0.01 "limit for scale $scale"
    }
}

test model_ota_swing_failures {
    set outputs [fine_outputs]
    set inputs [swing_inputs $outputs 0 1.1 1.1]
    expect_error {model_run::ota_swing $outputs [swing_inputs $outputs 0 5.0 5.0] 2e-3} "*end before the input moves*"
    expect_error {model_run::ota_swing [lreplace $outputs 200 200 0.005] $inputs 2e-3} "*no output within 1 mV of zero*"
    expect_error {model_run::ota_swing [lreverse $outputs] $inputs 2e-3} "*must rise*"
    expect_error {model_run::ota_swing [lreplace $outputs 150 150 -0.52] $inputs 2e-3} "*must rise*"
    set flat [lreplace $outputs 380 400 {*}[lrepeat 21 1.85]]
    expect_near [dict get [model_run::ota_swing $flat $inputs 2e-3] limit] [swing_limit 1.1 2e-3] 1e-3 \
        "outputs that stop rising beyond the limit"
    expect_error {model_run::ota_swing $outputs [lreplace $inputs 3 3 x] 2e-3} "*not a finite number*"
    expect_error {model_run::ota_swing $outputs [lrange $inputs 1 end] 2e-3} "*outputs and*inputs*"
    expect_error {model_run::ota_swing $outputs $inputs 0} "*not positive*"
}

# COMPARATOR RAMPS

# -2 to 2 mV and back in 0.1 mV steps; a decision is high above the ramp's threshold.
proc ramp_case {up down} {
    set inputs {}
    set bits {}
    for {set k 0} {$k <= 40} {incr k} {
        set input [expr {(-2.0 + 0.1 * $k) * 1e-3}]
        lappend inputs $input
        lappend bits [expr {$input > $up ? 1 : -1}]
    }
    for {set k 0} {$k <= 40} {incr k} {
        set input [expr {(2.0 - 0.1 * $k) * 1e-3}]
        lappend inputs $input
        lappend bits [expr {$input > $down ? 1 : -1}]
    }
    return [list $inputs $bits]
}

test model_ramp_threshold {
    lassign [ramp_case 0.35e-3 0.15e-3] inputs bits
    set found [model_run::ramp_threshold $inputs $bits 41]
    expect_near [dict get $found offset] 0.25e-3 1e-9 "offset"
    expect_near [dict get $found hysteresis] 0.2e-3 1e-9 "hysteresis"
    lassign [ramp_case 0.15e-3 0.35e-3] inputs bits
    set found [model_run::ramp_threshold $inputs $bits 41]
    expect_near [dict get $found offset] 0.25e-3 1e-9 "offset, thresholds swapped"
    expect_near [dict get $found hysteresis] -0.2e-3 1e-9 "hysteresis, thresholds swapped"
    lassign [ramp_case -1.25e-3 -1.25e-3] inputs bits
    expect_near [dict get [model_run::ramp_threshold $inputs $bits 41] offset] -1.25e-3 1e-9 "negative offset"
}

test model_ramp_failures {
    lassign [ramp_case 3e-3 0] inputs bits
    expect_error {model_run::ramp_threshold $inputs $bits 41} "*rising ramp never crosses*"
    lassign [ramp_case -3e-3 0] inputs bits
    expect_error {model_run::ramp_threshold $inputs $bits 41} "*rising ramp starts beyond*"
    lassign [ramp_case 0 -3e-3] inputs bits
    expect_error {model_run::ramp_threshold $inputs $bits 41} "*falling ramp never crosses*"
    lassign [ramp_case 0 0] inputs bits
    expect_error {model_run::ramp_threshold $inputs [lrange $bits 1 end] 41} "*inputs and*decisions*"
    expect_error {model_run::ramp_threshold $inputs [lreplace $bits 4 4 0] 41} "*not -1 or +1*"
}

# STEP SCALES AND SETTLING

# Cycle 0 with y = 1 at -0.6 V in and VREF 0.598 V. Phase 2 ends on a geometric
# tail that still lacks rest of its step, and x1 then moves by 13 mV before it
# is sampled late in phase 1, which must not count.
proc stage_case {a1 a2 rest1 rest2} {
    set reference 0.598
    set input -0.6
    set l0 0.15
    set l1 [expr {$l0 + $a1 * ($input - $reference)}]
    set m0 0.0
    set m1 [expr {$m0 + $a2 * ($l0 - $reference)}]
    set end1 [expr {$l1 - 13e-3}]
    set end2 $m1
    set tail1 {}
    set tail2 {}
    foreach k {0 1 2} {
        lappend tail1 [expr {$end1 - $rest1 * ($end1 - $l0) * 100.0 / 10 ** $k}]
        lappend tail2 [expr {$end2 - $rest2 * ($end2 - $m0) * 100.0 / 10 ** $k}]
    }
    set settle1 [expr {($end1 - [lindex $tail1 2]) / ([lindex $tail1 2] - $l0)}]
    set settle2 [expr {($end2 - [lindex $tail2 2]) / ([lindex $tail2 2] - $m0)}]
    return [list [list [list $l0 $l1] [list $m0 $m1] $tail1 $tail2 1 $reference $input] $settle1 $settle2]
}

test model_step_figures {
    lassign [stage_case 0.49 0.51 1e-4 2e-3] case settle1 settle2
    expect_near $settle1 1e-4 2e-7 "settle1 of the case"
    set found [model_run::step_figures {*}$case]
    expect_near [dict get $found scale1] 0.49 1e-12 "scale1"
    expect_near [dict get $found scale2] 0.51 1e-12 "scale2"
    expect_near [dict get $found settle1] $settle1 1e-12 "settle1"
    expect_near [dict get $found settle2] $settle2 1e-12 "settle2"
    lassign [stage_case 0.51 0.49 2e-3 1e-4] case settle1 settle2
    set found [model_run::step_figures {*}$case]
    expect_near [dict get $found scale1] 0.51 1e-12 "scale1, swapped"
    expect_near [dict get $found settle1] $settle1 1e-12 "settle1, swapped"
    expect_near [dict get $found settle2] $settle2 1e-12 "settle2, swapped"
}

test model_settling_error {
    expect_near [model_run::settling_error 0.1 {0.69 0.699 0.6999}] [expr {0.0001 / 0.5999}] 1e-12 "geometric tail"
    expect_near [model_run::settling_error 0.1 {0.71 0.701 0.7001}] [expr {-0.0001 / 0.6001}] 1e-12 "overshoot"
    expect_near [model_run::settling_error 0.1 {0.7 0.70001 0.70000}] [expr {-0.00001 / 0.6}] 1e-12 "tail at resolution"
    expect_near [model_run::settling_error 0.8 {0.21 0.201 0.2001}] [expr {0.0001 / 0.5999}] 1e-12 "falling step"
    expect_error {model_run::settling_error 0.1 {0.15 0.15 0.15}} "*too little to settle*"
}

test model_step_failures {
    set case [lindex [stage_case 0.49 0.51 1e-4 2e-3] 0]
    expect_error {model_run::step_figures {*}[lreplace $case 4 4 -1]} "*not 1*"
    expect_error {model_run::step_figures {*}[lreplace $case 0 0 {0.15}]} "*needs 2 samples*"
    expect_error {model_run::step_figures {*}[lreplace $case 2 2 {0.7 0.7}]} "*needs 3 samples*"
    expect_error {model_run::step_figures {*}[lreplace $case 2 2 {0.7 nan 0.7}]} "*not a finite number*"
    expect_error {model_run::step_figures {*}[lreplace $case 5 5 0]} "*not positive*"
    expect_error {model_run::step_figures {*}[lreplace $case 6 6 0.6]} "*too little for a step*"
}

# MODEL PARAMETERS

test model_capacitor_ratio {
    set ratio 0.5
    set settle 1e-3
    set gain 4000.0
    set switched [expr {31.0 / 96}]
    set scale [expr {$ratio * (1 - $settle) / (1 + (1 + $ratio + $switched) / $gain)}]
    expect_near [model_run::capacitor_ratio $scale $settle $gain $switched] $ratio 1e-12 "ratio"
    expect_near [model_run::capacitor_ratio 0.25 0 1e12 0] 0.25 1e-9 "ideal"
    expect_error {model_run::capacitor_ratio 0.5 0 0.5 0} "*no capacitor ratio*"
}

# White noise of the sample rms leaves the estimate in the band, 20 uV here,
# measured through the Hann window: 2048 bins a side for 4096 samples, 256 of
# them in the band at OSR 8.
test model_sample_noise {
    set sigma [model_run::sample_noise 20e-6 8]
    expect_near $sigma [expr {20e-6 * sqrt(8)}] 1e-15 "sample rms"
    set pi [expr {acos(-1)}]
    expr {srand(5)}
    set samples {}
    set window 0.0
    for {set n 0} {$n < 4096} {incr n} {
        lappend samples [expr {$sigma * sqrt(-2.0 * log(1.0 - rand())) * cos(2.0 * $pi * rand())}]
        set window [expr {$window + (0.5 * (1.0 - cos(2.0 * $pi * $n / 4096))) ** 2}]
    }
    set powers [spectrum::power $samples]
    set band [lindex $powers 0]
    for {set k 1} {$k <= 256} {incr k} {
        set band [expr {$band + 2.0 * [lindex $powers $k]}]
    }
    expect_near [expr {sqrt($band / (4096 * $window))}] 20e-6 2e-6 "in-band rms"
    expect_error {model_run::sample_noise -1e-6 128} "*no sample noise*"
    expect_error {model_run::sample_noise 1e-6 x} "*not a finite number*"
}

test model_noise_options {
    set options [model_run::noise_options]
    expect_equal [dict get $options --osr] 128 "oversampling ratio of the noise bench"
}

# THE MODEL IN ICARUS

proc model_mean {name parameters code {input 0.3}} {
    set folder [file join [scratch_folder] model]
    file mkdir $folder
    set run [model_run::simulate $folder $name $parameters [list dc $input] $code 264]
    return [measure::triangular_mean [lrange [dict get $run bits] 8 end]]
}

# 0.3 V over 0.6 V averages 0.5. An offset of 6 mV adds 0.01, and so does code
# 16 at a step of 0.375 mV; code -16 takes it away.
test model_dc_average {
    set ideal {VREF 0.6 NOISE 0.0 SEED 1}
    expect_near [model_mean ideal $ideal 0] 0.5 0.002 "ideal model"
    expect_near [model_mean offset [dict merge $ideal {OFFSET 6e-3}] 0] 0.51 0.002 "6 mV offset"
    expect_near [model_mean positive [dict merge $ideal {STEP 0.375e-3}] 16] 0.51 0.002 "code 16"
    expect_near [model_mean negative [dict merge $ideal {STEP 0.375e-3}] -16] 0.49 0.002 "code -16"
    expect_near [model_mean reference [dict merge $ideal {VREF 0.5}] 0] 0.6 0.002 "VREF 0.5 V"
    expect_near [model_mean weight [dict merge $ideal {STEP 0.375e-3 W4 8.0}] 16] 0.505 0.002 "bit 4 at half weight"
}

test model_simulation_failures {
    set folder [file join [scratch_folder] model]
    file mkdir $folder
    expect_error {model_run::simulate $folder unknown {NOSUCH 1.0} {dc 0.3} 0 16} "*could not build*"
    expect_error {model_run::simulate $folder garbled {VREF 0.6x} {dc 0.3} 0 16} "*not a finite number*"
    expect_error {model_run::simulate $folder stimulus {VREF 0.6} {ramp 0.3} 0 16} "*unknown stimulus*"
    expect_error {model_run::simulate $folder code {VREF 0.6} {dc 0.3} 40 16} "*not an integer from -31 to 31*"
}
