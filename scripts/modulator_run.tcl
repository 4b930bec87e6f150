source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval modulator_run {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable period 500e-9
    variable x1_time 220e-9                ;# x1 sample, late in phase 1
    variable bit_time 400e-9               ;# y sample, in phase 2
    variable trim_time 50e-9               ;# trim pins change early in phase 1
    variable common_mode_time 300e-9       ;# input common mode changes in phase 2
    variable cycles_run 0
    variable seconds_run 0.0
    variable figures {}
}

# ENVIRONMENT

proc modulator_run::setting {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set"
    }
    return $::env($name)
}

proc modulator_run::point {} {
    set point [dict create folder [setting SIGNOFF_DIR] header [setting SIGNOFF_HEADER] \
                   temp [setting SIGNOFF_TEMP] vdd [setting SIGNOFF_VDD]]
    foreach name {temp vdd} {
        if {![measure::is_number [dict get $point $name]]} {
            error "SIGNOFF_[string toupper $name] is '[dict get $point $name]', not a number"
        }
    }
    foreach name {folder header} {
        if {![file exists [dict get $point $name]]} {
            error "[dict get $point $name] does not exist"
        }
    }
    dict set point netlist [netlists]
    return $point
}

# By hand, without signoff, the leaf cells are read from the build.
proc modulator_run::netlists {} {
    variable root
    if {[info exists ::env(SIGNOFF_NETLIST)] && $::env(SIGNOFF_NETLIST) ne ""} {
        set files [list $::env(SIGNOFF_NETLIST)]
    } else {
        set files [lsort [glob -nocomplain -directory [file join $root build netlist] *.spice]]
        puts stderr "note: SIGNOFF_NETLIST is not set, so the leaf cells come from build/netlist"
    }
    if {![llength $files]} {
        error "no leaf-cell netlist found"
    }
    foreach file $files {
        if {![file isfile $file]} {
            error "$file does not exist"
        }
    }
    return $files
}

proc modulator_run::at_trim_point {point} {
    return [expr {abs([dict get $point temp] - 27) < 0.01 && abs([dict get $point vdd] - 1.8) < 1e-6}]
}

# SCHEDULE

# A schedule is a list of windows {name code cycles ?common_mode?}. A window named settle
# is run but not measured. Windows follow each other without a gap, because
# the trim selects act only in phase 2 and the pins change in phase 1.
proc modulator_run::schedule_cycles {schedule} {
    set total 0
    foreach window $schedule {
        incr total [lindex $window 2]
    }
    return $total
}

proc modulator_run::trim_sources {schedule vdd} {
    variable period
    variable trim_time
    set pins {trim5 trim4 trim3 trim2 trim1 trim0}
    set levels {}
    set cycle 0
    foreach window $schedule {
        lassign $window name code cycles
        set bits [measure::trim_bits $code]
        for {set pin 0} {$pin < 6} {incr pin} {
            set level [expr {[lindex $bits $pin] ? $vdd : 0}]
            if {$cycle == 0} {
                lappend points($pin) 0 $level
            } elseif {$level != [lindex $levels $pin]} {
                set edge [expr {$cycle * $period + $trim_time}]
                lappend points($pin) [format %.6e $edge] [lindex $levels $pin] [format %.6e [expr {$edge + 2e-9}]] $level
            }
        }
        set levels {}
        foreach bit $bits {
            lappend levels [expr {$bit ? $vdd : 0}]
        }
        incr cycle $cycles
    }
    set lines {}
    for {set pin 0} {$pin < 6} {incr pin} {
        set name [lindex $pins $pin]
        lappend lines "v$name ${name}_source 0 pwl($points($pin))"
        lappend lines "r$name ${name}_source $name 1k"
    }
    return [join $lines \n]
}

