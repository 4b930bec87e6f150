namespace eval measure {
    variable number_pattern {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}

# NUMBERS

proc measure::is_number {text} {
    variable number_pattern
    return [regexp $number_pattern $text]
}

proc measure::require_numbers {values what} {
    if {[llength $values] == 0} {
        error "$what: no values"
    }
    foreach value $values {
        if {![is_number $value]} {
            error "$what: '$value' is not a finite number"
        }
    }
}

# WRDATA FILES

# A complex vector is written as two adjacent columns under the same name
# (real, then imaginary), so the header is read as a run of names and pairs.
proc measure::read_wrdata {path} {
    if {![file isfile $path]} {
        error "$path: no such file"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set lines [split [string trimright $text] \n]
    if {[string trim [lindex $lines 0]] eq ""} {
        error "$path: empty file"
    }

    set fields [regexp -all -inline {\S+} [lindex $lines 0]]
    foreach field $fields {
        if {[is_number $field]} {
            error "$path: the first line is not a header of vector names"
        }
    }
    set columns {}
    set kinds {}
    set index 0
    while {$index < [llength $fields]} {
        set name [lindex $fields $index]
        if {[dict exists $kinds $name]} {
            error "$path: vector $name appears twice"
        }
        if {[lindex $fields $index+1] eq $name} {
            dict set kinds $name complex
            dict set columns $name [list $index [expr {$index + 1}]]
            incr index 2
        } else {
            dict set kinds $name real
            dict set columns $name [list $index]
            incr index
        }
    }

    set width [llength $fields]
    set rows {}
    set line_number 1
    foreach line [lrange $lines 1 end] {
        incr line_number
        set row [regexp -all -inline {\S+} $line]
        if {[llength $row] != $width} {
            error "$path line $line_number: [llength $row] fields, the header has $width"
        }
        foreach field $row {
            if {![is_number $field]} {
                error "$path line $line_number: '$field' is not a finite number"
            }
        }
        lappend rows $row
    }
    if {[llength $rows] == 0} {
        error "$path: no data rows"
    }

    set vectors {}
    dict for {name place} $columns {
        set values {}
        if {[dict get $kinds $name] eq "complex"} {
            lassign $place real imaginary
            foreach row $rows {
                lappend values [list [lindex $row $real] [lindex $row $imaginary]]
            }
        } else {
            foreach row $rows {
                lappend values [lindex $row $place]
            }
        }
        dict set vectors $name [list [dict get $kinds $name] $values]
    }
    return [dict create file $path vectors $vectors]
}

proc measure::vector {table name} {
    set vectors [dict get $table vectors]
    if {![dict exists $vectors $name]} {
        error "[dict get $table file]: no vector named $name"
    }
    lassign [dict get $vectors $name] kind values
    if {$kind eq "real"} {
        return $values
    }
    set reals {}
    foreach pair $values {
        lassign $pair real imaginary
        if {$imaginary != 0} {
            error "[dict get $table file]: vector $name is complex"
        }
        lappend reals $real
    }
    return $reals
}

proc measure::complex_vector {table name} {
    set vectors [dict get $table vectors]
    if {![dict exists $vectors $name]} {
        error "[dict get $table file]: no vector named $name"
    }
    lassign [dict get $vectors $name] kind values
    if {$kind ne "complex"} {
        error "[dict get $table file]: vector $name is real, a complex one is needed"
    }
    return $values
}

# WAVEFORMS

proc measure::check_waveform {times values} {
    if {[llength $times] != [llength $values]} {
        error "waveform has [llength $times] times and [llength $values] values"
    }
    if {[llength $times] < 2} {
        error "waveform has fewer than two points"
    }
    require_numbers $times "waveform times"
    require_numbers $values "waveform values"
    set previous [lindex $times 0]
    foreach time [lrange $times 1 end] {
        if {$time < $previous} {
            error "waveform time goes back from $previous to $time"
        }
        set previous $time
    }
}

proc measure::value_at {times values time} {
    if {$time < [lindex $times 0] || $time > [lindex $times end]} {
        error "time $time is outside the waveform ([lindex $times 0] to [lindex $times end])"
    }
    set count [llength $times]
    for {set index 1} {$index < $count} {incr index} {
        set right [lindex $times $index]
        if {$right >= $time} {
            set left [lindex $times $index-1]
            set low [lindex $values $index-1]
            set high [lindex $values $index]
            if {$right == $left} {
                return $high
            }
            return [expr {$low + ($high - $low) * ($time - $left) / ($right - $left)}]
        }
    }
    return [lindex $values 0]
}

proc measure::crossings {times values level direction} {
    set found {}
    set count [llength $times]
    for {set index 1} {$index < $count} {incr index} {
        set low [lindex $values $index-1]
        set high [lindex $values $index]
        if {$direction eq "rise"} {
            set crossed [expr {$low < $level && $high >= $level}]
        } elseif {$direction eq "fall"} {
            set crossed [expr {$low > $level && $high <= $level}]
        } else {
            error "crossing direction must be rise or fall, not $direction"
        }
        if {$crossed} {
            set left [lindex $times $index-1]
            set right [lindex $times $index]
            lappend found [expr {$left + ($right - $left) * ($level - $low) / ($high - $low)}]
        }
    }
    return $found
}

# The waveform cut to [start, stop], with interpolated points at both ends.
proc measure::window {times values start stop} {
    set window_times [list $start]
    set window_values [list [value_at $times $values $start]]
    foreach time $times value $values {
        if {$time > $start && $time < $stop} {
            lappend window_times $time
            lappend window_values $value
        }
    }
    lappend window_times $stop
    lappend window_values [value_at $times $values $stop]
    return [list $window_times $window_values]
}

# The time at which the deviation from the reference last enters the band,
# between the last point outside it and the next point.
proc measure::last_exit {times values reference tolerance} {
    set last -1
    set count [llength $times]
    for {set index 0} {$index < $count} {incr index} {
        if {abs([lindex $values $index] - $reference) > $tolerance} {
            set last $index
        }
    }
    if {$last < 0} {
        return ""
    }
    if {$last == $count - 1} {
        error "the waveform is still outside the band at its end ([lindex $times end])"
    }
    set outside [expr {[lindex $values $last] - $reference}]
    set inside [expr {[lindex $values $last+1] - $reference}]
    set edge [expr {$outside > 0 ? $tolerance : -$tolerance}]
    set left [lindex $times $last]
    set right [lindex $times $last+1]
    return [expr {$left + ($right - $left) * ($edge - $outside) / ($inside - $outside)}]
}

# SETTLING

proc measure::settle_time {times values start stop tolerance} {
    check_waveform $times $values
    if {!($stop > $start)} {
        error "settling window ends at $stop, before its start $start"
    }
    if {!($tolerance > 0)} {
        error "settling tolerance must be positive"
    }
    lassign [window $times $values $start $stop] window_times window_values
    set settled [lindex $window_values end]
    set exit [last_exit $window_times $window_values $settled $tolerance]
    if {$exit eq ""} {
        error "the waveform never leaves the band of $tolerance about its settled value $settled, so there is no step"
    }
    return [expr {$exit - $start}]
}

# Largest less smallest value over [start, stop], the window's ends interpolated
proc measure::peak_to_peak {times values start stop} {
    check_waveform $times $values
    if {!($stop > $start)} {
        error "window ends at $stop, before its start $start"
    }
    lassign [window $times $values $start $stop] - window_values
    return [expr {[tcl::mathfunc::max {*}$window_values] - [tcl::mathfunc::min {*}$window_values]}]
}

# BITSTREAM AVERAGE

# Latch levels are turned into bits of -1 and +1 here, once. A level
# between 10% and 90% of the supply is an unresolved latch and fails.
proc measure::bits_from_levels {levels supply} {
    require_numbers $levels "latch levels"
    set bits {}
    foreach level $levels {
        if {$level > 0.9 * $supply} {
            lappend bits 1
        } elseif {$level < 0.1 * $supply} {
            lappend bits -1
        } else {
            error "latch level $level V is neither high nor low at a supply of $supply V"
        }
    }
    return $bits
}

proc measure::triangular_mean {bits} {
    set count [llength $bits]
    if {$count < 2} {
        error "triangular average needs at least two bits, got $count"
    }
    set weighted 0
    set total 0
    for {set k 0} {$k < $count} {incr k} {
        set bit [lindex $bits $k]
        if {$bit ne "1" && $bit ne "-1"} {
            error "bit $k is '$bit', not -1 or +1"
        }
        set weight [expr {min($k + 1, $count - $k)}]
        incr weighted [expr {$weight * $bit}]
        incr total $weight
    }
    return [expr {double($weighted) / $total}]
}

# Decisions against the sign of x2 at the comparator's clock edge. Where |x2| is
# within the threshold either decision is right.
proc measure::wrong_decisions {levels bits threshold} {
    if {[llength $levels] != [llength $bits]} {
        error "[llength $levels] x2 values and [llength $bits] decisions"
    }
    require_numbers $levels "x2 values"
    require_numbers [list $threshold] "decision threshold"
    if {$threshold < 0} {
        error "decision threshold $threshold is negative"
    }
    set wrong 0
    foreach level $levels bit $bits {
        if {$bit ne "1" && $bit ne "-1"} {
            error "decision '$bit' is not -1 or +1"
        }
        if {abs($level) > $threshold && ($level > 0) != ($bit > 0)} {
            incr wrong
        }
    }
    return $wrong
}

proc measure::error_pct_fs {mean reference input {full_scale 0.6}} {
    require_numbers [list $mean $reference $input] "average error"
    return [expr {100.0 * abs($mean * $reference - $input) / $full_scale}]
}

# OFFSET FIT

# Steps of x1 are fitted as d[n] = A - B y[n] - g x1[n] over the windows of one run,
# with A for each window and B and g shared. g is the first integrator's leak, set by
# OTA1's finite gain, so A is the drift with x1 at zero wherever x1 wandered. The
# offset is A/B times the window's reference at the pin, so neither a1 nor the
# reference charge is assumed. A run whose x1 barely moves apart from the bits holds
# no news of g, so g is held near zero by a weight of (1 uV / 1e-3)^2 on it, or else
# g is given, as another run's fit of the same die found it.
variable measure::leak_weight 1e-6

proc measure::offset_fit_windows {windows {leak ""}} {
    variable leak_weight
    set fixed [expr {$leak ne ""}]
    if {$fixed} {
        require_numbers [list $leak] "leak"
    }
    set count [llength $windows]
    if {$count < 1} {
        error "offset fit needs at least one window"
    }
    set varying 0
    set total 0
    foreach window $windows {
        lassign $window samples bits reference
        set steps [llength $bits]
        if {[llength $samples] != $steps + 1} {
            error "offset fit needs one more x1 sample than bits, got [llength $samples] samples and $steps bits"
        }
        if {$steps < 2} {
            error "offset fit needs at least two steps a window, got $steps"
        }
        incr total $steps
        require_numbers $samples "x1 samples"
        require_numbers [list $reference] "reference"
        foreach bit $bits {
            if {$bit ne "1" && $bit ne "-1"} {
                error "bit '$bit' is not -1 or +1"
            }
        }
        if {!($reference > 0)} {
            error "reference $reference V is not positive"
        }
        if {[llength [lsort -unique $bits]] > 1} {
            set varying 1
        }
    }
    if {!$varying} {
        error "the bits are constant over the window, so the reference step is undetermined"
    }
    # an A for each window, then B and g unless given, with a step to spare
    set size [expr {$count + ($fixed ? 1 : 2)}]
    if {$total < $size + 1} {
        error "offset fit needs at least [expr {$size + 1}] steps over $count windows, got $total"
    }

    # NORMAL EQUATIONS
    # unknowns: A of each window, then B, then g
    set matrix [lrepeat $size [lrepeat $size 0.0]]
    set vector [lrepeat $size 0.0]
    set index 0
    foreach window $windows {
        lassign $window samples bits
        foreach bit $bits x [lrange $samples 0 end-1] next [lrange $samples 1 end] {
            set row [lrepeat $size 0.0]
            lset row $index 1.0
            lset row $count [expr {-double($bit)}]
            if {$fixed} {
                set step [expr {$next - $x + $leak * $x}]
            } else {
                lset row $count+1 [expr {-double($x)}]
                set step [expr {$next - $x}]
            }
            for {set i 0} {$i < $size} {incr i} {
                set ri [lindex $row $i]
                if {$ri == 0} continue
                lset vector $i [expr {[lindex $vector $i] + $ri * $step}]
                for {set j 0} {$j < $size} {incr j} {
                    lset matrix $i $j [expr {[lindex $matrix $i $j] + $ri * [lindex $row $j]}]
                }
            }
        }
        incr index
    }
    if {!$fixed} {
        lset matrix $count+1 $count+1 [expr {[lindex $matrix $count+1 $count+1] + $leak_weight}]
    }
    set solution [solve $matrix $vector]
    set gain [lindex $solution $count]
    if {!$fixed} {
        set leak [lindex $solution $count+1]
    }
    if {!($gain > 0)} {
        error "x1 steps rise with the bit (B = $gain), so the feedback sign is wrong"
    }

    # OFFSET AND RESIDUAL OF EACH WINDOW
    set fits {}
    set index 0
    foreach window $windows {
        lassign $window samples bits reference
        set drift [lindex $solution $index]
        set square 0.0
        foreach bit $bits x [lrange $samples 0 end-1] next [lrange $samples 1 end] {
            set square [expr {$square + ($next - $x - $drift + $gain * $bit + $leak * $x) ** 2}]
        }
        set residual [expr {sqrt($square / [llength $bits])}]
        lappend fits [dict create offset [expr {$drift / $gain * $reference}] A $drift B $gain g $leak \
                          residual $residual input_residual [expr {$residual / $gain * $reference}] steps [llength $bits]]
        incr index
    }
    return $fits
}

proc measure::offset_fit {samples bits reference} {
    return [lindex [offset_fit_windows [list [list $samples $bits $reference]]] 0]
}

# Gaussian elimination with partial pivoting. A pivot below 1e-12 of the largest
# diagonal term means an undetermined unknown.
proc measure::solve {matrix vector} {
    set size [llength $vector]
    set scale 0.0
    for {set i 0} {$i < $size} {incr i} {
        set scale [expr {max($scale, abs([lindex $matrix $i $i]))}]
    }
    for {set column 0} {$column < $size} {incr column} {
        set pivot $column
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            if {abs([lindex $matrix $row $column]) > abs([lindex $matrix $pivot $column])} {
                set pivot $row
            }
        }
        if {!(abs([lindex $matrix $pivot $column]) > 1e-12 * $scale)} {
            error "the fit is undetermined (unknown $column has no independent data)"
        }
        if {$pivot != $column} {
            set swap [lindex $matrix $pivot]
            lset matrix $pivot [lindex $matrix $column]
            lset matrix $column $swap
            set swap [lindex $vector $pivot]
            lset vector $pivot [lindex $vector $column]
            lset vector $column $swap
        }
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            set factor [expr {[lindex $matrix $row $column] / [lindex $matrix $column $column]}]
            if {$factor == 0} continue
            for {set j $column} {$j < $size} {incr j} {
                lset matrix $row $j [expr {[lindex $matrix $row $j] - $factor * [lindex $matrix $column $j]}]
            }
            lset vector $row [expr {[lindex $vector $row] - $factor * [lindex $vector $column]}]
        }
    }
    set solution [lrepeat $size 0.0]
    for {set row [expr {$size - 1}]} {$row >= 0} {incr row -1} {
        set sum [lindex $vector $row]
        for {set j [expr {$row + 1}]} {$j < $size} {incr j} {
            set sum [expr {$sum - [lindex $matrix $row $j] * [lindex $solution $j]}]
        }
        lset solution $row [expr {$sum / [lindex $matrix $row $row]}]
    }
    return $solution
}

