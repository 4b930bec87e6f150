#!/usr/bin/env tclsh
source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval logic_bench {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable sources {tests/logic/trim_sar_bench.sv model/dsm2_search.sv rtl/trim_sar.sv model/dsm2_model.sv}
    variable top trim_sar_bench
    variable columns {name offset_mv step_mv w0 w1 w2 w3 w4 noise_uv seed rule}
    variable rules {nearest held_start}
}

# CASES

# One case a line, in the order of the columns above; # starts a comment.
proc logic_bench::read_cases {path} {
    variable columns
    variable rules
    set cases {}
    foreach {number case} [measure::read_rows $path $columns] {
        set name [dict get $case name]
        if {![regexp {^[A-Za-z0-9_]+$} $name]} {
            error "$path line $number: case name '$name' is not a plain word"
        }
        if {[dict exists $cases $name]} {
            error "$path line $number: case $name is listed twice"
        }
        foreach column [lrange $columns 1 end-2] {
            if {![measure::is_number [dict get $case $column]]} {
                error "$path line $number: $column is '[dict get $case $column]', not a number"
            }
        }
        foreach column {step_mv w0 w1 w2 w3 w4} {
            if {!([dict get $case $column] > 0)} {
                error "$path line $number: $column must be positive"
            }
        }
        if {[dict get $case noise_uv] < 0} {
            error "$path line $number: noise_uv must not be negative"
        }
        if {![string is integer -strict [dict get $case seed]] || [dict get $case seed] < 1} {
            error "$path line $number: seed is '[dict get $case seed]', not a positive integer"
        }
        if {[dict get $case rule] ni $rules} {
            error "$path line $number: rule '[dict get $case rule]' is not one of $rules"
        }
        dict set cases $name $case
    }
    if {[dict size $cases] == 0} {
        error "$path: no cases"
    }
    return $cases
}

# Parameter overrides of the testbench, in volts
proc logic_bench::parameters {case} {
    variable top
    set values [list \
        OFFSET [expr {[dict get $case offset_mv] * 1e-3}] \
        STEP [expr {[dict get $case step_mv] * 1e-3}] \
        W0 [dict get $case w0] W1 [dict get $case w1] W2 [dict get $case w2] \
        W3 [dict get $case w3] W4 [dict get $case w4] \
        NOISE [expr {[dict get $case noise_uv] * 1e-6}] \
        SEED [dict get $case seed]]
    if {[dict get $case rule] eq "held_start"} {
        lappend values HOLD_START 1
    }
    set arguments {}
    foreach {name value} $values {
        if {$name ni {SEED HOLD_START}} {
            set value [format %.10e $value]
        }
        lappend arguments -P$top.$name=$value
    }
    return $arguments
}

# VERDICT

# The testbench prints one line: verdict pass|fail, then names and values.
proc logic_bench::read_verdict {output} {
    set found [regexp -all -inline -line {^verdict .*$} $output]
    if {[llength $found] != 1} {
        error "the testbench printed [llength $found] verdict lines, expected one"
    }
    set fields [lrange [lindex $found 0] 1 end]
    set result [lindex $fields 0]
    if {$result ni {pass fail}} {
        error "verdict '$result' is neither pass nor fail"
    }
    set details [lrange $fields 1 end]
    if {[llength $details] % 2} {
        error "verdict line '[lindex $found 0]' does not pair names and values"
    }
    set verdict [dict create result $result]
    foreach {name value} $details {
        dict set verdict $name $value
    }
    if {$result eq "pass"} {
        foreach name {code nearest residual_uv nearest_uv tolerance_uv cycles} {
            if {![dict exists $verdict $name] || ![measure::is_number [dict get $verdict $name]]} {
                error "passing verdict has no number for $name"
            }
        }
    }
    return $verdict
}

proc logic_bench::describe {name verdict} {
    if {[dict exists $verdict code]} {
        return [format "%-22s %s: code %+d (residual %.1f uV), nearest %+d (%.1f uV), tolerance %.1f uV, done after %s cycles" \
            $name [dict get $verdict result] [dict get $verdict code] [dict get $verdict residual_uv] \
            [dict get $verdict nearest] [dict get $verdict nearest_uv] [dict get $verdict tolerance_uv] \
            [dict get $verdict cycles]]
    }
    return [format "%-22s %s: %s" $name [dict get $verdict result] [dict remove $verdict result]]
}

# RUN

# Compiles the sources, given from the project's root, with the parameter overrides, runs the
# image and returns what it printed. The log is kept in the folder.
proc logic_bench::simulate {folder name top sources {overrides {}}} {
    variable root
    set image [file join $folder $name.vvp]
    set files {}
    foreach source $sources {
        set path [file join $root $source]
        if {![file isfile $path]} {
            error "$path: no such file"
        }
        lappend files $path
    }
    if {[catch {exec iverilog -g2012 -I [file join $root model] -s $top {*}$overrides -o $image {*}$files 2>@1} message]} {
        error "iverilog failed on $name: $message"
    }
    if {[catch {exec vvp -n $image 2>@1} output]} {
        error "vvp failed on $name: $output"
    }
    set channel [open [file join $folder $name.log] w]
    puts -nonewline $channel $output
    close $channel
    return $output
}

# The sign-off's run folder, or one under build/ when run by hand
proc logic_bench::work_folder {name} {
    variable root
    if {[info exists ::env(SIGNOFF_DIR)]} {
        set folder $::env(SIGNOFF_DIR)
    } else {
        set folder [file join $root build $name]
    }
    file mkdir $folder
    return $folder
}

proc logic_bench::run_case {folder name case} {
    variable sources
    variable top
    return [read_verdict [simulate $folder $name $top $sources [parameters $case]]]
}

proc logic_bench::main {arguments} {
    variable root
    set cases_file [file join $root tests cases trim_search.txt]
    if {[llength $arguments] == 2 && [lindex $arguments 0] eq "--cases"} {
        set cases_file [lindex $arguments 1]
    } elseif {[llength $arguments]} {
        error "usage: logic_bench.tcl \[--cases FILE\]"
    }
    set cases [read_cases $cases_file]
    set folder [work_folder logic_bench]

    set failed {}
    dict for {name case} $cases {
        set verdict [run_case $folder $name $case]
        puts [describe $name $verdict]
        if {[dict get $verdict result] ne "pass"} {
            lappend failed $name
        }
    }
    if {[llength $failed]} {
        puts "failed cases: [join $failed {, }]"
    }
    puts "failures = [llength $failed]"
}

if {[file normalize [info script]] eq [file normalize $::argv0]} {
    if {[catch {logic_bench::main $argv} message]} {
        puts stderr "error: $message"
        exit 1
    }
}
