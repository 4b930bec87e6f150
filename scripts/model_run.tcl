if {![namespace exists ::modulator_run]} {
    source [file join [file dirname [file normalize [info script]]] modulator_run.tcl]
}

namespace eval model_run {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable model_file [file join $root model dsm2_model.sv]

    # OTA outputs held in turn at these differential levels (V), up to beyond the highest
    # supply's swing
    variable ota_targets {-1.8 -1.7 -1.6 -1.5 -1.4 -1.3 -1.2 -1.1 -1.0 -0.9 -0.8 -0.7 0
                          0.7 0.8 0.9 1.0 1.1 1.2 1.3 1.4 1.5 1.6 1.7 1.8}
    # The swing limit is the output at which the OTA needs 2 mV more differential input than
    # at zero. Up to there the model's small-signal leak misses less than the share of that
    # error which the switched capacitance carries away, under 2 mV a cycle, and beyond it
    # the model clips (doc/notes/model-swing-limit.md).
    variable swing_error 2e-3

    # The comparator's ramps reach past its offset row's 30 mV, so that a die or a slip with a
    # large threshold still gives the model its offset; a 2 mV step sets it within 1 mV, which
    # the loop's gain ahead of x2 makes small against the input.
    variable ramp_span 0.1
    variable ramp_step 2e-3

    # Integrator stage: y is 1 in cycle 0, so a full-scale negative input steps x1 by a
    # full -0.6 V there.
    variable step_input -0.6
    variable phase2_end 475e-9             ;# before p2 falls
    variable tail_spacing 40e-9
    # At the default reltol the step scales at tt come within 4e-5 of those at 2e-4, and the
    # settling errors within 2e-6, at two thirds of the cost.
    variable stage_settings {circuit integrator max_step 10e-9 trtol 7 method trap
                             save {v(xdut.x2p) v(xdut.x2n)}}

    # Capacitance beside Cs that switches onto the summing node in phase 2, over Ci: the
    # 31 trim units a side at every code against Ci1's 96, and Cr2 against Ci2.
    variable switched1 [expr {31.0 / 96.0}]
    variable switched2 0.5

    variable model_seed 1
}

# FIGURES FROM BLOCK RUNS

# Differential outputs of an OTA, one of them at zero, and the inputs that hold
# them. The limit each way is the output at which the input has moved by error
# from its value at zero, interpolated in the logarithm of that movement. The
# limit is the smaller of the two.
proc model_run::ota_swing {outputs inputs error} {
    if {[llength $outputs] != [llength $inputs]} {
        error "[llength $outputs] outputs and [llength $inputs] inputs"
    }
    measure::require_numbers [concat $outputs $inputs [list $error]] "OTA operating points"
    if {!($error > 0)} {
        error "input error $error is not positive"
    }
    set zero ""
    set index 0
    foreach output $outputs {
        if {$zero eq "" || abs($output) < abs([lindex $outputs $zero])} {
            set zero $index
        }
        incr index
    }
    if {abs([lindex $outputs $zero]) > 1e-3} {
        error "no output within 1 mV of zero"
    }
    set offset [lindex $inputs $zero]

    set limits {}
    foreach direction {1 -1} side {positive negative} {
        set limit ""
        set inside $zero
        set inside_error 0.0
        for {set index [expr {$zero + $direction}]} {$index >= 0 && $index < [llength $outputs]} {incr index $direction} {
            if {!($direction * ([lindex $outputs $index] - [lindex $outputs $inside]) > 0)} {
                error "the outputs must rise, [lindex $outputs $index] is beside [lindex $outputs $inside]"
            }
            set moved [expr {$direction * ([lindex $inputs $index] - $offset)}]
            if {$moved >= $error} {
                set start [lindex $outputs $inside]
                if {$inside_error > 0} {
                    set share [expr {log($error / $inside_error) / log($moved / $inside_error)}]
                } else {
                    set share [expr {$error / $moved}]
                }
                set limit [expr {$start + $share * ([lindex $outputs $index] - $start)}]
                break
            }
            set inside $index
            set inside_error $moved
        }
        if {$limit eq ""} {
            error [format "the %s outputs end before the input moves by %g V" $side $error]
        }
        lappend limits $limit
    }
    lassign $limits positive negative
    return [dict create positive $positive negative $negative limit [expr {min($positive, -$negative)}] offset $offset]
}

