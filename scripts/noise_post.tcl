#!/usr/bin/env tclsh
source [file join [file dirname [file normalize [info script]]] measure.tcl]

# Capacitors in MIM units (Cs1 and the trim units that switch with it), the oversampling ratio,
# the clock and one unit's capacitance
proc parse_options {arguments} {
    set options {--cs 48 --trim 31 --osr 128 --fs 2e6 --unit 21.1e-15}
    if {[llength $arguments] % 2} {
        error "option [lindex $arguments end] has no value"
    }
    foreach {name value} $arguments {
        if {![dict exists $options $name]} {
            error "unknown option '$name', expected one of [dict keys $options]"
        }
        if {![measure::is_number $value] || !($value > 0 || ($name eq "--trim" && $value == 0))} {
            error "option $name needs a positive number, got '$value'"
        }
        dict set options $name $value
    }
    return $options
}

# Integral of a spectral density given in V/sqrt(Hz), from low to high, by trapezoids in linear
# frequency, with the ends interpolated
proc band_power {frequencies densities low high} {
    measure::check_waveform $frequencies $densities
    if {$low < [lindex $frequencies 0] || $high > [lindex $frequencies end] || !($high > $low)} {
        error "the band $low to $high Hz is not inside the spectrum ([lindex $frequencies 0] to [lindex $frequencies end] Hz)"
    }
    set points [list [list $low [expr {[measure::value_at $frequencies $densities $low] ** 2}]]]
    foreach frequency $frequencies density $densities {
        if {$frequency > $low && $frequency < $high} {
            lappend points [list $frequency [expr {$density ** 2}]]
        }
    }
    lappend points [list $high [expr {[measure::value_at $frequencies $densities $high] ** 2}]]
    set power 0.0
    foreach left [lrange $points 0 end-1] right [lrange $points 1 end] {
        lassign $left f1 s1
        lassign $right f2 s2
        set power [expr {$power + 0.5 * ($s1 + $s2) * ($f2 - $f1)}]
    }
    return $power
}

proc main {arguments} {
    set options [parse_options $arguments]
    foreach name {SIGNOFF_DIR SIGNOFF_TEMP} {
        if {![info exists ::env($name)]} {
            error "$name is not set"
        }
    }
    if {![measure::is_number $::env(SIGNOFF_TEMP)]} {
        error "SIGNOFF_TEMP is '$::env(SIGNOFF_TEMP)', not a number"
    }
    set table [measure::read_wrdata [file join $::env(SIGNOFF_DIR) noise.dat]]
    set frequencies [measure::vector $table frequency]
    set density [measure::vector $table onoise_spectrum]
    foreach name {cs trim osr fs unit} {
        set $name [dict get $options --$name]
    }
    set band [expr {$fs / (2.0 * $osr)}]

    # The summing nodes' noise (OTA and switches, in closed loop) moves charge only through the
    # capacitors that switch onto them, as an offset does, so it reaches the input as
    # (Cs1 + trim)/Cs1 times itself. Below the band edge it lands in the band as it is; above it,
    # sampled at the end of phase 2, it folds flat over half the clock and the band holds 1/OSR.
    set referral [expr {($cs + $trim) / double($cs)}]
    set low [band_power $frequencies $density [lindex $frequencies 0] $band]
    set wide [band_power $frequencies $density $band [lindex $frequencies end]]
    set ota_in [expr {sqrt($low) * $referral}]
    set sampled [expr {sqrt($wide / $osr) * $referral}]

    # KT/C
    # Both phases on both sides, on Cs1 and the trim units that switch with it
    set kt [expr {1.380649e-23 * ($::env(SIGNOFF_TEMP) + 273.15)}]
    set ktc [expr {sqrt(4.0 * $kt * ($cs + $trim) * $unit / (($cs * $unit) ** 2 * $osr))}]

    set total [expr {sqrt($ota_in ** 2 + $sampled ** 2 + $ktc ** 2)}]
    puts [format "inband_uv = %.6g" [expr {$total * 1e6}]]
    puts [format "ota_uv = %.6g" [expr {$ota_in * 1e6}]]
    puts [format "sampled_uv = %.6g" [expr {$sampled * 1e6}]]
    puts [format "ktc_uv = %.6g" [expr {$ktc * 1e6}]]
}

if {[catch {main $argv} message]} {
    puts stderr "error: $message"
    exit 1
}
