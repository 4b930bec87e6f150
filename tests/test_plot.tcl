source [file join $root scripts plot.tcl]

proc plot_case {name} {
    return [file join $::tests_folder cases $name]
}

# The x y pairs of a columns text, its comment line left out
proc column_pairs {text} {
    set pairs {}
    foreach line [split [string trim $text] \n] {
        if {[string index $line 0] ne "#"} {
            lappend pairs [regexp -all -inline {\S+} $line]
        }
    }
    return $pairs
}

# COLUMNS OF A WRDATA FILE

test plot_columns_of_a_loop {
    set base [dict create x frequency y gl from "" to "" x-origin 0 x-scale 1 y-scale 1]
    set gain [column_pairs [plot::columns [plot_case plot_loop.dat] [dict replace $base form db]]]
    expect_near [lindex $gain 0 1] 20 1e-9 "gain of 10"
    expect_near [lindex $gain 1 1] 0 1e-9 "gain of -j"
    expect_near [lindex $gain 2 1] -20 1e-9 "gain of -0.1"
    set phase [column_pairs [plot::columns [plot_case plot_loop.dat] [dict replace $base form phase]]]
    expect_near [lindex $phase 1 1] -90 1e-9 "phase of -j"
    expect_near [lindex $phase 2 1] -180 1e-9 "phase of -0.1 after -j"
    expect_near [lindex $phase 2 0] 1e9 1 "frequency of the last point"
    expect_error {plot::columns [plot_case plot_loop.dat] [dict replace $base form value]} "*complex*"
    expect_error {plot::columns [plot_case plot_loop.dat] [dict replace $base form decibel]} "*not value, abs, error, db or phase*"
}

# The window 1 to 4 ns holds 1.0, 0.5, 0.25 and 0.2, so the error from its last value is 800,
# 300, 50 and 0 mV at 0 to 3 ns from its start.
test plot_columns_settling_error {
    set settings [dict create x time y x1d form error from 1e-9 to 4e-9 x-origin 1e-9 x-scale 1e9 y-scale 1e3]
    set pairs [column_pairs [plot::columns [plot_case plot_step.dat] $settings]]
    expect_equal [llength $pairs] 4 "points in the window"
    foreach pair $pairs expected {{0 800} {1 300} {2 50} {3 0}} {
        expect_near [lindex $pair 0] [lindex $expected 0] 1e-6 "time"
        expect_near [lindex $pair 1] [lindex $expected 1] 1e-6 "error at [lindex $expected 0] ns"
    }
    expect_error {plot::columns [plot_case plot_step.dat] [dict replace $settings from 4.5e-9 to 4.8e-9]} "*fewer than two points*"
    expect_error {plot::columns [plot_case plot_step.dat] [dict replace $settings y x2d]} "*no vector named x2d*"
}

test plot_columns_command {
    lassign [run_script plot.tcl [list columns [plot_case plot_step.dat] --x time --y x1d --form abs --y-scale 2] {}] status output errors
    expect_equal $status 0 "exit status ($errors)"
    expect_equal [lindex [column_pairs $output] 1] {1e-09 2} "x1d of 1.0 at 1 ns, doubled"
    expect_script_failure [run_script plot.tcl [list columns [plot_case plot_step.dat] --x time] {}] "*--y is missing*"
    expect_script_failure [run_script plot.tcl [list columns [plot_case plot_missing.dat] --x time --y x1d] {}] "*no such file*"
    set garbled [write_file [file join [scratch_folder] garbled.dat] " time x1d\n 0 0.5\n 1e-9 one\n"]
    expect_script_failure [run_script plot.tcl [list columns $garbled --x time --y x1d] {}] "*one*"
    expect_script_failure [run_script plot.tcl [list columns [plot_case plot_step.dat] --x time --y x1d --from soon] {}] "*needs a number*"
    expect_script_failure [run_script plot.tcl [list line --out x.png] {}] "*usage*"
}

# GNUPLOT SCRIPTS

# Each datasheet plot draws from a small data file, and fails on a missing one.
proc gnuplot_draw {script variables} {
    set assignments [join [lmap {name value} $variables {string cat $name "='" $value "'"}] "; "]
    exec gnuplot -e $assignments [file join $::root scripts plots $script] 2>@1
}

test plot_gnuplot_scripts {
    set folder [file join [scratch_folder] gnuplot]
    file mkdir $folder
    set line [plot_case plot_line.txt]
    set cases [list \
        settle_worst.gp [list data $line] \
        settle_error_worst.gp [list data $line] \
        loop_int1.gp [list phase2 $line phase1 $line quantity gain] \
        loop_int1.gp [list phase2 $line phase1 $line quantity phase]]
    set index 0
    foreach {script variables} $cases {
        set out [file join $folder plot$index.png]
        set previous [pwd]
        cd $::root
        set failed [catch {gnuplot_draw $script [concat $variables [list out $out]]} message]
        cd $previous
        if {$failed} {
            error "$script failed: $message"
        }
        set channel [open $out rb]
        set head [read $channel 8]
        close $channel
        if {$head ne "\x89PNG\r\n\x1a\n"} {
            error "$script wrote no PNG"
        }
        if {[file size $out] > 100000} {
            error "$script wrote [file size $out] bytes for a one-line plot"
        }
        incr index
    }
    set previous [pwd]
    cd $::root
    set failed [catch {gnuplot_draw settle_worst.gp [list data [plot_case plot_missing.txt] out [file join $folder missing.png]]}]
    cd $previous
    if {!$failed} {
        error "gnuplot drew from a missing data file"
    }
}