# Decisions of a rising ramp of split inputs, then of a falling one. Each ramp's
# threshold lies halfway between the input of the first decision that turns over
# and the one before it. The offset is their mean, the hysteresis their difference.
proc model_run::ramp_threshold {inputs bits split} {
    if {[llength $inputs] != [llength $bits]} {
        error "[llength $inputs] ramp inputs and [llength $bits] decisions"
    }
    measure::require_numbers $inputs "ramp inputs"
    foreach bit $bits {
        if {$bit ne "1" && $bit ne "-1"} {
            error "decision '$bit' is not -1 or +1"
        }
    }
    if {$split < 2 || [llength $inputs] - $split < 2} {
        error "each ramp needs two or more decisions"
    }
    set thresholds {}
    foreach name {rising falling} first [list 0 $split] last [list [expr {$split - 1}] [expr {[llength $inputs] - 1}]] \
        turn {1 -1} {
        if {[lindex $bits $first] == $turn} {
            error "the $name ramp starts beyond the threshold"
        }
        set threshold ""
        for {set index [expr {$first + 1}]} {$index <= $last} {incr index} {
            if {[lindex $bits $index] == $turn} {
                set threshold [expr {([lindex $inputs $index] + [lindex $inputs $index-1]) / 2.0}]
                break
            }
        }
        if {$threshold eq ""} {
            error "the $name ramp never crosses the threshold"
        }
        lappend thresholds $threshold
    }
    lassign $thresholds up down
    return [dict create offset [expr {($up + $down) / 2.0}] hysteresis [expr {$up - $down}]]
}

# x1 and x2 late in phase 1 of cycles 0 and 1, and at three evenly spaced times
# ending phase 2 of cycle 0, for a step at the given differential input with y at
# 1. The first integrator's input offset and the charge injection of its
# switches move a full step by about 1e-4 of it, the second's by less, and the
# leak by less again, so they are left out.
proc model_run::step_figures {x1_late x2_late x1_tail x2_tail bit reference input} {
    foreach name {x1_late x2_late} {
        if {[llength [set $name]] != 2} {
            error "$name needs 2 samples, got [llength [set $name]]"
        }
    }
    foreach name {x1_tail x2_tail} {
        if {[llength [set $name]] != 3} {
            error "$name needs 3 samples, got [llength [set $name]]"
        }
    }
    measure::require_numbers [concat $x1_late $x2_late $x1_tail $x2_tail [list $reference $input]] "stage samples"
    if {$bit ne "1"} {
        error "the stage's bit is '$bit', not 1"
    }
    if {!($reference > 0)} {
        error "reference $reference V is not positive"
    }
    lassign $x1_late l0 l1
    lassign $x2_late m0 m1
    set drive1 [expr {$input - $reference}]
    set drive2 [expr {$l0 - $reference}]
    foreach {name drive} [list first $drive1 second $drive2] {
        if {!(abs($drive) > 0.1)} {
            error [format "the %s integrator's input is %.4g V, too little for a step" $name $drive]
        }
    }
    return [dict create \
                scale1 [expr {($l1 - $l0) / $drive1}] \
                settle1 [settling_error $l0 $x1_tail] \
                scale2 [expr {($m1 - $m0) / $drive2}] \
                settle2 [settling_error $m0 $x2_tail]]
}