# LOOP GAIN

proc measure::magnitude {pair} {
    lassign $pair real imaginary
    return [expr {hypot($real, $imaginary)}]
}

proc measure::unwrapped_phase {gains} {
    set phases {}
    set previous ""
    foreach pair $gains {
        lassign $pair real imaginary
        set phase [expr {atan2($imaginary, $real) * 180.0 / acos(-1)}]
        if {$previous ne ""} {
            set phase [expr {$phase - 360.0 * round(($phase - $previous) / 360.0)}]
        }
        lappend phases $phase
        set previous $phase
    }
    return $phases
}

proc measure::check_loop {frequencies gains} {
    if {[llength $frequencies] != [llength $gains]} {
        error "loop data has [llength $frequencies] frequencies and [llength $gains] gains"
    }
    if {[llength $frequencies] < 2} {
        error "loop data has fewer than two frequencies"
    }
    require_numbers $frequencies "loop frequencies"
    foreach pair $gains {
        if {[llength $pair] != 2} {
            error "loop gain '$pair' is not a complex pair"
        }
        require_numbers $pair "loop gain"
    }
    set previous 0
    foreach frequency $frequencies {
        if {!($frequency > $previous)} {
            error "loop frequencies must be positive and rising, $frequency follows $previous"
        }
        set previous $frequency
    }
}