# A settle window can move the input common mode. The inputs move in phase 2 of its first cycle,
# while they are not sampled, and its later cycles sample the new level. The edge's own kick
# through the wiring to the summing nodes falls in that first cycle, which is not measured.
# Without any level the inputs stay at input_common_mode.
proc modulator_run::input_sources {schedule vin} {
    variable period
    variable common_mode_time
    set points {}
    set level ""
    set cycle 0
    foreach window $schedule {
        lassign $window name code cycles common_mode
        if {$common_mode eq ""} {
            set common_mode [input_common_mode]
        } elseif {![measure::is_number $common_mode]} {
            error "window $name's input common mode '$common_mode' is not a number"
        }
        if {$level eq ""} {
            lappend points 0 $common_mode
        } elseif {$common_mode != $level} {
            if {$name ne "settle"} {
                error "window $name moves the input common mode, which only a settle window may"
            }
            set edge [expr {$cycle * $period + $common_mode_time}]
            lappend points $edge $level [expr {$edge + 2e-9}] $common_mode
        }
        set level $common_mode
        incr cycle $cycles
    }
    set lines {}
    foreach side {p n} sign {1 -1} {
        if {[llength $points] == 2} {
            lappend lines [format "vs$side vin${side}_source 0 %.6g" [expr {[lindex $points 1] + $sign * $vin / 2.0}]]
        } else {
            set levels [lmap {time value} $points {format "%.6e %.6g" $time [expr {$value + $sign * $vin / 2.0}]}]
            lappend lines "vs$side vin${side}_source 0 pwl([join $levels])"
        }
        lappend lines "ri$side vin${side}_source vin$side 1k"
    }
    return [join $lines \n]
}

# DECK

# Supply, the 0.6 V reference through 100 Ohm and the 10 uA bias current with its source's
# 10 MOhm and 1 pF
proc modulator_run::supply_sources {} {
    return [list "vdd VDD 0 {vdd}" \
                "vbs bench_supply 0 {vdd}" \
                "vrs vref_source 0 0.6" \
                "rrs vref_source vref 100" \
                "ibs bench_supply ibias 10u" \
                "rbs bench_supply ibias 10meg" \
                "cbs bench_supply ibias 1p"]
}

# 0.3 V, or the corner's vincm where a crossing sets one
proc modulator_run::input_common_mode {} {
    foreach name {SIGNOFF_VINCM SIGNOFF_vincm} {
        if {[info exists ::env($name)] && $::env($name) ne ""} {
            if {![measure::is_number $::env($name)]} {
                error "$name is '$::env($name)', not a number"
            }
            return $::env($name)
        }
    }
    return 0.3
}

# True when the cell netlists hold the first integrator flat, as its extraction is. Under
# --schematic signoff puts the hand-written integrator1 into the cell netlist too, and that one
# instantiates its CMFB (cmfb_sc), whose plates go by hierarchical names.
# The body is scanned line by line: a non-greedy regular expression over the extraction's
# 170 kB took minutes of Tcl's time in every deck.
proc modulator_run::extracted_integrator {files} {
    foreach file $files {
        set inside 0
        set hierarchical 0
        foreach line [split [measure::read_text $file] \n] {
            if {!$inside} {
                set inside [regexp -nocase {^\.subckt\s+integrator1\s} $line]
            } elseif {[regexp -nocase {^\.ends} $line]} {
                return [expr {!$hierarchical}]
            } elseif {[regexp -nocase {^[x+].*\scmfb_sc\s*$} $line]} {
                set hierarchical 1
            }
        }
        if {$inside} {
            error "integrator1 in $file has no .ends"
        }
    }
    return 0
}