# The part of a step from start still to come after the last of three evenly
# spaced samples of its tail. A geometric tail is summed to its end (Aitken). A
# tail that no longer shrinks is at the simulator's resolution, and its last
# movement stands in for what is left. The sample after the phase is not used,
# because the first integrator's drawn Cs1 bottom plates couple into its summing
# nodes as they leave the DAC (doc/notes/model-settling-sample.md).
proc model_run::settling_error {start tail} {
    lassign $tail early middle last
    set step [expr {$last - $start}]
    if {!(abs($step) > 0.1)} {
        error [format "the step is %.4g V, too little to settle from" $step]
    }
    set first [expr {$middle - $early}]
    set second [expr {$last - $middle}]
    if {$first * $second > 0 && abs($second) < abs($first)} {
        set remaining [expr {$second ** 2 / ($first - $second)}]
    } else {
        set remaining $second
    }
    return [expr {$remaining / $step}]
}

# The capacitor ratio a for which the model's step scale,
# a (1 - settle) / (1 + (1 + a + switched)/gain), is the measured one
proc model_run::capacitor_ratio {scale settle gain switched} {
    measure::require_numbers [list $scale $settle $gain $switched] "capacitor ratio"
    if {!($gain > 1) || !($settle < 1) || !($scale > 0)} {
        error "no capacitor ratio for scale $scale, settling error $settle and gain $gain"
    }
    set ratio $scale
    for {set pass 0} {$pass < 4} {incr pass} {
        set ratio [expr {$scale * (1.0 + (1.0 + $ratio + $switched) / $gain) / (1.0 - $settle)}]
    }
    return $ratio
}

# White noise of this rms a sample puts inband into the band fs/(2 osr).
proc model_run::sample_noise {inband osr} {
    measure::require_numbers [list $inband $osr] "sample noise"
    if {$inband < 0 || !($osr >= 1)} {
        error "no sample noise for $inband V in band at an oversampling ratio of $osr"
    }
    return [expr {$inband * sqrt($osr)}]
}

# DECKS

proc model_run::run {point name text} {
    set started [clock milliseconds]
    set log [modulator_run::run_deck [dict get $point folder] $name $text [dict get $point temp]]
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    set modulator_run::seconds_run [expr {$modulator_run::seconds_run + $seconds}]
    puts stderr [format "note: %s ran in %.1f s" $name $seconds]
    return $log
}

proc model_run::head {point title} {
    set lines [list "* $title" ".include \"[dict get $point header]\"" \
                   ".temp [dict get $point temp]" ".param vdd=[dict get $point vdd]"]
    foreach file [dict get $point netlist] {
        lappend lines ".include \"$file\""
    }
    return $lines
}

proc model_run::references {} {
    return [list "" "* BENCH SOURCES, REFERENCES AND BIASES" {*}[modulator_run::supply_sources] \
                "xref vref VREFMID TRIMP TRIMN VCMO VDD 0 ref_ladder" \
                "xbias ibias vbp vbpc vbnc vbn VDD 0 bias_gen" ""]
}