# G is the loop gain in the convention 1 + G, so an integrator loop starts
# at -90 degrees. Points are interpolated in log frequency and log magnitude.
proc measure::loop_margin {frequencies gains} {
    check_loop $frequencies $gains
    set phases [unwrapped_phase $gains]
    set logs {}
    foreach pair $gains {
        set size [magnitude $pair]
        if {$size == 0} {
            error "loop gain is exactly zero"
        }
        lappend logs [expr {log($size)}]
    }
    if {[lindex $logs 0] <= 0} {
        error "loop gain starts at or below 1 ([format %.4g [expr {exp([lindex $logs 0])}]] at [lindex $frequencies 0] Hz)"
    }

    set crossover ""
    set count [llength $frequencies]
    for {set index 1} {$index < $count} {incr index} {
        set before [lindex $logs $index-1]
        set after [lindex $logs $index]
        if {$before >= 0 && $after < 0} {
            set fraction [expr {$before / ($before - $after)}]
            set low [expr {log([lindex $frequencies $index-1])}]
            set high [expr {log([lindex $frequencies $index])}]
            set crossover [expr {exp($low + $fraction * ($high - $low))}]
            set phase [expr {[lindex $phases $index-1] + $fraction * ([lindex $phases $index] - [lindex $phases $index-1])}]
            break
        }
    }
    if {$crossover eq ""} {
        error "loop gain never falls through 1 up to [lindex $frequencies end] Hz"
    }

    set gain_margin ""
    set phase_crossover ""
    for {set index 1} {$index < $count} {incr index} {
        set before [lindex $phases $index-1]
        set after [lindex $phases $index]
        if {$before > -180 && $after <= -180} {
            set fraction [expr {(-180.0 - $before) / ($after - $before)}]
            set low [expr {log([lindex $frequencies $index-1])}]
            set high [expr {log([lindex $frequencies $index])}]
            set phase_crossover [expr {exp($low + $fraction * ($high - $low))}]
            set level [expr {[lindex $logs $index-1] + $fraction * ([lindex $logs $index] - [lindex $logs $index-1])}]
            set gain_margin [expr {-20.0 * $level / log(10)}]
            break
        }
    }
    return [dict create pm_deg [expr {180.0 + $phase}] fc_hz $crossover gm_db $gain_margin f180_hz $phase_crossover]
}

