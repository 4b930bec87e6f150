source [file join [file dirname [file normalize [info script]]] logic_bench.tcl]
if {![namespace exists ::model_run]} {
    source [file join [file dirname [file normalize [info script]]] model_run.tcl]
}

namespace eval trim_search {
    variable sources {model/dsm2_search.sv rtl/trim_sar.sv model/dsm2_model.sv}
    variable top dsm2_search
    variable trim_temp 27
    variable trim_vdd 1.8
}

# The model of the trim's conditions: every block-run parameter, the in-band noise among them,
# with the die's offset at code 0, its step and, where the trim run measured them, its bit
# weights. Where it measured code 0 and +-31 only, the weights are nominal.
proc trim_search::parameters {blocks trim} {
    foreach key {offset0 step weights} {
        if {![dict exists $trim $key]} {
            error "the trim run gives no $key"
        }
    }
    set weights [dict get $trim weights]
    if {[llength $weights] != 0 && [llength $weights] != 5} {
        error "the trim run gives [llength $weights] bit weights, not 5"
    }
    measure::require_numbers [concat [list [dict get $trim offset0] [dict get $trim step]] $weights] "trim search parameters"
    if {!([dict get $trim step] > 0)} {
        error "the trim step [dict get $trim step] V is not positive"
    }
    if {![dict exists $blocks noise]} {
        error "the block runs give no noise"
    }
    return [model_run::parameters $blocks $trim]
}

# The point at 27 C and 1.8 V, for the same process, in a folder of its own
proc trim_search::trim_point {point name} {
    variable trim_temp
    variable trim_vdd
    set folder [file join [dict get $point folder] $name]
    file mkdir $folder
    return [dict merge $point [dict create folder $folder temp $trim_temp vdd $trim_vdd]]
}

# Runs model/dsm2_search.sv in Icarus with the parameters and returns the code it settled on.
proc trim_search::search {folder name parameters} {
    variable sources
    variable top
    set overrides {}
    dict for {parameter value} $parameters {
        measure::require_numbers [list $value] "model parameter $parameter"
        lappend overrides -P$top.$parameter=[expr {$parameter eq "SEED" ? $value : [format %.12e $value]}]
    }
    set output [logic_bench::simulate $folder $name $top $sources $overrides]
    set found [regexp -all -inline -line {^search (\S+) code (\S+) cycles (\S+) busy (\S+)$} $output]
    if {[llength $found] != 5} {
        error "the trim search in $name printed [expr {[llength $found] / 5}] result lines, expected one"
    }
    lassign $found line state code cycles busy
    if {$state ne "done" || $busy ne "0"} {
        error "the trim search in $name is $state after $cycles cycles with busy at $busy"
    }
    if {![string is integer -strict $code] || $code < -31 || $code > 31} {
        error "the trim search in $name gave code '$code', not one of -31 to 31"
    }
    return $code
}

# The block runs at 27 C and 1.8 V, then the search on the model that they give, with the trim
# run's offset, step and weights. The point is modulator_run::point's, and the trim is
# offset_run::trim's.
proc trim_search::code {point name trim} {
    set search_point [trim_point $point $name]
    set blocks [model_run::blocks $search_point 1]
    return [search [dict get $search_point folder] $name [parameters $blocks $trim]]
}