# Both OTAs with their inputs driven about VREFMID by a servo that holds the
# differential output at each target in turn, and is open above 1 mHz. An
# operating point at each target gives the input that the output needs, and an
# .ac at 1 Hz at zero output the small-signal gain. Each output common mode is
# held at VCMO. Under the sign-off's HSPICE compatibility every point needs gmin
# stepping, so a fine open-loop .dc sweep took minutes, and an .ac away from zero
# output read a gain of 231 between neighbours of 28 and 25 at ss_cold, so the
# swing comes from the operating points alone.
proc model_run::ota_run {point} {
    variable root
    variable ota_targets
    variable swing_error
    set lines [head $point "model parameters: OTA1 and OTA2 gain and swing"]
    lappend lines ".include \"[file join $root benches include loop_servo.spice]\""
    lappend lines {*}[references]
    lappend lines "* OUTPUT SERVO" \
        ".subckt output_servo inp inn outp outn ref target" \
        "berr error 0 v = v(target) - (v(outp) - v(outn))" \
        "rlp error filtered 1e9 noisy=0" \
        "clp filtered 0 1" \
        "bdp sdp 0 v = v(ref) + 0.5*v(filtered)" \
        "bdn sdn 0 v = v(ref) - 0.5*v(filtered)" \
        "vxp inp sdp dc 0 ac 0.5" \
        "vxn inn sdn dc 0 ac 0.5 180" \
        ".ends output_servo" "" \
        "* OTAS" \
        "vtarget1 target1 0 0" \
        "vtarget2 target2 0 0" \
        "xs1 i1p i1n x1p x1n VREFMID target1 output_servo" \
        "xota1 i1p i1n x1p x1n cmc1 vbp vbpc vbnc vbn VDD 0 ota_folded1" \
        "xcm1 cmc1 x1p x1n VCMO vbn servo_cm" \
        "xs2 i2p i2n x2p x2n VREFMID target2 output_servo" \
        "xota2 i2p i2n x2p x2n cmc2 vbp vbpc vbnc vbn VDD 0 ota_folded2" \
        "xcm2 cmc2 x2p x2n VCMO vbn servo_cm" \
        ".nodeset v(x1p)=0.9 v(x1n)=0.9 v(x2p)=0.9 v(x2n)=0.9 v(i1p)=0.3 v(i1n)=0.3 v(i2p)=0.3 v(i2n)=0.3" "" \
        ".control"
    set point_lines [list "op" \
                         "let output1 = v(x1p) - v(x1n)" \
                         "let input1 = v(i1p) - v(i1n)" \
                         "let output2 = v(x2p) - v(x2n)" \
                         "let input2 = v(i2p) - v(i2n)"]
    foreach target $ota_targets {
        lappend lines "alter vtarget1 dc = $target" "alter vtarget2 dc = $target" {*}$point_lines \
            "echo ota_point $target \$&output1 \$&input1 \$&output2 \$&input2"
    }
    # The servo holds each output at its target less the OTA's own offset, so the zero point is
    # run again with each target at the input that the zero target needed, which brings the
    # output within the offset over the gain of zero on a die with mismatch.
    lappend lines "alter vtarget1 dc = 0" "alter vtarget2 dc = 0" "op" \
        "let null1 = v(i1p) - v(i1n)" "let null2 = v(i2p) - v(i2n)" \
        "alter vtarget1 dc = \$&null1" "alter vtarget2 dc = \$&null2" {*}$point_lines \
        "echo ota_zero \$&output1 \$&input1 \$&output2 \$&input2" \
        "ac lin 1 1 1" \
        "let gain1 = mag(v(x1p) - v(x1n))" \
        "let gain2 = mag(v(x2p) - v(x2n))" \
        "echo ota_gain \$&gain1 \$&gain2" \
        ".endc" ".end"
    set log [run $point model_ota "[join $lines \n]\n"]

    set found [regexp -all -inline -line {^ota_point\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$} $log]
    if {[llength $found] != 6 * [llength $ota_targets]} {
        error "model_ota printed [expr {[llength $found] / 6}] operating points of [llength $ota_targets]"
    }
    set targets {}
    foreach stage {1 2} {
        set outputs($stage) {}
        set inputs($stage) {}
    }
    foreach {line target output1 input1 output2 input2} $found {
        lappend targets $target
        foreach stage {1 2} {
            lappend outputs($stage) [set output$stage]
            lappend inputs($stage) [set input$stage]
        }
    }
    if {$targets ne [join $ota_targets]} {
        error "model_ota printed operating points at '$targets', not at '$ota_targets'"
    }
    set zero [lsearch -exact $ota_targets 0]
    if {![regexp -line {^ota_zero\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$} $log -> output(1) input(1) output(2) input(2)]} {
        error "model_ota printed no nulled zero point"
    }
    foreach stage {1 2} {
        set outputs($stage) [lreplace $outputs($stage) $zero $zero $output($stage)]
        set inputs($stage) [lreplace $inputs($stage) $zero $zero $input($stage)]
    }
    if {![regexp -line {^ota_gain\s+(\S+)\s+(\S+)\s*$} $log -> gains(1) gains(2)]} {
        error "model_ota printed no small-signal gains"
    }
    set figures {}
    foreach stage {1 2} {
        measure::require_numbers [list $gains($stage)] "OTA$stage gain"
        if {!($gains($stage) > 1)} {
            error "OTA$stage has a gain of $gains($stage)"
        }
        if {[catch {ota_swing $outputs($stage) $inputs($stage) $swing_error} result]} {
            error "OTA$stage: $result"
        }
        dict set result gain $gains($stage)
        dict set figures $stage $result
    }
    return $figures
}