# NGSPICE LOGS

# Rows of a whitespace-separated table with the given columns, one a line, where # starts a
# comment. Returns pairs of line number and row dict.
proc measure::read_rows {path columns} {
    if {![file isfile $path]} {
        error "$path: no such file"
    }
    set rows {}
    set number 0
    foreach line [split [read_text $path] \n] {
        incr number
        set line [string trim [lindex [split $line #] 0]]
        if {$line eq ""} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $columns]} {
            error "$path line $number: [llength $fields] fields, expected [llength $columns] ($columns)"
        }
        set row [dict create]
        foreach column $columns value $fields {
            dict set row $column $value
        }
        lappend rows $number $row
    }
    return $rows
}

proc measure::read_text {path} {
    if {![file isfile $path]} {
        error "$path: no such file"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc measure::log_errors {text} {
    set found {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*(error|fatal)\M} $line]
            || [regexp {Timestep too small|simulation\(s\) aborted|interrupted due to error|no such vector|Unable to open|Too (few|many) parameters|[Uu]ndefined parameter|could not find a valid modelname|\sfailed!\s*$} $line]} {
            lappend found [string trim $line]
        }
    }
    return $found
}

# Measure results in an ngspice log, by name. A measure that failed or is
# missing is an error, never a stale or zero value.
proc measure::log_values {text names} {
    set found {}
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_]\w*)\s*=\s*(\S+)} $line -> name value]} {
            dict set found [string tolower $name] $value
        }
    }
    set values {}
    foreach name $names {
        set key [string tolower $name]
        if {![dict exists $found $key]} {
            error "measure $name is missing from the log"
        }
        set value [dict get $found $key]
        if {![is_number $value]} {
            error "measure $name is '$value', not a number"
        }
        dict set values $name $value
    }
    return $values
}

