# SYNTHETIC LOOP FILES

proc write_loop {path frequencies columns} {
    set header " frequency"
    foreach {name gains} $columns {
        append header " $name $name"
    }
    set lines [list $header]
    for {set k 0} {$k < [llength $frequencies]} {incr k} {
        set row [format " %.10e" [lindex $frequencies $k]]
        foreach {name gains} $columns {
            lassign [lindex $gains $k] real imaginary
            append row [format " %.10e %.10e" $real $imaginary]
        }
        lappend lines $row
    }
    write_file $path "[join $lines \n]\n"
}

# The holding phase (Ci = 0, Co = 2.75 pF) and the integrating phase
# (Ci = 1 pF, Co = 2.5 pF), with return-ratio and common-mode poles chosen
# so that each worst comes from a different file.
proc loop_case {folder holding integrating rr_poles cm_poles} {
    set frequencies [decades 1e3 1e11 40]
    set configurations [dict create \
        holding [ideal_loop 0 0.55e-12 2.0e-12 2.75e-12 560e-6 $frequencies] \
        integrating [ideal_loop 1.0e-12 0.55e-12 2.0e-12 2.5e-12 560e-6 $frequencies]]
    set gain [expr {2 * acos(-1) * 20e6}]
    foreach phase {p1 p2} configuration [list $holding $integrating] rr_pole $rr_poles cm_pole $cm_poles {
        write_loop [file join $folder loop_$phase.dat] $frequencies [list \
            gl [dict get $configurations $configuration] \
            grr [pole_loop $gain [expr {2 * acos(-1) * $rr_pole}] $frequencies 1] \
            gcm [pole_loop $gain [expr {2 * acos(-1) * $cm_pole}] $frequencies 1]]
    }
    return $folder
}

# 90 - atan(fc / pole) for K / (s (1 + s/p)), with fc from |G| = 1.
proc single_pole_margin {unity pole} {
    set fc [expr {$pole * sqrt((sqrt(1 + 4 * ($unity / $pole) ** 2) - 1) / 2)}]
    return [expr {90 - atan($fc / $pole) * 180 / acos(-1)}]
}

test loop_post_holding_in_phase1 {
    set folder [loop_case [file join [scratch_folder] loop_a] holding integrating {100e6 40e6} {30e6 80e6}]
    lassign [run_script loop_post.tcl {} [list SIGNOFF_DIR $folder]] status output errors
    expect_equal $status 0 "exit status ($errors)"
    set found [figures $output]
    expect_equal [lsort [dict keys $found]] {cm_pm_deg fc_p1_mhz fc_p2_mhz pm_deg pm_p1_deg pm_p2_deg rr_pm_deg} "figures"
    expect_near [dict get $found pm_p1_deg] 70.73 0.05 "pm_p1_deg"
    expect_near [dict get $found pm_p2_deg] 75.53 0.05 "pm_p2_deg"
    expect_near [dict get $found pm_deg] [dict get $found pm_p1_deg] 1e-9 "pm_deg"
    expect_near [dict get $found fc_p1_mhz] [expr {[lindex [ideal_margin 0 0.55e-12 2.0e-12 2.75e-12 560e-6] 1] * 1e-6}] 0.05 "fc_p1_mhz"
    expect_near [dict get $found fc_p2_mhz] [expr {[lindex [ideal_margin 1.0e-12 0.55e-12 2.0e-12 2.5e-12 560e-6] 1] * 1e-6}] 0.05 "fc_p2_mhz"
    expect_near [dict get $found rr_pm_deg] [single_pole_margin 20e6 40e6] 0.05 "rr_pm_deg from p2"
    expect_near [dict get $found cm_pm_deg] [single_pole_margin 20e6 30e6] 0.05 "cm_pm_deg from p1"
}

test loop_post_holding_in_phase2 {
    set folder [loop_case [file join [scratch_folder] loop_b] integrating holding {40e6 100e6} {80e6 30e6}]
    lassign [run_script loop_post.tcl {} [list SIGNOFF_DIR $folder]] status output errors
    expect_equal $status 0 "exit status ($errors)"
    set found [figures $output]
    expect_near [dict get $found pm_p1_deg] 75.53 0.05 "pm_p1_deg"
    expect_near [dict get $found pm_p2_deg] 70.73 0.05 "pm_p2_deg"
    expect_near [dict get $found pm_deg] [dict get $found pm_p2_deg] 1e-9 "pm_deg"
    expect_near [dict get $found rr_pm_deg] [single_pole_margin 20e6 40e6] 0.05 "rr_pm_deg from p1"
    expect_near [dict get $found cm_pm_deg] [single_pole_margin 20e6 30e6] 0.05 "cm_pm_deg from p2"
}

# FAILURES

test loop_post_missing_phase {
    set folder [loop_case [file join [scratch_folder] loop_missing] holding integrating {100e6 40e6} {30e6 80e6}]
    file delete [file join $folder loop_p2.dat]
    expect_script_failure [run_script loop_post.tcl {} [list SIGNOFF_DIR $folder]] "*loop_p2.dat: no such file*"
}

test loop_post_real_loop_gain {
    set folder [file join [scratch_folder] loop_real]
    loop_case $folder holding integrating {100e6 40e6} {30e6 80e6}
    set frequencies [decades 1e3 1e11 40]
    set magnitudes {}
    foreach pair [ideal_loop 0 0.55e-12 2.0e-12 2.75e-12 560e-6 $frequencies] {
        lappend magnitudes [list [measure::magnitude $pair] 0]
    }
    set lines [list " frequency gl grr grr gcm gcm"]
    foreach frequency $frequencies pair $magnitudes {
        lappend lines [format " %.6e %.6e 1 0 1 0" $frequency [lindex $pair 0]]
    }
    write_file [file join $folder loop_p1.dat] "[join $lines \n]\n"
    expect_script_failure [run_script loop_post.tcl {} [list SIGNOFF_DIR $folder]] "*gl is real*"
}

test loop_post_loop_below_one {
    set folder [file join [scratch_folder] loop_low]
    loop_case $folder holding integrating {100e6 40e6} {30e6 80e6}
    set frequencies [decades 1e8 1e11 10]
    write_loop [file join $folder loop_p2.dat] $frequencies [list \
        gl [ideal_loop 1.0e-12 0.55e-12 2.0e-12 2.5e-12 560e-6 $frequencies] \
        grr [pole_loop 1e6 1e9 $frequencies 1] gcm [pole_loop 1e6 1e9 $frequencies 1]]
    expect_script_failure [run_script loop_post.tcl {} [list SIGNOFF_DIR $folder]] "*starts at or below 1*"
}

test loop_post_no_folder {
    expect_script_failure [run_script loop_post.tcl {} {}] "*SIGNOFF_DIR*"
}
