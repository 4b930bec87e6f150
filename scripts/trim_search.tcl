source [file join [file dirname [file normalize [info script]]] logic_bench.tcl]

namespace eval trim_search {
    # Model noise about the noise bench's in-band estimate of 30 uVrms at OSR 128
    variable noise_uv 360
    variable seed 1
    variable nominal_weights {1 2 4 8 16}
}

# The trim run's offset at code 0, its step and, where it measured them, its bit weights, as a
# case of the search's testbench. Where run 1 measured code 0 and +-31 only, the weights are
# nominal.
proc trim_search::case {trim} {
    variable noise_uv
    variable seed
    variable nominal_weights
    foreach key {offset0 step weights} {
        if {![dict exists $trim $key]} {
            error "the trim run gives no $key"
        }
    }
    set weights [dict get $trim weights]
    if {[llength $weights] == 0} {
        set weights $nominal_weights
    } elseif {[llength $weights] != 5} {
        error "the trim run gives [llength $weights] bit weights, not 5"
    }
    measure::require_numbers [concat [list [dict get $trim offset0] [dict get $trim step]] $weights] "trim search parameters"
    if {!([dict get $trim step] > 0)} {
        error "the trim step [dict get $trim step] V is not positive"
    }
    set case [dict create offset_mv [expr {[dict get $trim offset0] * 1e3}] step_mv [expr {[dict get $trim step] * 1e3}]]
    foreach bit {0 1 2 3 4} weight $weights {
        dict set case w$bit $weight
    }
    dict set case noise_uv $noise_uv
    dict set case seed $seed
    return $case
}

# Runs the successive-approximation search (rtl/trim_sar.sv) in Icarus on the real-number model
# with the die's parameters, and returns the code that it settled on.
proc trim_search::code {folder name trim} {
    set verdict [logic_bench::run_case $folder $name [case $trim]]
    if {![dict exists $verdict code] || ![string is integer -strict [dict get $verdict code]]} {
        error "the trim search in $name gave no code: [dict remove $verdict result]"
    }
    set code [dict get $verdict code]
    if {$code < -31 || $code > 31} {
        error "the trim search in $name gave code $code, outside -31 to 31"
    }
    return $code
}