# The settings are a dict:
#   circuit   modulator, or integrator for the first integrator alone with the loop's idle bit
#             pattern (benches/include/integrator_stage.spice)
#   max_step  largest time step of the transient
#   reltol    optional, tightens the header's options for this deck
#   trtol     optional, the truncation-error factor for this deck (a deck without the comparator
#             can leave the header's trtol=1, which only the StrongARM's regeneration needs)
#   method    optional, gear or trap, the integration method for this deck in place of the
#             header's
#   save      optional, more vectors to keep
#   sample_x2 optional, 1 to sample x2 beside x1 in the measured windows
#   extra     optional, more lines before .end
# With a start, a dict of the operating point's vbn, VCMO and VREFMID, the deck is the transient;
# without one it is the operating-point deck that finds them.
proc modulator_run::deck {title point temp vdd vin schedule settings {start ""}} {
    variable root
    variable period
    variable x1_time
    variable bit_time
    foreach key {circuit max_step} {
        if {![dict exists $settings $key]} {
            error "the deck settings have no $key"
        }
    }
    set circuit [dict get $settings circuit]
    set step [dict get $settings max_step]
    if {![measure::is_number $step] || !($step > 0)} {
        error "largest time step '$step' is not a positive number"
    }
    set cycles [schedule_cycles $schedule]
    set stop [expr {$cycles * $period + $x1_time + 10e-9}]
    array set sampled {}

    set lines [list "* $title" ".include \"[dict get $point header]\""]
    if {[dict exists $settings reltol]} {
        set reltol [dict get $settings reltol]
        if {![measure::is_number $reltol] || !($reltol > 0)} {
            error "reltol '$reltol' is not a positive number"
        }
        lappend lines ".option reltol=$reltol"
    }
    if {[dict exists $settings trtol]} {
        set trtol [dict get $settings trtol]
        if {![measure::is_number $trtol] || !($trtol > 0)} {
            error "trtol '$trtol' is not a positive number"
        }
        lappend lines ".option trtol=$trtol"
    }
    if {[dict exists $settings method]} {
        set method [dict get $settings method]
        if {$method ni {gear trap}} {
            error "integration method '$method' is neither gear nor trap"
        }
        lappend lines ".option method=$method"
    }
    lappend lines ".temp $temp" ".param vdd=$vdd"
    foreach file [dict get $point netlist] {
        lappend lines ".include \"$file\""
    }
    lappend lines ".include \"[file join $root spice modulator.spice]\""
    if {$circuit eq "integrator"} {
        lappend lines ".include \"[file join $root benches include integrator_stage.spice]\""
    }
    set extracted [extracted_integrator [dict get $point netlist]]
    lappend lines ""

    lappend lines "* BENCH SOURCES" {*}[supply_sources] \
        "vp1 phi1_source 0 pulse(0 {vdd} 0 2n 2n 226n 500n)" \
        "rp1 phi1_source phi1 100" \
        "vp2 phi2_source 0 pulse(0 {vdd} 250n 2n 2n 226n 500n)" \
        "rp2 phi2_source phi2 100" \
        [input_sources $schedule $vin] \
        [trim_sources $schedule $vdd] ""

    if {$circuit eq "integrator"} {
        lappend lines "* FIRST INTEGRATOR, y ALTERNATING FROM 1 IN CYCLE 0" \
            "vy bit 0 pulse(0 {vdd} 8n 2n 2n 498n 1u)" \
            "xdut VDD 0 vinp vinn vref ibias phi1 phi2 trim5 trim4 trim3 trim2 trim1 trim0 dout bit integrator_stage"
    } elseif {$circuit eq "modulator"} {
        lappend lines "* MODULATOR" \
            "xdut VDD 0 vinp vinn vref ibias phi1 phi2 trim5 trim4 trim3 trim2 trim1 trim0 dout modulator"
    } else {
        error "unknown circuit '$circuit'"
    }
    if {$start eq ""} {
        lappend lines "cdout dout 0 20f" "" ".control" "op" "print v(xdut.vbn) v(xdut.VCMO) v(xdut.VREFMID)" ".endc" ".end"
        return "[join $lines \n]\n"
    }
    foreach key {vbn vcmo vrefmid} {
        if {![dict exists $start $key] || ![measure::is_number [dict get $start $key]]} {
            error "the start has no $key"
        }
    }
    set vbn [format %.6g [dict get $start vbn]]
    set vcmo [format %.6g [dict get $start vcmo]]
    set vrefmid [format %.6g [dict get $start vrefmid]]
    # Each CMFB starts at its balance: cmctrl and the refresh capacitors' tops at the vbn bias,
    # their bottoms at VCMO, both read from the operating point at this corner. With guessed
    # levels x1's common mode fell 0.43 V in the first phase and took some 15 cycles to return at
    # 125 C, and the offset fit read the summing nodes' common mode following it as a leak
    # (doc/notes/offset-start.md).
    # x1 of the first integrator alone starts at +0.15 V, half a DAC step, so that the alternating
    # bit holds it about zero as the modulator's loop does.
    set x1 [expr {$circuit eq "integrator" ? 0.075 : 0}]
    lappend lines "cdout dout 0 20f" \
        ".ic v(xdut.x1p)={vdd/2+$x1} v(xdut.x1n)={vdd/2-$x1} v(xdut.x2p)={vdd/2} v(xdut.x2n)={vdd/2}"
    # The extraction is flat, so the CMFB's plates inside the drawn first integrator are xcmfb_topp.
    foreach stage {xi1 xi2} {
        set cmfb [expr {$stage eq "xi1" && $extracted ? "xdut.$stage.xcmfb_" : "xdut.$stage.xcmfb."}]
        lappend lines ".ic v(xdut.$stage.cmc)=$vbn v(${cmfb}topp)=$vbn v(${cmfb}topn)=$vbn" \
            ".ic v(${cmfb}botp)=$vcmo v(${cmfb}botn)=$vcmo"
    }
    # Each summing node starts at VREFMID from the same operating point, where phase 1 leaves the
    # input capacitors' top plates.
    foreach stage {xi1 xi2} {
        lappend lines ".ic v(xdut.$stage.sp)=$vrefmid v(xdut.$stage.sn)=$vrefmid"
    }
    lappend lines ""

    set saves [list v(VDD) v(xdut.x1p) v(xdut.x1n) v(xdut.y) v(xdut.vref_i)]
    set sample_x2 [expr {[dict exists $settings sample_x2] && [dict get $settings sample_x2]}]
    if {$sample_x2} {
        lappend saves v(xdut.x2p) v(xdut.x2n)
    }
    if {[dict exists $settings save]} {
        lappend saves {*}[dict get $settings save]
    }
    lappend lines "* SAMPLES" \
        ".save [join $saves]" \
        [format ".tran 1n %.6e 0 %.6g" $stop $step] \
        [format ".meas tran vdd_pin avg v(VDD) from=%.6e to=%.6e" [expr {$stop - $period}] $stop]
    set cycle 0
    set index 0
    foreach window $schedule {
        lassign $window name code count
        if {$name ne "settle"} {
            set start [expr {$cycle * $period + $x1_time}]
            lappend lines [format ".meas tran vref_w%d avg v(xdut.vref_i) from=%.6e to=%.6e" \
                               $index $start [expr {$start + $count * $period}]]
            for {set k $cycle} {$k <= $cycle + $count} {incr k} {
                if {[info exists sampled($k)]} {
                    continue
                }
                set sampled($k) 1
                set time [expr {$k * $period + $x1_time}]
                lappend lines [format ".meas tran x1p_%d find v(xdut.x1p) at=%.6e" $k $time]
                lappend lines [format ".meas tran x1n_%d find v(xdut.x1n) at=%.6e" $k $time]
                if {$sample_x2} {
                    lappend lines [format ".meas tran x2p_%d find v(xdut.x2p) at=%.6e" $k $time]
                    lappend lines [format ".meas tran x2n_%d find v(xdut.x2n) at=%.6e" $k $time]
                }
            }
            for {set k $cycle} {$k < $cycle + $count} {incr k} {
                lappend lines [format ".meas tran y_%d find v(xdut.y) at=%.6e" $k [expr {$k * $period + $bit_time}]]
            }
        }
        incr index
        incr cycle $count
    }
    if {[dict exists $settings extra]} {
        lappend lines {*}[dict get $settings extra]
    }
    lappend lines ".end"
    return "[join $lines \n]\n"
}

