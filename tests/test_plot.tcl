source [file join $root scripts plot.tcl]

proc plot_case {name} {
    return [file join $::tests_folder cases $name]
}

proc line_series {path {label ""}} {
    return [dict create path $path label $label pairs [plot::read_pairs $path]]
}

proc chart_settings {args} {
    set settings [dict create title test x-label x y-label y x-log 0 y-log 0 x-range "" y-range "" mark-x {} mark-y {}]
    foreach {key value} $args {
        dict set settings $key $value
    }
    return $settings
}

proc drawn {drawing shape} {
    set found {}
    foreach item $drawing {
        if {[lindex $item 0] eq $shape} {
            lappend found $item
        }
    }
    return $found
}

# The polyline points of the first series, as {x y} pairs.
proc line_points {drawing} {
    set points {}
    foreach point [lindex [drawn $drawing polyline] 0 1] {
        lappend points [split $point ,]
    }
    return $points
}

# PIXEL COORDINATES

# The plot area of a 640 x 400 chart runs from x = 76 to 620 and from y = 344 up to 40.
test plot_line_lands_on_its_pixels {
    set drawing [plot::chart line [list [line_series [plot_case plot_line.txt]]] [chart_settings x-range {0 10} y-range {0 5}]]
    lassign [line_points $drawing] first second
    expect_near [lindex $first 0] 184.8 0.01 "x of (2, 1)"
    expect_near [lindex $first 1] 283.2 0.01 "y of (2, 1)"
    expect_near [lindex $second 0] 511.2 0.01 "x of (8, 4)"
    expect_near [lindex $second 1] 100.8 0.01 "y of (8, 4)"
    set svg [plot::svg $drawing]
    if {![string match {*points="184.80,283.20 511.20,100.80"*} $svg]} {
        error "the SVG polyline is not at (184.8, 283.2) to (511.2, 100.8)"
    }
    if {![string match {*polyline 184.80,283.20 511.20,100.80*} [plot::mvg $drawing]]} {
        error "the MVG polyline is not at (184.8, 283.2) to (511.2, 100.8)"
    }
}

test plot_log_axis_pixels {
    set path [write_file [file join [scratch_folder] log.txt] "10 0\n100 5\n"]
    set drawing [plot::chart line [list [line_series $path]] [chart_settings x-log 1 x-range {1 1000} y-range {0 5}]]
    lassign [line_points $drawing] first second
    expect_near [lindex $first 0] 257.33 0.01 "x of 10 on 1 to 1000"
    expect_near [lindex $second 0] 438.67 0.01 "x of 100 on 1 to 1000"
    expect_near [lindex $first 1] 344 0.01 "y of 0"
    expect_near [lindex $second 1] 40 0.01 "y of 5"
    set labels [lmap item [drawn $drawing text] {lindex $item 8}]
    foreach label {1 10 100 1k} {
        if {$label ni $labels} {
            error "tick label $label is missing from {$labels}"
        }
    }
}

# Bars of 0.8 of the spacing, from zero up to 3 and 1 on a 0 to 4 axis
test plot_bars_land_on_their_pixels {
    set drawing [plot::chart bar [list [line_series [plot_case plot_bars.txt]]] [chart_settings x-range {0 3} y-range {0 4}]]
    set bars [lrange [drawn $drawing rect] 1 end-1]
    expect_equal [llength $bars] 2 "bar count"
    lassign [lindex $bars 0] shape x y width height
    expect_near $x 184.8 0.01 "left edge of the first bar"
    expect_near $y 116 0.01 "top of the first bar"
    expect_near $width 145.07 0.01 "bar width"
    expect_near $height 228 0.01 "height of the first bar"
    lassign [lindex $bars 1] shape x y width height
    expect_near $y 268 0.01 "top of the second bar"
    expect_near $height 76 0.01 "height of the second bar"
}

test plot_axis_from_data {
    set axis [plot::axis {0.13 0.87 0.5} 0 ""]
    expect_equal [dict get $axis labels] {0.0 0.2 0.4 0.6 0.8 1.0} "tick labels"
    set axis [plot::axis {-130 20} 0 ""]
    expect_equal [dict get $axis low] -150.0 "low end"
    expect_equal [dict get $axis high] 50.0 "high end"
    expect_equal [dict get $axis labels] {-150 -100 -50 0 50} "tick labels in steps of 50"
    set axis [plot::axis {3e3 2e9} 1 ""]
    expect_equal [dict get $axis labels] {1k 10k 100k 1M 10M 100M 1G 10G} "decades"
}

# PNG