# The StrongARM as in the modulator: x2 about VCMO through OTA2's 5 kOhm with
# integrator 2's output load, the clock with the phase generator's 0.4 ns edges.
# Each input moves 125 ns before its decision, and y is read 100 ns after it.
proc model_run::comparator_run {point} {
    variable ramp_span
    variable ramp_step
    set period $modulator_run::period
    set first $period
    set steps [expr {int(round(2.0 * $ramp_span / $ramp_step))}]
    set inputs {}
    for {set k 0} {$k <= $steps} {incr k} {
        lappend inputs [expr {-$ramp_span + $k * $ramp_step}]
    }
    for {set k 0} {$k <= $steps} {incr k} {
        lappend inputs [expr {$ramp_span - $k * $ramp_step}]
    }
    set points [list 0 [format %.6g [expr {[lindex $inputs 0] / 2.0}]]]
    set index 0
    foreach input $inputs {
        if {$index > 0} {
            set change [expr {$first + $index * $period - 125e-9}]
            lappend points [format %.6e $change] [format %.6g [expr {[lindex $inputs $index-1] / 2.0}]] \
                [format %.6e [expr {$change + 2e-9}]] [format %.6g [expr {$input / 2.0}]]
        }
        incr index
    }
    set stop [expr {$first + [llength $inputs] * $period}]

    set lines [head $point "model parameters: comparator threshold from a rising and a falling ramp"]
    lappend lines "" "vdd VDD 0 {vdd}" \
        [format "vclk clock_source 0 pulse(0 {vdd} %.6e 0.4n 0.4n 228n %.6e)" $first $period] \
        "rclk clock_source clk 100" \
        "vcm cm 0 {vdd/2}" \
        "vdp xps cm pwl([join $points])" \
        "vdn cm xns pwl([join $points])" \
        "rsp xps x2p 5k" \
        "rsn xns x2n 5k" \
        "xclp x2p 0 sky130_fd_pr__cap_mim_m3_1 w=15 l=15" \
        "xcln x2n 0 sky130_fd_pr__cap_mim_m3_1 w=15 l=15" \
        "cwp x2p 0 30f" \
        "cwn x2n 0 30f" \
        "xdut x2p x2n clk y yb VDD 0 strongarm" \
        "xcy y 0 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2" "" \
        ".save v(y) v(VDD)" \
        [format ".tran 1n %.6e 0 10n" $stop] \
        [format ".meas tran vdd_pin avg v(VDD) from=%.6e to=%.6e" [expr {$stop - $period}] $stop]
    set names {}
    for {set k 0} {$k < [llength $inputs]} {incr k} {
        lappend lines [format ".meas tran y_%d find v(y) at=%.6e" $k [expr {$first + $k * $period + 100e-9}]]
        lappend names y_$k
    }
    lappend lines ".end"
    set log [run $point model_comparator "[join $lines \n]\n"]

    set values [measure::log_values $log $names]
    set levels {}
    foreach name $names {
        lappend levels [dict get $values $name]
    }
    set bits [measure::bits_from_levels $levels [dict get $point vdd]]
    return [ramp_threshold $inputs $bits [expr {$steps + 1}]]
}

# The noise bench's deck and estimate: the summing nodes' noise in closed loop in
# phase 2, referred by scripts/noise_post.tcl with the bench's own options
proc model_run::noise_options {} {
    variable root
    set text [measure::read_text [file join $root signoff dsm2.toml]]
    if {![regexp {post\s*=\s*"tclsh scripts/noise_post\.tcl([^"]*)"} $text -> options]} {
        error "signoff/dsm2.toml has no noise bench post line"
    }
    return [string trim $options]
}