# RUNNING NGSPICE

# Runs one deck in the point's folder and returns its log. It fails on any ngspice error and
# when the analysis ran at another temperature than asked.
proc modulator_run::run_deck {folder name text temp} {
    set deck_file [file join $folder $name.sp]
    set log_file [file join $folder $name.log]
    set error_file [file join $folder $name.err]
    set channel [open $deck_file w]
    puts -nonewline $channel $text
    close $channel

    # one thread a run, as the sign-off runs several benches side by side
    set ::env(OMP_NUM_THREADS) 1
    if {[catch {exec ngspice -b $deck_file > $log_file 2> $error_file} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            error "ngspice exited with status [lindex $code 2] in $name, see $log_file"
        }
        error "ngspice did not run for $name: $message"
    }
    set text "[measure::read_text $log_file]\n[measure::read_text $error_file]"
    set errors [measure::log_errors $text]
    if {[llength $errors]} {
        error "ngspice reported in $name: [lindex $errors 0]"
    }
    set temperatures [measure::log_temperatures $text]
    if {[llength $temperatures] != 1 || abs([lindex $temperatures 0] - $temp) > 0.01} {
        error "$name ran at '$temperatures' C, not at $temp C"
    }
    return $text
}

# vbn, VCMO and VREFMID as the operating-point deck printed them
proc modulator_run::start_levels {text name} {
    set start [dict create]
    foreach {key node} {vbn vbn vcmo vcmo vrefmid vrefmid} {
        set found [regexp -all -inline -line -nocase "^v\\(xdut\\.$node\\)\\s*=\\s*(\\S+)\\s*\$" $text]
        if {[llength $found] != 2 || ![measure::is_number [lindex $found 1]]} {
            error "$name printed no single value of v(xdut.$node)"
        }
        dict set start $key [lindex $found 1]
    }
    return $start
}

