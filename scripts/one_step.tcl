if {![namespace exists ::model_run]} {
    source [file join [file dirname [file normalize [info script]]] model_run.tcl]
}

namespace eval one_step {
    variable columns {cycle input code x1 x2 y x1_next x2_next x2_edge}
}

# STATE FILES

# One step a line: the cycle, the differential input and trim code, x1, x2 and the decision y
# of that cycle, x1 and x2 of the next one, and x2 at the comparator's edge. # starts a comment.
proc one_step::write_states {path steps} {
    variable columns
    set lines [list "# [join $columns]"]
    foreach step $steps {
        set fields {}
        foreach column $columns {
            if {![dict exists $step $column]} {
                error "a step has no $column"
            }
            set value [dict get $step $column]
            lappend fields [expr {$column in {cycle code y} ? $value : [format %.9g $value]}]
        }
        lappend lines [join $fields]
    }
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

proc one_step::read_states {path} {
    variable columns
    set steps {}
    foreach {number step} [measure::read_rows $path $columns] {
        foreach column {cycle code} {
            if {![string is integer -strict [dict get $step $column]]} {
                error "$path line $number: $column is '[dict get $step $column]', not an integer"
            }
        }
        if {[dict get $step code] < -31 || [dict get $step code] > 31} {
            error "$path line $number: code [dict get $step code] is outside -31 to 31"
        }
        if {[dict get $step y] ni {-1 1}} {
            error "$path line $number: y is '[dict get $step y]', not -1 or 1"
        }
        foreach column {input x1 x2 x1_next x2_next x2_edge} {
            if {![measure::is_number [dict get $step $column]]} {
                error "$path line $number: $column is '[dict get $step $column]', not a number"
            }
        }
        lappend steps $step
    }
    if {[llength $steps] < 2} {
        error "$path holds [llength $steps] steps, too few to judge"
    }
    return $steps
}

# PREDICTION

# Each step through the model's own update (model/dsm2_step.sv in Icarus), from the recorded
# x1, x2, y and input. Returns a dict a step of x1_next, x2_next and the model's decision on
# x2 at the comparator's edge (-1 or 1).
proc one_step::predict {folder name parameters steps} {
    set step_file [file join [file dirname $model_run::model_file] dsm2_step.sv]
    set states [file join $folder $name.states]
    set predictions [file join $folder $name.predictions]
    set image [file join $folder $name.vvp]
    file delete $predictions $image

    set lines {}
    foreach step $steps {
        set code [dict get $step code]
        set word [expr {$code < 0 ? 32 - $code : $code}]
        lappend lines [format "%.12e %d %.12e %.12e %d %.12e" [dict get $step input] $word [dict get $step x1] \
                           [dict get $step x2] [expr {[dict get $step y] > 0}] [dict get $step x2_edge]]
    }
    set channel [open $states w]
    puts $channel [join $lines \n]
    close $channel

    set overrides {}
    set record {}
    dict for {parameter value} $parameters {
        measure::require_numbers [list $value] "model parameter $parameter"
        set value [expr {$parameter eq "SEED" ? $value : [format %.12e $value]}]
        lappend overrides -Pdsm2_step.$parameter=$value
        lappend record "$parameter $value"
    }
    set channel [open [file join $folder $name.parameters] w]
    puts $channel [join $record \n]
    close $channel
    if {[catch {exec iverilog -g2012 -I [file dirname $model_run::model_file] -s dsm2_step {*}$overrides -o $image $step_file $model_run::model_file 2>@1} message]} {
        error "iverilog could not build $name: $message"
    }
    if {[catch {exec vvp -n $image +states=$states +predictions=$predictions 2>@1} output]} {
        error "vvp failed in $name: $output"
    }
    if {[regexp -line -nocase {^.*(error|warning).*$} $output line]} {
        error "$name: $line"
    }
    set count [dict get [measure::log_values $output steps] steps]
    if {$count != [llength $steps]} {
        error "$name stepped $count of [llength $steps] states"
    }
    set results {}
    foreach line [split [string trim [measure::read_text $predictions]] \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 3 || ![measure::is_number [lindex $fields 0]] || ![measure::is_number [lindex $fields 1]]
            || [lindex $fields 2] ni {0 1}} {
            error "$name predicted '$line'"
        }
        lassign $fields x1 x2 decision
        lappend results [dict create x1_next $x1 x2_next $x2 decision [expr {$decision ? 1 : -1}]]
    }
    if {[llength $results] != [llength $steps]} {
        error "$name wrote [llength $results] predictions for [llength $steps] steps"
    }
    return $results
}

# FIGURES

# rms of the prediction's miss over rms of the recorded step, in %, for x1 and x2, and the
# decisions that the model's comparator takes against the recorded y where x2 at the edge
# is further than the margin from the comparator's offset
proc one_step::figures {steps predictions comparator_offset margin} {
    if {[llength $steps] != [llength $predictions]} {
        error "[llength $steps] steps and [llength $predictions] predictions"
    }
    if {[llength $steps] < 2} {
        error "[llength $steps] steps are too few to judge"
    }
    measure::require_numbers [list $comparator_offset $margin] "comparator offset and margin"
    foreach state {x1 x2} {
        set miss($state) 0.0
        set moved($state) 0.0
    }
    set misses 0
    foreach step $steps prediction $predictions {
        foreach state {x1 x2} {
            set next [dict get $step ${state}_next]
            set miss($state) [expr {$miss($state) + ([dict get $prediction ${state}_next] - $next) ** 2}]
            set moved($state) [expr {$moved($state) + ($next - [dict get $step $state]) ** 2}]
        }
        set edge [dict get $step x2_edge]
        if {abs($edge - $comparator_offset) > $margin && [dict get $prediction decision] != [dict get $step y]} {
            incr misses
        }
    }
    set figures {}
    foreach state {x1 x2} {
        if {!($moved($state) > 0)} {
            error "$state never moves in the recorded steps"
        }
        dict set figures state_${state}_pct [expr {100.0 * sqrt($miss($state) / $moved($state))}]
    }
    dict set figures model_comparator_misses $misses
    return $figures
}

proc one_step::check {folder name parameters steps margin} {
    set predictions [predict $folder $name $parameters $steps]
    return [figures $steps $predictions [dict get $parameters COMPARATOR_OFFSET] $margin]
}
