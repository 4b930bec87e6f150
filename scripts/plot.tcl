#!/usr/bin/env tclsh
source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval plot {
    variable width 640
    variable height 400
    variable margins {left 76 right 20 top 40 bottom 56}
    variable palette {#1f5fa8 #c8501e #2e8b3e #8a3fa0 #6b6b6b}
}

# TWO-COLUMN DATA

# One x and one y a line. Blank lines and lines starting with # are skipped, and anything else
# that is not two finite numbers fails with its line number.
proc plot::read_pairs {path} {
    set text [measure::read_text $path]
    set pairs {}
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 2} {
            error "$path line $line_number: [llength $fields] fields, two are needed"
        }
        foreach field $fields {
            if {![measure::is_number $field]} {
                error "$path line $line_number: '$field' is not a finite number"
            }
        }
        lappend pairs $fields
    }
    if {[llength $pairs] == 0} {
        error "$path: no data"
    }
    return $pairs
}

# AXES

proc plot::nice_step {span count} {
    set raw [expr {double($span) / $count}]
    set decade [expr {10.0 ** floor(log10($raw))}]
    foreach factor {1 2 2.5 5 10} {
        if {$factor * $decade >= $raw * 0.999} {
            return [expr {$factor * $decade}]
        }
    }
}

# A linear axis covers the data in whole steps, unless its range is given.
proc plot::linear_axis {low high given} {
    if {$low == $high} {
        set pad [expr {$low == 0 ? 1.0 : abs($low) * 0.1}]
        set low [expr {$low - $pad}]
        set high [expr {$high + $pad}]
    }
    set step [nice_step [expr {$high - $low}] 5]
    if {!$given} {
        set low [expr {floor($low / $step + 1e-9) * $step}]
        set high [expr {ceil($high / $step - 1e-9) * $step}]
    }
    set ticks {}
    set first [expr {int(ceil($low / $step - 1e-9))}]
    for {set k $first} {$k * $step <= $high + 1e-9 * $step} {incr k} {
        lappend ticks [expr {$k * $step}]
    }
    set digits [expr {max(0, int(-floor(log10($step) + 1e-9)))}]
    if {$step < 10 && abs($step / 10.0 ** floor(log10($step) + 1e-9) - 2.5) < 1e-6} {
        incr digits
    }
    set labels {}
    foreach tick $ticks {
        set label [format "%.${digits}f" $tick]
        if {[regexp {^-0\.?0*$} $label]} {
            set label [string range $label 1 end]
        }
        lappend labels $label
    }
    return [dict create log 0 low $low high $high ticks $ticks labels $labels]
}

# A logarithmic axis covers whole decades, unless its range is given.
proc plot::log_axis {low high given} {
    if {!($low > 0)} {
        error "a logarithmic axis needs positive values, got $low"
    }
    if {!$given} {
        set low [expr {10.0 ** floor(log10($low) + 1e-9)}]
        set high [expr {10.0 ** ceil(log10($high) - 1e-9)}]
    }
    if {$low == $high} {
        set high [expr {$low * 10.0}]
    }
    set ticks {}
    set labels {}
    for {set power [expr {int(ceil(log10($low) - 1e-9))}]} {10.0 ** $power <= $high * (1 + 1e-9)} {incr power} {
        lappend ticks [expr {10.0 ** $power}]
        lappend labels [si_label $power]
    }
    return [dict create log 1 low $low high $high ticks $ticks labels $labels]
}

# Decades from 0.001 to 100 are written out, others with an SI prefix (1k, 10M).
proc plot::si_label {power} {
    if {$power >= -3 && $power <= 2} {
        return [format %g [expr {10.0 ** $power}]]
    }
    set prefixes {-15 f -12 p -9 n -6 u -3 m 0 {} 3 k 6 M 9 G 12 T}
    set group [expr {int(floor($power / 3.0)) * 3}]
    if {![dict exists $prefixes $group]} {
        return "1e$power"
    }
    return "[expr {10 ** ($power - $group)}][dict get $prefixes $group]"
}

