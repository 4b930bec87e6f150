# SYNTHETIC NOISE SPECTRA

# Summing-node noise density on 20 points a decade from 1 Hz to 10 GHz, in V/sqrt(Hz): flat at
# level, or falling as 1/sqrt(f) through level at 1 kHz.
proc noise_case {folder level {shape flat} {top 1e10} {columns {frequency onoise_spectrum}}} {
    set lines [list " [join $columns { }]"]
    for {set k 0} {1} {incr k} {
        set frequency [expr {10 ** ($k / 20.0)}]
        if {$frequency > $top * 1.0001} {
            break
        }
        set onoise_spectrum [expr {$shape eq "flat" ? $level : $level * sqrt(1e3 / $frequency)}]
        set other $onoise_spectrum
        set row {}
        foreach name $columns {
            lappend row [format %.10e [set $name]]
        }
        lappend lines " [join $row { }]"
    }
    write_file [file join $folder noise.dat] "[join $lines \n]\n"
    return $folder
}

proc noise_figures {folder {arguments {}} {temp 27}} {
    lassign [run_script noise_post.tcl $arguments [list SIGNOFF_DIR $folder SIGNOFF_TEMP $temp]] status output errors
    expect_equal $status 0 "exit status ($errors)"
    return [figures $output]
}

proc expected_ktc_uv {temp trim} {
    set unit 21.1e-15
    set kt [expr {1.380649e-23 * ($temp + 273.15)}]
    return [expr {1e6 * sqrt(4 * $kt * (48 + $trim) * $unit / ((48 * $unit) ** 2 * 128))}]
}

# 20 nV/sqrt(Hz) flat: the band (1 Hz to 7812.5 Hz) holds 1.7677 uV, the rest 200 uV, of which the
# band takes 1/128 on sampling; both go up by 79/48.
test noise_post_flat {
    set found [noise_figures [noise_case [file join [scratch_folder] noise_flat] 20e-9]]
    expect_equal [lsort [dict keys $found]] {inband_uv ktc_uv ota_uv sampled_uv} "figures"
    set low [expr {20e-3 * sqrt(7812.5 - 1)}]
    set wide [expr {20e-3 * sqrt((1e10 - 7812.5) / 128.0)}]
    expect_near [dict get $found ota_uv] [expr {$low * 79 / 48.0}] 1e-4 "ota_uv"
    expect_near [dict get $found sampled_uv] [expr {$wide * 79 / 48.0}] 0.01 "sampled_uv"
    expect_near [dict get $found ktc_uv] [expected_ktc_uv 27 31] 1e-3 "ktc_uv"
    set total [expr {sqrt(($low * 79 / 48.0) ** 2 + ($wide * 79 / 48.0) ** 2 + [expected_ktc_uv 27 31] ** 2)}]
    expect_near [dict get $found inband_uv] $total 0.01 "inband_uv"
}

# With no trim units the referral is 1; a hotter run raises kT/C by the root of the absolute temperature.
test noise_post_known_capacitors {
    set folder [noise_case [file join [scratch_folder] noise_capacitors] 20e-9]
    set found [noise_figures $folder {--trim 0}]
    expect_near [dict get $found ota_uv] [expr {20e-3 * sqrt(7812.5 - 1)}] 1e-4 "ota_uv without trim"
    expect_near [dict get $found ktc_uv] [expected_ktc_uv 27 0] 1e-3 "ktc_uv without trim"
    set found [noise_figures $folder {--cs 96 --trim 31}]
    expect_near [dict get $found ota_uv] [expr {20e-3 * sqrt(7812.5 - 1) * 127 / 96.0}] 1e-4 "ota_uv with Cs1 doubled"
    set found [noise_figures $folder {} 125]
    expect_near [dict get $found ktc_uv] [expected_ktc_uv 125 31] 1e-3 "ktc_uv at 125 C"
}

# 1/f through 1 uV/sqrt(Hz) at 1 kHz: 1e-9 ln(7812.5) V^2 in the band
test noise_post_flicker {
    set found [noise_figures [noise_case [file join [scratch_folder] noise_flicker] 1e-6 flicker]]
    set low [expr {1e6 * sqrt(1e-12 * 1e3 * log(7812.5))}]
    expect_near [dict get $found ota_uv] [expr {$low * 79 / 48.0}] [expr {0.003 * $low}] "ota_uv"
    set wide [expr {1e6 * sqrt(1e-12 * 1e3 * log(1e10 / 7812.5) / 128)}]
    expect_near [dict get $found sampled_uv] [expr {$wide * 79 / 48.0}] [expr {0.003 * $wide}] "sampled_uv"
}

# FAILURES

test noise_post_missing_file {
    set folder [file join [scratch_folder] noise_none]
    file mkdir $folder
    expect_script_failure [run_script noise_post.tcl {} [list SIGNOFF_DIR $folder SIGNOFF_TEMP 27]] "*no such file*"
}

test noise_post_missing_temperature {
    set folder [noise_case [file join [scratch_folder] noise_temp] 20e-9]
    expect_script_failure [run_script noise_post.tcl {} [list SIGNOFF_DIR $folder]] "*SIGNOFF_TEMP*"
    expect_script_failure [run_script noise_post.tcl {} [list SIGNOFF_DIR $folder SIGNOFF_TEMP hot]] "*not a number*"
}

test noise_post_missing_column {
    set folder [noise_case [file join [scratch_folder] noise_column] 20e-9 flat 1e10 {frequency other}]
    expect_script_failure [run_script noise_post.tcl {} [list SIGNOFF_DIR $folder SIGNOFF_TEMP 27]] "*no vector named onoise_spectrum*"
}

test noise_post_short_spectrum {
    set folder [noise_case [file join [scratch_folder] noise_short] 20e-9 flat 1e3]
    expect_script_failure [run_script noise_post.tcl {} [list SIGNOFF_DIR $folder SIGNOFF_TEMP 27]] "*not inside the spectrum*"
}

test noise_post_garbled_value {
    set folder [noise_case [file join [scratch_folder] noise_garbled] 20e-9]
    set path [file join $folder noise.dat]
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    lset lines 30 [regsub {(\S+)$} [lindex $lines 30] nan]
    write_file $path [join $lines \n]
    expect_script_failure [run_script noise_post.tcl {} [list SIGNOFF_DIR $folder SIGNOFF_TEMP 27]] "*line 31*nan*"
}

test noise_post_bad_option {
    set folder [noise_case [file join [scratch_folder] noise_option] 20e-9]
    expect_script_failure [run_script noise_post.tcl {--ci 96} [list SIGNOFF_DIR $folder SIGNOFF_TEMP 27]] "*unknown option*"
    expect_script_failure [run_script noise_post.tcl {--osr 0} [list SIGNOFF_DIR $folder SIGNOFF_TEMP 27]] "*positive number*"
}