proc measure::log_temperatures {text} {
    set temperatures {}
    foreach {line temperature} [regexp -all -inline -line {Doing analysis at TEMP = (\S+)} $text] {
        lappend temperatures $temperature
    }
    return [lsort -unique -real $temperatures]
}

# TRIM CODES

proc measure::trim_bits {code} {
    if {![string is integer -strict $code] || $code < -31 || $code > 31} {
        error "trim code '$code' is not an integer from -31 to 31"
    }
    set magnitude [expr {abs($code)}]
    set bits [list [expr {$code < 0}]]
    for {set bit 4} {$bit >= 0} {incr bit -1} {
        lappend bits [expr {($magnitude >> $bit) & 1}]
    }
    return $bits
}

proc measure::nearest_code {offset step} {
    require_numbers [list $offset $step] "trim code"
    if {!($step > 0)} {
        error "trim step $step is not positive"
    }
    set code [expr {round(-$offset / $step)}]
    return [expr {max(-31, min(31, $code))}]
}

proc measure::slope {xs ys} {
    set count [llength $xs]
    if {$count != [llength $ys] || $count < 2} {
        error "slope needs two or more pairs"
    }
    set mean_x [expr {[tcl::mathop::+ {*}$xs] / double($count)}]
    set mean_y [expr {[tcl::mathop::+ {*}$ys] / double($count)}]
    set numerator 0.0
    set denominator 0.0
    foreach x $xs y $ys {
        set numerator [expr {$numerator + ($x - $mean_x) * ($y - $mean_y)}]
        set denominator [expr {$denominator + ($x - $mean_x) ** 2}]
    }
    if {$denominator == 0} {
        error "slope is undetermined with a single abscissa"
    }
    return [expr {$numerator / $denominator}]
}
