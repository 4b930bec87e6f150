source [file join $root scripts spectrum.tcl]

# SYNTHETIC RECORDS

# Tones {amplitude cycles} over count samples, plus seeded Gaussian noise of rms sigma
proc tone_record {count tones {sigma 0} {seed 11}} {
    set pi [expr {acos(-1)}]
    expr {srand($seed)}
    set samples {}
    for {set n 0} {$n < $count} {incr n} {
        set value 0.0
        foreach tone $tones {
            lassign $tone amplitude cycles
            set value [expr {$value + $amplitude * sin(2.0 * $pi * $cycles * $n / $count + 0.3)}]
        }
        if {$sigma > 0} {
            set value [expr {$value + $sigma * sqrt(-2.0 * log(1.0 - rand())) * cos(2.0 * $pi * rand())}]
        }
        lappend samples $value
    }
    return $samples
}

# POWER SPECTRUM

# Under the Hann window a cosine of amplitude A on bin k of N samples gives A N/4 in bin k and
# A N/8 in each neighbour, and a level c gives c N/2 in bin 0 and c N/4 in bin 1.
test spectrum_power_known {
    set pi [expr {acos(-1)}]
    set count 64
    set samples {}
    for {set n 0} {$n < $count} {incr n} {
        lappend samples [expr {0.2 + 0.8 * cos(2.0 * $pi * 5 * $n / $count + 0.7)}]
    }
    set powers [spectrum::power $samples]
    expect_equal [llength $powers] 33 "bins from DC to half the rate"
    expect_near [lindex $powers 0] [expr {(0.2 * $count / 2) ** 2}] 1e-9 "DC bin"
    expect_near [lindex $powers 1] [expr {(0.2 * $count / 4) ** 2}] 1e-9 "bin beside DC"
    expect_near [lindex $powers 5] [expr {(0.8 * $count / 4) ** 2}] 1e-9 "tone bin"
    expect_near [lindex $powers 4] [expr {(0.8 * $count / 8) ** 2}] 1e-9 "bin below the tone"
    expect_near [lindex $powers 6] [expr {(0.8 * $count / 8) ** 2}] 1e-9 "bin above the tone"
    foreach bin {2 3 7 8 20 32} {
        expect_near [lindex $powers $bin] 0 1e-9 "empty bin $bin"
    }
}

# SNDR

# The band of 4096 samples at OSR 8 runs to bin 256. Without the tone's three bins
# and bins 0 and 1, 252 of the 2048 bins are noise, so white noise of rms sigma
# leaves (A^2/2) / (sigma^2 252/2048) in the band: 60 dB for A = 0.5 and this sigma.
test spectrum_sndr_sine_in_noise {
    set amplitude 0.5
    set sigma [expr {sqrt($amplitude ** 2 / 2.0 / (1e6 * 252.0 / 2048.0))}]
    set result [spectrum::sndr [tone_record 4096 [list [list $amplitude 37]] $sigma] 37 8]
    expect_near [dict get $result sndr_db] 60.0 1.0 "SNDR of a sine in white noise"
    set result [spectrum::sndr [tone_record 4096 [list [list $amplitude 37]] [expr {$sigma * 2}] 12] 37 8]
    expect_near [dict get $result sndr_db] 54.0 1.0 "SNDR with twice the noise"
}

# A third harmonic 60 dB down on its own bin is distortion inside the band; one
# above the band edge is not counted.
test spectrum_sndr_harmonic {
    set result [spectrum::sndr [tone_record 4096 {{0.5 37} {0.5e-3 111}}] 37 8]
    expect_near [dict get $result sndr_db] 60.0 0.01 "third harmonic in the band"
    set result [spectrum::sndr [tone_record 4096 {{0.5 37} {0.5e-3 111} {1e-3 300}} 1e-9] 37 8]
    expect_near [dict get $result sndr_db] 60.0 0.01 "a tone beyond the band edge"
    set result [spectrum::sndr [tone_record 4096 {{0.5 37} {1e-3 111}}] 37 8]
    expect_near [dict get $result sndr_db] 53.98 0.01 "harmonic twice as large"
}

test spectrum_tone_off_bin {
    expect_error {spectrum::sndr [tone_record 4096 {{0.5 37.1}} 1e-6] 37 8} "*not on bin 37*"
    expect_error {spectrum::sndr [tone_record 4096 {{0.5 36.95}} 1e-6] 37 8} "*not on bin 37*"
}

test spectrum_tone_elsewhere {
    expect_error {spectrum::sndr [tone_record 4096 {{0.5 41}} 1e-6] 37 8} "*largest bin in the band is 41*"
    expect_error {spectrum::sndr [tone_record 4096 {{0.5 37}} 1e-6] 300 8} "*inside the band*"
    expect_error {spectrum::sndr [tone_record 4096 {{0.5 37}} 1e-6] 1 8} "*inside the band*"
}

test spectrum_rejects_short_or_odd_records {
    expect_error {spectrum::sndr [tone_record 4000 {{0.5 37}}] 37 8} "*power of two*"
    expect_error {spectrum::sndr {1 -1 1 -1} 1 2} "*power of two*"
    expect_error {spectrum::sndr [lreplace [tone_record 4096 {{0.5 37}}] 5 5 nan] 37 8} "*not a finite number*"
}

# FILES

test spectrum_script_reads_a_record {
    set path [file join [scratch_folder] spectrum_record.txt]
    write_file $path "[join [tone_record 4096 {{0.5 37} {0.5e-3 111}}] \n]\n"
    lassign [run_script spectrum.tcl [list --bin 37 --osr 8 $path] {}] status output errors
    expect_equal $status 0 "exit status ($errors)"
    expect_near [dict get [figures $output] sndr_db] 60.0 0.01 "sndr_db"
}

test spectrum_script_missing_file {
    expect_script_failure [run_script spectrum.tcl [list --bin 37 --osr 8 [file join [scratch_folder] none.txt]] {}] \
        "*no such file*"
}

test spectrum_script_garbled_file {
    set samples [tone_record 4096 {{0.5 37}}]
    set path [write_file [file join [scratch_folder] spectrum_garbled.txt] \
                  "[join [lreplace $samples 100 100 0.1x] \n]\n"]
    expect_script_failure [run_script spectrum.tcl [list --bin 37 --osr 8 $path] {}] "*line 101*not a finite number*"
    set path [write_file [file join [scratch_folder] spectrum_blank.txt] \
                  "[join [lreplace $samples 100 100 {}] \n]\n"]
    expect_script_failure [run_script spectrum.tcl [list --bin 37 --osr 8 $path] {}] "*line 101*"
    set path [write_file [file join [scratch_folder] spectrum_empty.txt] ""]
    expect_script_failure [run_script spectrum.tcl [list --bin 37 --osr 8 $path] {}] "*no samples*"
    expect_script_failure [run_script spectrum.tcl [list --bin 37 $path] {}] "*usage*"
}