# The rendered line must pass through the midpoint of its ends, and the area beside it stays white.
test plot_png_draws_the_line {
    set path [file join [scratch_folder] line.png]
    plot::write_png [plot::chart line [list [line_series [plot_case plot_line.txt]]] [chart_settings x-range {0 10} y-range {0 5}]] $path
    set on [exec magick $path -format "%\[pixel:p{348,192}\]" info:]
    set off [exec magick $path -format "%\[pixel:p{348,300}\]" info:]
    if {$on in {white srgb(255,255,255)}} {
        error "the line's midpoint (348, 192) is $on"
    }
    if {$off ni {white srgb(255,255,255)}} {
        error "(348, 300), away from the line, is $off"
    }
    if {[file size $path] > 100000} {
        error "[file size $path] bytes for a one-line chart"
    }
}

# BAD INPUT

test plot_rejects_bad_data {
    expect_error {plot::read_pairs [plot_case plot_garbled.txt]} "*line 2: 'four' is not a finite number*"
    expect_error {plot::read_pairs [plot_case plot_three_fields.txt]} "*line 2: 3 fields*"
    expect_error {plot::read_pairs [plot_case plot_missing.txt]} "*no such file*"
    expect_error {plot::read_pairs [write_file [file join [scratch_folder] comments.txt] "# nothing\n\n"]} "*no data*"
    set single [write_file [file join [scratch_folder] single.txt] "1 2\n"]
    expect_error {plot::chart line [list [line_series $single]] [chart_settings]} "*two or more points*"
    set negative [write_file [file join [scratch_folder] negative.txt] "1 2\n2 -1\n"]
    expect_error {plot::chart line [list [line_series $negative]] [chart_settings y-log 1]} "*positive values*"
    expect_error {plot::chart line [list [line_series $negative]] [chart_settings y-range {2 1}]} "*does not rise*"
}

test plot_command_fails_on_bad_data {
    set output [file join [scratch_folder] bad.svg]
    expect_script_failure [run_script plot.tcl [list line --out $output --title bad --data [plot_case plot_garbled.txt]] {}] "*not a finite number*"
    expect_script_failure [run_script plot.tcl [list line --out $output --title bad --data [plot_case plot_missing.txt]] {}] "*no such file*"
    expect_script_failure [run_script plot.tcl [list line --out $output --data [plot_case plot_line.txt]] {}] "*no --title*"
    expect_script_failure [run_script plot.tcl [list line --out [file rootname $output].gif --title bad --data [plot_case plot_line.txt]] {}] "*neither .svg nor .png*"
    if {[file exists $output]} {
        error "a failing run left $output"
    }
}

# COLUMNS OF A WRDATA FILE

test plot_columns_of_a_loop {
    set base [dict create x frequency y gl from "" to "" x-origin 0 x-scale 1 y-scale 1]
    set gain [plot::read_pairs [write_file [file join [scratch_folder] gain.txt] [plot::columns [plot_case plot_loop.dat] [dict replace $base form db]]]]
    expect_near [lindex $gain 0 1] 20 1e-9 "gain of 10"
    expect_near [lindex $gain 1 1] 0 1e-9 "gain of -j"
    expect_near [lindex $gain 2 1] -20 1e-9 "gain of -0.1"
    set phase [plot::read_pairs [write_file [file join [scratch_folder] phase.txt] [plot::columns [plot_case plot_loop.dat] [dict replace $base form phase]]]]
    expect_near [lindex $phase 1 1] -90 1e-9 "phase of -j"
    expect_near [lindex $phase 2 1] -180 1e-9 "phase of -0.1 after -j"
    expect_near [lindex $phase 2 0] 1e9 1 "frequency of the last point"
    expect_error {plot::columns [plot_case plot_loop.dat] [dict replace $base form value]} "*complex*"
}

# The window 1 to 4 ns holds 1.0, 0.5, 0.25 and 0.2, so the error from its last value is 800,
# 300, 50 and 0 mV at 0 to 3 ns from its start.
test plot_columns_settling_error {
    set settings [dict create x time y x1d form error from 1e-9 to 4e-9 x-origin 1e-9 x-scale 1e9 y-scale 1e3]
    set pairs [plot::read_pairs [write_file [file join [scratch_folder] error.txt] [plot::columns [plot_case plot_step.dat] $settings]]]
    expect_equal [llength $pairs] 4 "points in the window"
    foreach pair $pairs expected {{0 800} {1 300} {2 50} {3 0}} {
        expect_near [lindex $pair 0] [lindex $expected 0] 1e-6 "time"
        expect_near [lindex $pair 1] [lindex $expected 1] 1e-6 "error at [lindex $expected 0] ns"
    }
    expect_error {plot::columns [plot_case plot_step.dat] [dict replace $settings from 4.5e-9 to 4.8e-9]} "*fewer than two points*"
    expect_error {plot::columns [plot_case plot_step.dat] [dict replace $settings y x2d]} "*no vector named x2d*"
    expect_script_failure [run_script plot.tcl [list columns [plot_case plot_step.dat] --x time] {}] "*--y is missing*"
}