proc model_run::noise_run {point} {
    variable root
    set folder [dict get $point folder]
    set data [file join $folder noise.dat]
    file delete $data
    set lines [head $point "model parameters: in-band input noise, an estimate from .noise and kT/C"]
    foreach file {spice/cap_units.spice spice/integrator1.spice spice/integrator2.spice
                  benches/include/loop_servo.spice benches/include/int1_wiring.spice benches/include/int1_parts.spice} {
        lappend lines ".include \"[file join $root $file]\""
    }
    # ngspice runs no noise analysis under KLU, which the header chooses
    lappend lines ".option sparse" ".param ph=2"
    lappend lines {*}[references]
    lappend lines "* SUMMING NODES IN CLOSED LOOP" \
        "vnota gp sp dc 0 ac 1" \
        "xc VDD VREFMID TRIMP TRIMN VCMO vref vbp vbpc vbnc vbn sp sn gp sn op on op on cm cm int1_parts" \
        "xs sp sn op on VREFMID servo_dm" \
        "xm cm op on VCMO vbn servo_cm" "" \
        ".noise v(sp,sn) vnota dec 20 1 10g" \
        ".control" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "run" \
        "setplot noise1" \
        "wrdata $data onoise_spectrum" \
        ".endc" ".end"
    run $point model_noise "[join $lines \n]\n"

    # noise_post.tcl reads noise.dat in SIGNOFF_DIR and takes kT/C at SIGNOFF_TEMP. Both are set
    # to the point's for the call, as the trim search runs its blocks at 27 C in a folder of its own.
    set options [noise_options]
    set saved {}
    foreach {name value} [list SIGNOFF_DIR $folder SIGNOFF_TEMP [dict get $point temp]] {
        if {[info exists ::env($name)]} {
            dict set saved $name $::env($name)
        }
        set ::env($name) $value
    }
    set failed [catch {exec [info nameofexecutable] [file join $root scripts noise_post.tcl] {*}$options 2>@1} output]
    foreach name {SIGNOFF_DIR SIGNOFF_TEMP} {
        unset ::env($name)
        if {[dict exists $saved $name]} {
            set ::env($name) [dict get $saved $name]
        }
    }
    if {$failed} {
        error "the noise estimate failed: $output"
    }
    set inband [expr {[dict get [measure::log_values $output inband_uv] inband_uv] * 1e-6}]
    set osr [dict get $options --osr]
    return [dict create inband $inband osr $osr sample [sample_noise $inband $osr]]
}

# One cycle of the first integrator stage at code 0, with y at 1 in it
proc model_run::stage_run {point} {
    variable step_input
    variable phase2_end
    variable tail_spacing
    variable stage_settings
    set period $modulator_run::period
    set late $modulator_run::x1_time
    set extra {}
    for {set k 0} {$k <= 1} {incr k} {
        foreach side {p n} {
            lappend extra [format ".meas tran x2%s_late_%d find v(xdut.x2%s) at=%.6e" $side $k $side [expr {$k * $period + $late}]]
        }
    }
    for {set k 0} {$k <= 2} {incr k} {
        set time [expr {$phase2_end - (2 - $k) * $tail_spacing}]
        foreach stage {1 2} {
            foreach side {p n} {
                lappend extra [format ".meas tran x%d%s_tail_%d find v(xdut.x%d%s) at=%.6e" \
                                   $stage $side $k $stage $side $time]
            }
        }
    }
    set settings $stage_settings
    dict set settings extra $extra
    set schedule {{step 0 1}}
    set temp [dict get $point temp]
    set vdd [dict get $point vdd]
    set log [modulator_run::simulate $point model_stage \
                 "model parameters: first integrator stage at $temp C and $vdd V, $step_input V in, y at 1" \
                 $temp $vdd $step_input $schedule $settings]

    set names {vref_w0 y_0}
    for {set k 0} {$k <= 1} {incr k} {
        lappend names x1p_$k x1n_$k x2p_late_$k x2n_late_$k
    }
    for {set k 0} {$k <= 2} {incr k} {
        lappend names x1p_tail_$k x1n_tail_$k x2p_tail_$k x2n_tail_$k
    }
    set values [measure::log_values $log $names]
    foreach name {x1_late x2_late x1_tail x2_tail} {
        set $name {}
    }
    for {set k 0} {$k <= 1} {incr k} {
        lappend x1_late [expr {[dict get $values x1p_$k] - [dict get $values x1n_$k]}]
        lappend x2_late [expr {[dict get $values x2p_late_$k] - [dict get $values x2n_late_$k]}]
    }
    for {set k 0} {$k <= 2} {incr k} {
        lappend x1_tail [expr {[dict get $values x1p_tail_$k] - [dict get $values x1n_tail_$k]}]
        lappend x2_tail [expr {[dict get $values x2p_tail_$k] - [dict get $values x2n_tail_$k]}]
    }
    set bit [measure::bits_from_levels [list [dict get $values y_0]] $vdd]
    set reference [dict get $values vref_w0]
    set figures [step_figures $x1_late $x2_late $x1_tail $x2_tail $bit $reference $step_input]
    dict set figures reference $reference
    return $figures
}