proc plot::axis {values log range} {
    if {$range ne ""} {
        lassign $range low high
        if {!($high > $low)} {
            error "axis range $low to $high does not rise"
        }
        if {$log} {
            return [log_axis $low $high 1]
        }
        return [linear_axis $low $high 1]
    }
    if {$log} {
        foreach value $values {
            if {$value <= 0} {
                error "a logarithmic axis needs positive values, got $value"
            }
        }
    }
    set low [tcl::mathfunc::min {*}$values]
    set high [tcl::mathfunc::max {*}$values]
    if {$log} {
        return [log_axis $low $high 0]
    }
    return [linear_axis $low $high 0]
}

# Fraction of the axis at a value. Values outside a given range are drawn at its edge, and a
# value at or below zero on a logarithmic axis at its low end.
proc plot::fraction {axis value} {
    set low [dict get $axis low]
    set high [dict get $axis high]
    if {[dict get $axis log]} {
        if {$value <= 0} {
            return 0.0
        }
        set part [expr {log($value / $low) / log($high / $low)}]
    } else {
        set part [expr {($value - $low) / double($high - $low)}]
    }
    return [expr {min(1.0, max(0.0, $part))}]
}

# CHART

# A chart is a list of drawing primitives in pixels, written out as SVG or as ImageMagick's own
# MVG:
#   line x1 y1 x2 y2 colour width dashed
#   polyline {x,y ...} colour width
#   rect x y width height fill stroke
#   text x y size anchor colour bold angle string
proc plot::to_x {frame axis value} {
    dict with frame {
        return [expr {$left + [fraction $axis $value] * ($right - $left)}]
    }
}

proc plot::to_y {frame axis value} {
    dict with frame {
        return [expr {$bottom - [fraction $axis $value] * ($bottom - $top)}]
    }
}