# An operating point first gives the CMFBs' balance and VREFMID at the point, then the transient
# runs from them. The run fails on any ngspice error, on a missing measure, and when the analysis ran at
# another temperature or supply than asked.
proc modulator_run::simulate {point name title temp vdd vin schedule settings} {
    variable cycles_run
    variable seconds_run
    set folder [dict get $point folder]
    set started [clock milliseconds]
    set text [run_deck $folder ${name}_op [deck "$title, operating point" $point $temp $vdd $vin $schedule $settings] $temp]
    set start [start_levels $text ${name}_op]
    set text [run_deck $folder $name [deck $title $point $temp $vdd $vin $schedule $settings $start] $temp]
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]

    set supply [dict get [measure::log_values $text vdd_pin] vdd_pin]
    if {abs($supply - $vdd) > 1e-3} {
        error "$name ran at a supply of $supply V, not at $vdd V"
    }

    set cycles [schedule_cycles $schedule]
    incr cycles_run $cycles
    set seconds_run [expr {$seconds_run + $seconds}]
    puts stderr [format "note: %s ran %d cycles in %.1f s" $name $cycles $seconds]
    return $text
}

# Fits the measured windows of a finished run together (one B and one leak, an A for
# each window), and returns a dict per window name with its code, offset and fit. A leak
# given is taken as it is.
proc modulator_run::fit_windows {text schedule vdd {leak ""}} {
    set names {}
    set windows {}
    set cycle 0
    set index 0
    foreach window $schedule {
        lassign $window name code count
        if {$name ne "settle"} {
            set measures [list vref_w$index]
            for {set k $cycle} {$k <= $cycle + $count} {incr k} {
                lappend measures x1p_$k x1n_$k
            }
            for {set k $cycle} {$k < $cycle + $count} {incr k} {
                lappend measures y_$k
            }
            set values [measure::log_values $text $measures]
            set samples {}
            for {set k $cycle} {$k <= $cycle + $count} {incr k} {
                lappend samples [expr {[dict get $values x1p_$k] - [dict get $values x1n_$k]}]
            }
            set levels {}
            for {set k $cycle} {$k < $cycle + $count} {incr k} {
                lappend levels [dict get $values y_$k]
            }
            set reference [dict get $values vref_w$index]
            lappend names [list $name $code $reference]
            lappend windows [list $samples [measure::bits_from_levels $levels $vdd] $reference]
        }
        incr index
        incr cycle $count
    }
    set results {}
    foreach entry $names fit [measure::offset_fit_windows $windows $leak] {
        lassign $entry name code reference
        dict set fit code $code
        dict set fit reference $reference
        dict set results $name $fit
    }
    return $results
}