# Every block run at the point. The noise run is left out where the model runs
# without noise.
proc model_run::blocks {point noise} {
    set blocks [dict create ota [ota_run $point] comparator [comparator_run $point] stage [stage_run $point]]
    if {$noise} {
        dict set blocks noise [noise_run $point]
    }
    return $blocks
}

# MODEL

# Instance parameters of dsm2_model. The trim dict is offset_run::trim's; without
# one the model has no offset, and without bit weights it takes the nominal ones.
proc model_run::parameters {blocks trim} {
    variable switched1
    variable switched2
    variable model_seed
    set ota [dict get $blocks ota]
    set stage [dict get $blocks stage]
    set parameters [dict create VREF [dict get $stage reference]]
    foreach index {1 2} switched [list $switched1 $switched2] {
        set gain [dict get $ota $index gain]
        set settle [dict get $stage settle$index]
        dict set parameters A$index [capacitor_ratio [dict get $stage scale$index] $settle $gain $switched]
        dict set parameters GAIN$index $gain
        dict set parameters SWITCHED$index $switched
        dict set parameters SETTLE$index $settle
        dict set parameters X${index}_LIMIT [dict get $ota $index limit]
    }
    dict set parameters COMPARATOR_OFFSET [dict get $blocks comparator offset]
    if {[dict size $trim]} {
        dict set parameters OFFSET [dict get $trim offset0]
        dict set parameters STEP [dict get $trim step]
        set bit 0
        foreach weight [dict get $trim weights] {
            dict set parameters W$bit $weight
            incr bit
        }
    }
    dict set parameters NOISE [expr {[dict exists $blocks noise] ? [dict get $blocks noise sample] : 0.0}]
    dict set parameters SEED $model_seed
    return $parameters
}

# A stimulus is {dc VOLTS} or {sine AMPLITUDE BIN LENGTH}, a tone of BIN cycles
# in LENGTH.
proc model_run::stimulus_line {stimulus} {
    switch -- [lindex $stimulus 0] {
        dc {
            lassign $stimulus kind level
            measure::require_numbers [list $level] "DC input"
            return [format "vin = %.10g;" $level]
        }
        sine {
            lassign $stimulus kind amplitude bin length
            measure::require_numbers [list $amplitude $bin $length] "sine input"
            return [format "vin = %.10g * \$sin(6.283185307179586 * %d.0 * cycle / %d.0);" $amplitude $bin $length]
        }
    }
    error "unknown stimulus '$stimulus'"
}