proc plot::chart {kind series settings} {
    variable width
    variable height
    variable margins
    variable palette
    if {$kind ni {line bar}} {
        error "chart kind '$kind' is not line or bar"
    }
    if {[llength $series] == 0} {
        error "no data series"
    }
    set left [dict get $margins left]
    set right [expr {$width - [dict get $margins right]}]
    set top [dict get $margins top]
    set bottom [expr {$height - [dict get $margins bottom]}]
    set frame [dict create left $left right $right top $top bottom $bottom]

    # AXIS RANGES
    set xs {}
    set ys {}
    foreach entry $series {
        set pairs [dict get $entry pairs]
        if {$kind eq "line" && [llength $pairs] < 2} {
            error "[dict get $entry path]: a line needs two or more points"
        }
        foreach pair $pairs {
            lassign $pair x y
            lappend xs $x
            lappend ys $y
        }
    }
    if {$kind eq "bar" && ![dict get $settings y-log] && [dict get $settings y-range] eq ""} {
        lappend ys 0.0
    }
    set x_axis [axis $xs [dict get $settings x-log] [dict get $settings x-range]]
    set y_axis [axis $ys [dict get $settings y-log] [dict get $settings y-range]]
    if {$kind eq "bar"} {
        set x_axis [bar_room $x_axis $xs [dict get $settings x-range]]
    }

    set drawing [list [list rect 0 0 $width $height white none]]

    # GRID AND TICKS
    foreach tick [dict get $x_axis ticks] label [dict get $x_axis labels] {
        set x [to_x $frame $x_axis $tick]
        lappend drawing [list line $x $top $x $bottom #dddddd 1 0]
        lappend drawing [list line $x $bottom $x [expr {$bottom + 5}] black 1 0]
        lappend drawing [list text $x [expr {$bottom + 19}] 12 middle black 0 0 $label]
    }
    foreach tick [dict get $y_axis ticks] label [dict get $y_axis labels] {
        set y [to_y $frame $y_axis $tick]
        lappend drawing [list line $left $y $right $y #dddddd 1 0]
        lappend drawing [list line [expr {$left - 5}] $y $left $y black 1 0]
        lappend drawing [list text [expr {$left - 8}] [expr {$y + 4}] 12 end black 0 0 $label]
    }

    # MARKS
    foreach mark [dict get $settings mark-x] {
        lassign $mark value label
        set x [to_x $frame $x_axis $value]
        lappend drawing [list line $x $top $x $bottom #b00000 1.2 1]
        if {$label ne ""} {
            lappend drawing [list text [expr {$x + 4}] [expr {$top + 14}] 11 start #b00000 0 0 $label]
        }
    }
    foreach mark [dict get $settings mark-y] {
        lassign $mark value label
        set y [to_y $frame $y_axis $value]
        lappend drawing [list line $left $y $right $y #b00000 1.2 1]
        if {$label ne ""} {
            lappend drawing [list text [expr {$left + 6}] [expr {$y - 4}] 11 start #b00000 0 0 $label]
        }
    }

    # DATA
    set index 0
    foreach entry $series {
        set colour [lindex $palette [expr {$index % [llength $palette]}]]
        incr index
        set pairs [dict get $entry pairs]
        if {$kind eq "line"} {
            set points {}
            set last_x ""
            set last_y ""
            set count [llength $pairs]
            set k 0
            foreach pair $pairs {
                incr k
                lassign $pair x y
                set px [to_x $frame $x_axis $x]
                set py [to_y $frame $y_axis $y]
                # points within a quarter pixel of the last one drawn add nothing
                if {$last_x ne "" && $k < $count && abs($px - $last_x) < 0.25 && abs($py - $last_y) < 0.25} {
                    continue
                }
                lappend points [format %.2f,%.2f $px $py]
                set last_x $px
                set last_y $py
            }
            lappend drawing [list polyline $points $colour 1.6]
        } else {
            set bar [bar_width $x_axis $pairs [expr {$right - $left}]]
            if {[dict get $y_axis log]} {
                set base [dict get $y_axis low]
            } else {
                set base [expr {max([dict get $y_axis low], min(0.0, [dict get $y_axis high]))}]
            }
            set base_y [to_y $frame $y_axis $base]
            foreach pair $pairs {
                lassign $pair x y
                set px [to_x $frame $x_axis $x]
                set py [to_y $frame $y_axis $y]
                lappend drawing [list rect [expr {$px - $bar / 2.0}] [expr {min($py, $base_y)}] $bar [expr {abs($base_y - $py)}] $colour none]
            }
        }
    }

    # FRAME, LABELS AND LEGEND
    set centre [expr {($left + $right) / 2.0}]
    set middle [expr {($top + $bottom) / 2.0}]
    lappend drawing [list rect $left $top [expr {$right - $left}] [expr {$bottom - $top}] none black]
    lappend drawing [list text $centre 24 15 middle black 1 0 [dict get $settings title]]
    lappend drawing [list text $centre [expr {$height - 12}] 13 middle black 0 0 [dict get $settings x-label]]
    lappend drawing [list text 20 $middle 13 middle black 0 -90 [dict get $settings y-label]]
    set y [expr {$top + 18}]
    set index 0
    foreach entry $series {
        set colour [lindex $palette [expr {$index % [llength $palette]}]]
        incr index
        if {[dict get $entry label] eq ""} {
            continue
        }
        set x [expr {$right - 180}]
        lappend drawing [list rect [expr {$x - 6}] [expr {$y - 14}] 184 17 white none]
        lappend drawing [list line $x [expr {$y - 4}] [expr {$x + 22}] [expr {$y - 4}] $colour 3 0]
        lappend drawing [list text [expr {$x + 28}] $y 12 start black 0 0 [dict get $entry label]]
        incr y 17
    }
    return $drawing
}

# Bars need half a bar of room beyond the first and last x on an axis that was not given.
proc plot::bar_room {axis xs range} {
    if {$range ne "" || [dict get $axis log]} {
        return $axis
    }
    set sorted [lsort -real -unique $xs]
    set gap 1.0
    if {[llength $sorted] > 1} {
        set gap [expr {[lindex $sorted 1] - [lindex $sorted 0]}]
        foreach x [lrange $sorted 1 end] previous [lrange $sorted 0 end-1] {
            set gap [expr {min($gap, $x - $previous)}]
        }
    }
    return [linear_axis [expr {[lindex $sorted 0] - $gap / 2.0}] [expr {[lindex $sorted end] + $gap / 2.0}] 0]
}

proc plot::bar_width {axis pairs span} {
    set sorted [lsort -real -unique [lmap pair $pairs {lindex $pair 0}]]
    if {[llength $sorted] < 2} {
        return [expr {$span * 0.1}]
    }
    set smallest ""
    foreach x [lrange $sorted 1 end] previous [lrange $sorted 0 end-1] {
        set gap [expr {[fraction $axis $x] - [fraction $axis $previous]}]
        if {$smallest eq "" || $gap < $smallest} {
            set smallest $gap
        }
    }
    return [expr {0.8 * $smallest * $span}]
}

# WRITERS

proc plot::escape {text} {
    return [string map {& &amp; < &lt; > &gt; \" &quot;} $text]
}

proc plot::svg {drawing} {
    variable width
    variable height
    set lines [list [format {<svg xmlns="http://www.w3.org/2000/svg" width="%d" height="%d" viewBox="0 0 %d %d">} $width $height $width $height]]
    lappend lines "<desc>Made by scripts/plot.tcl</desc>"
    foreach item $drawing {
        set arguments [lassign $item shape]
        switch -- $shape {
            line {
                lassign $arguments x1 y1 x2 y2 colour stroke dashed
                lappend lines [format {<line x1="%.2f" y1="%.2f" x2="%.2f" y2="%.2f" stroke="%s" stroke-width="%s"%s/>} \
                                   $x1 $y1 $x2 $y2 $colour $stroke [expr {$dashed ? { stroke-dasharray="6,4"} : ""}]]
            }
            polyline {
                lassign $arguments points colour stroke
                lappend lines [format {<polyline fill="none" stroke="%s" stroke-width="%s" points="%s"/>} $colour $stroke [join $points " "]]
            }
            rect {
                lassign $arguments x y w h fill stroke
                lappend lines [format {<rect x="%.2f" y="%.2f" width="%.2f" height="%.2f" fill="%s" stroke="%s"/>} $x $y $w $h $fill $stroke]
            }
            text {
                lassign $arguments x y size anchor colour bold angle string
                set extra ""
                if {$bold} {
                    append extra { font-weight="bold"}
                }
                if {$angle != 0} {
                    append extra [format { transform="rotate(%s %.2f %.2f)"} $angle $x $y]
                }
                lappend lines [format {<text x="%.2f" y="%.2f" font-family="DejaVu Sans" font-size="%s" text-anchor="%s" fill="%s"%s>%s</text>} \
                                   $x $y $size $anchor $colour $extra [escape $string]]
            }
        }
    }
    lappend lines "</svg>"
    return "[join $lines \n]\n"
}

proc plot::mvg {drawing} {
    variable width
    variable height
    set lines [list "viewbox 0 0 $width $height"]
    foreach item $drawing {
        set arguments [lassign $item shape]
        lappend lines "push graphic-context"
        switch -- $shape {
            line {
                lassign $arguments x1 y1 x2 y2 colour stroke dashed
                lappend lines "fill none" "stroke '$colour'" "stroke-width $stroke"
                if {$dashed} {
                    lappend lines "stroke-dasharray 6 4"
                }
                lappend lines [format "line %.2f,%.2f %.2f,%.2f" $x1 $y1 $x2 $y2]
            }
            polyline {
                lassign $arguments points colour stroke
                lappend lines "fill none" "stroke '$colour'" "stroke-width $stroke" "stroke-linejoin round" "polyline [join $points { }]"
            }
            rect {
                lassign $arguments x y w h fill stroke
                lappend lines "fill '$fill'" "stroke '$stroke'" "stroke-width 1"
                lappend lines [format "rectangle %.2f,%.2f %.2f,%.2f" $x $y [expr {$x + $w}] [expr {$y + $h}]]
            }
            text {
                lassign $arguments x y size anchor colour bold angle string
                set quoted [string map {\\ \\\\ ' \\'} $string]
                lappend lines "stroke none" "fill '$colour'" "font '[expr {$bold ? "DejaVu-Sans-Bold" : "DejaVu-Sans"}]'" \
                    "font-size $size" "text-anchor $anchor"
                lappend lines [format "translate %.2f,%.2f" $x $y]
                if {$angle != 0} {
                    lappend lines "rotate $angle"
                }
                lappend lines "text 0,0 '$quoted'"
            }
        }
        lappend lines "pop graphic-context"
    }
    return "[join $lines \n]\n"
}

# PNG

# The PNG is drawn from MVG because ImageMagick's built-in SVG reader, used where librsvg is
# missing, drops polylines and stroke colours.
proc plot::write_png {drawing path} {
    set converter ""
    foreach name {magick convert} {
        if {[auto_execok $name] ne ""} {
            set converter $name
            break
        }
    }
    if {$converter eq ""} {
        error "neither magick nor convert is installed, so no PNG can be made (an .svg output needs neither)"
    }
    set scratch [file join [file dirname [file normalize $path]] .[file tail $path].[pid].mvg]
    write_text $scratch [mvg $drawing]
    set status [catch {exec $converter mvg:$scratch -strip -colors 64 -set comment "Made by scripts/plot.tcl" PNG8:$path 2>@1} message]
    file delete $scratch
    if {$status} {
        error "$converter failed: $message"
    }
    if {![file isfile $path] || [file size $path] == 0} {
        error "$converter wrote no $path"
    }
}

proc plot::write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# COLUMNS OF A WRDATA FILE

# Forms of the y vector: value, abs, error (distance from the window's last value), db and
# phase (of a complex vector, phase unwrapped in degrees).
proc plot::columns {path settings} {
    set table [measure::read_wrdata $path]
    set form [dict get $settings form]
    set xs [measure::vector $table [dict get $settings x]]
    if {$form in {db phase}} {
        set values [measure::complex_vector $table [dict get $settings y]]
    } elseif {$form in {value abs error}} {
        set values [measure::vector $table [dict get $settings y]]
    } else {
        error "form '$form' is not value, abs, error, db or phase"
    }

    set from [dict get $settings from]
    set to [dict get $settings to]
    set kept_x {}
    set kept {}
    foreach x $xs value $values {
        if {($from ne "" && $x < $from) || ($to ne "" && $x > $to)} {
            continue
        }
        lappend kept_x $x
        lappend kept $value
    }
    if {[llength $kept_x] < 2} {
        error "$path: fewer than two points between [expr {$from eq "" ? "the start" : $from}] and [expr {$to eq "" ? "the end" : $to}]"
    }

    switch -- $form {
        value {
            set ys $kept
        }
        abs {
            set ys [lmap value $kept {expr {abs($value)}}]
        }
        error {
            set settled [lindex $kept end]
            set ys [lmap value $kept {expr {abs($value - $settled)}}]
        }
        db {
            set ys {}
            foreach pair $kept {
                set size [measure::magnitude $pair]
                if {$size == 0} {
                    error "$path: [dict get $settings y] is exactly zero, which has no level in dB"
                }
                lappend ys [expr {20.0 * log10($size)}]
            }
        }
        phase {
            set ys [measure::unwrapped_phase $kept]
        }
    }

    set origin [dict get $settings x-origin]
    set x_scale [dict get $settings x-scale]
    set y_scale [dict get $settings y-scale]
    set lines [list "# [dict get $settings y] ($form) against [dict get $settings x], from [file tail $path]"]
    foreach x $kept_x y $ys {
        lappend lines [format "%.8g %.8g" [expr {($x - $origin) * $x_scale}] [expr {$y * $y_scale}]]
    }
    return "[join $lines \n]\n"
}

# COMMAND LINE

proc plot::number_option {name value} {
    if {![measure::is_number $value]} {
        error "option $name needs a number, got '$value'"
    }
    return $value
}

proc plot::range_option {name value} {
    set parts [split $value :]
    if {[llength $parts] != 2} {
        error "option $name needs LOW:HIGH, got '$value'"
    }
    foreach part $parts {
        number_option $name $part
    }
    return $parts
}

# A mark is VALUE or VALUE:LABEL.
proc plot::mark_option {name value} {
    set split [string first : $value]
    if {$split < 0} {
        return [list [number_option $name $value] ""]
    }
    return [list [number_option $name [string range $value 0 $split-1]] [string range $value $split+1 end]]
}

proc plot::chart_command {kind arguments} {
    set settings [dict create title "" x-label "" y-label "" x-log 0 y-log 0 x-range "" y-range "" mark-x {} mark-y {}]
    set output ""
    set series {}
    while {[llength $arguments]} {
        set arguments [lassign $arguments name]
        if {$name in {--x-log --y-log}} {
            dict set settings [string range $name 2 end] 1
            continue
        }
        if {[llength $arguments] == 0} {
            error "option $name has no value"
        }
        set arguments [lassign $arguments value]
        switch -- $name {
            --out { set output $value }
            --title - --x-label - --y-label { dict set settings [string range $name 2 end] $value }
            --x-range - --y-range { dict set settings [string range $name 2 end] [range_option $name $value] }
            --mark-x - --mark-y { dict lappend settings [string range $name 2 end] [mark_option $name $value] }
            --data { lappend series [dict create path $value label "" pairs [read_pairs $value]] }
            --label {
                if {[llength $series] == 0} {
                    error "--label comes before any --data"
                }
                lset series end [dict replace [lindex $series end] label $value]
            }
            default { error "unknown option '$name'" }
        }
    }
    if {$output eq ""} {
        error "no --out file"
    }
    if {[dict get $settings title] eq ""} {
        error "no --title"
    }
    set drawing [chart $kind $series $settings]
    switch -- [string tolower [file extension $output]] {
        .svg { write_text $output [svg $drawing] }
        .png { write_png $drawing $output }
        default { error "output $output is neither .svg nor .png" }
    }
}

proc plot::columns_command {arguments} {
    set arguments [lassign $arguments path]
    if {$path eq "" || [string match --* $path]} {
        error "columns needs a wrdata file first"
    }
    set settings [dict create x "" y "" form value from "" to "" x-origin 0 x-scale 1 y-scale 1]
    if {[llength $arguments] % 2} {
        error "option [lindex $arguments end] has no value"
    }
    foreach {name value} $arguments {
        set key [string range $name 2 end]
        if {![string match --* $name] || ![dict exists $settings $key]} {
            error "unknown option '$name'"
        }
        if {$key in {from to x-origin x-scale y-scale}} {
            number_option $name $value
        }
        dict set settings $key $value
    }
    foreach key {x y} {
        if {[dict get $settings $key] eq ""} {
            error "option --$key is missing"
        }
    }
    puts -nonewline [columns $path $settings]
}

proc plot::main {arguments} {
    set arguments [lassign $arguments command]
    switch -- $command {
        line - bar { chart_command $command $arguments }
        columns { columns_command $arguments }
        default { error "usage: plot.tcl line|bar --out FILE.png|FILE.svg --title TEXT ... --data FILE, or plot.tcl columns WRDATA --x NAME --y NAME" }
    }
}

if {[file normalize [info script]] eq [file normalize $::argv0]} {
    if {[catch {plot::main $argv} message]} {
        puts stderr "error: $message"
        exit 1
    }
}