# FIGURES

# Figures and remarks are held until the bench has finished, so that a run
# that fails part way prints none of them.
proc modulator_run::figure {name value {format %.6g}} {
    variable figures
    lappend figures "$name = [format $format $value]"
}

proc modulator_run::remark {text} {
    variable figures
    lappend figures $text
}

proc modulator_run::report {} {
    variable figures
    variable cycles_run
    variable seconds_run
    figure cycles_run $cycles_run %d
    figure ngspice_s $seconds_run %.1f
    foreach line $figures {
        puts $line
    }
}

# TRIM RUN AT 27 C AND 1.8 V

# A trim schedule starts with a settle window at code 0, then holds windows
# {code cycles} named by their codes, the first at code 0 and each later one
# after a settle window at its code. With every bit alone it gives the bit
# weights too, and with code 0 and +-31 only the step and ranges.
proc modulator_run::trim_schedule {settle_cycles change_cycles windows} {
    if {[lindex $windows 0 0] != 0} {
        error "a trim schedule starts with its code-0 window"
    }
    set schedule [list [list settle 0 $settle_cycles]]
    foreach window $windows {
        lassign $window code cycles
        if {$code != 0 && $change_cycles > 0} {
            lappend schedule [list settle $code $change_cycles]
        }
        lappend schedule [list code$code $code $cycles]
    }
    return $schedule
}

# The step is a line through every window's offset against its code, the
# nominal step is the pin reference over 32 and over the 48 units of Cs1,
# and the weights are given for the bits that have a window of their own.
proc modulator_run::trim_figures {fits} {
    foreach name {code0 code31 code-31} {
        if {![dict exists $fits $name]} {
            error "the trim run has no window $name"
        }
    }
    set codes {}
    set offsets {}
    set residual 0
    dict for {name fit} $fits {
        lappend codes [dict get $fit code]
        lappend offsets [dict get $fit offset]
        set residual [expr {max($residual, [dict get $fit input_residual])}]
    }
    set offset0 [dict get $fits code0 offset]
    set step [measure::slope $codes $offsets]
    set weights {}
    for {set bit 0} {$bit < 5} {incr bit} {
        set name code[expr {1 << $bit}]
        if {[dict exists $fits $name]} {
            lappend weights [expr {([dict get $fits $name offset] - $offset0) / $step}]
        }
    }
    if {[llength $weights] != 0 && [llength $weights] != 5} {
        error "the trim run has windows for [llength $weights] of the 5 bits"
    }
    return [dict create offset0 $offset0 step $step nominal [expr {[dict get $fits code0 reference] / 1536.0}] \
                weights $weights residual $residual \
                range_pos [expr {[dict get $fits code31 offset] - $offset0}] \
                range_neg [expr {$offset0 - [dict get $fits code-31 offset]}] \
                code [measure::nearest_code $offset0 $step]]
}

proc modulator_run::trim_reasons {trim} {
    set reasons {}
    set bit 0
    foreach weight [dict get $trim weights] {
        if {abs($weight - (1 << $bit)) > 0.03 * (1 << $bit)} {
            lappend reasons [format "bit %d weighs %.3f steps, not %d within 3%%" $bit $weight [expr {1 << $bit}]]
        }
        incr bit
    }
    set step [dict get $trim step]
    set nominal [dict get $trim nominal]
    if {abs($step - $nominal) > 0.02 * $nominal} {
        lappend reasons [format "the step is %.4f mV, not %.4f mV within 2%%" [expr {$step * 1e3}] [expr {$nominal * 1e3}]]
    }
    foreach side {positive negative} key {range_pos range_neg} {
        if {[dict get $trim $key] < 12e-3} {
            lappend reasons [format "the %s range is %.2f mV, less than 12 mV" $side [expr {[dict get $trim $key] * 1e3}]]
        }
    }
    return $reasons
}