proc model_run::top_text {parameters stimulus code cycles bits_file} {
    if {![string is integer -strict $cycles] || $cycles < 1} {
        error "cycle count '$cycles' is not a positive integer"
    }
    set overrides {}
    dict for {name value} $parameters {
        measure::require_numbers [list $value] "model parameter $name"
        lappend overrides [format "        .%s(%s)" $name [expr {$name eq "SEED" ? $value : [format %.12g $value]}]]
    }
    set trim "6'b[join [measure::trim_bits $code] {}]"
    return "// Testbench of one model run, written by scripts/model_run.tcl.
`timescale 1ns / 1ps
module model_top;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    real vin = 0.0;
    logic \[5:0\] trim = $trim;
    logic y;
    real x1;
    real x2;
    real x1_peak = 0.0;
    real x2_peak = 0.0;
    integer cycle;
    integer bits;

    dsm2_model #(
[join $overrides ,\n]
    ) model (.clk(clk), .rst_n(rst_n), .vin(vin), .trim(trim), .y(y), .x1(x1), .x2(x2));

    initial begin
        bits = \$fopen(\"$bits_file\", \"w\");
        if (bits == 0) begin
            \$display(\"error: cannot write $bits_file\");
            \$finish;
        end
        #250 rst_n = 1'b1;
        for (cycle = 0; cycle < $cycles; cycle = cycle + 1) begin
            [stimulus_line $stimulus]
            #250 clk = 1'b1;
            #1 \$fwrite(bits, \"%0d\\n\", y ? 1 : -1);
            if (x1 > x1_peak) x1_peak = x1;
            if (-x1 > x1_peak) x1_peak = -x1;
            if (x2 > x2_peak) x2_peak = x2;
            if (-x2 > x2_peak) x2_peak = -x2;
            #249 clk = 1'b0;
        end
        \$fclose(bits);
        \$display(\"x1_peak = %.6g\", x1_peak);
        \$display(\"x2_peak = %.6g\", x2_peak);
        \$display(\"cycles = %0d\", cycle);
        \$finish;
    end

endmodule
"
}

# Writes the top into the folder as NAME.sv, runs it in Icarus and returns the
# bits (-1 or +1, one a cycle from the first clock after reset) and the peak states.
proc model_run::simulate {folder name parameters stimulus code cycles} {
    variable model_file
    set top [file join $folder $name.sv]
    set image [file join $folder $name.vvp]
    set bits_file [file join $folder $name.bits]
    file delete $image $bits_file
    set channel [open $top w]
    puts -nonewline $channel [top_text $parameters $stimulus $code $cycles $bits_file]
    close $channel

    if {[catch {exec iverilog -g2012 -I [file dirname $model_file] -o $image $top $model_file 2>@1} message]} {
        error "iverilog could not build $name: $message"
    }
    if {[catch {exec vvp -n $image 2>@1} output]} {
        error "vvp failed in $name: $output"
    }
    set log [file join $folder $name.log]
    set channel [open $log w]
    puts -nonewline $channel $output
    close $channel
    if {[regexp -line -nocase {^.*(error|warning).*$} $output line]} {
        error "$name: $line"
    }
    set values [measure::log_values $output {x1_peak x2_peak cycles}]
    if {[dict get $values cycles] != $cycles} {
        error "$name ran [dict get $values cycles] cycles, not $cycles"
    }
    set bits [split [string trim [measure::read_text $bits_file]] \n]
    if {[llength $bits] != $cycles} {
        error "$name wrote [llength $bits] bits in $cycles cycles"
    }
    foreach bit $bits {
        if {$bit ne "1" && $bit ne "-1"} {
            error "$name wrote the bit '$bit'"
        }
    }
    return [dict create bits $bits x1_peak [dict get $values x1_peak] x2_peak [dict get $values x2_peak]]
}

# DC AGREEMENT

# The model at the dc bench's point, code and input, over its settle and averaged
# cycles. The transistor transient is noiseless, so the parameters hold no noise.
proc model_run::dc_mean {point parameters code input settle_cycles average_cycles} {
    set run [simulate [dict get $point folder] model_dc $parameters [list dc $input] $code \
                 [expr {$settle_cycles + $average_cycles}]]
    return [measure::triangular_mean [lrange [dict get $run bits] $settle_cycles end]]
}
