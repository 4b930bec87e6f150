#!/usr/bin/env tclsh
source [file join [file dirname [file normalize [info script]]] measure.tcl]
package require json

namespace eval logic_flow {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable design trim_sar
    variable platform sky130hd

    # The search runs on the 2 MHz modulator clock, but it is timed at 50 MHz. At 500 ns every
    # path would meet by hundreds of nanoseconds, so a missed repair or a broken constraint would
    # not show in the slack.
    variable period_ns 20.0
    variable io_fraction 0.2
    variable derate 0.05
    variable slow_lib sky130_fd_sc_hd__ss_n40C_1v60.lib
    variable fast_lib sky130_fd_sc_hd__ff_n40C_1v95.lib
}

# FLOW INPUTS

proc logic_flow::constraints {} {
    variable period_ns
    variable io_fraction
    variable derate
    set io_ns [expr {$period_ns * $io_fraction}]
    return [string map [list @PERIOD@ $period_ns @IO@ $io_ns @EARLY@ [expr {1.0 - $derate}] @LATE@ [expr {1.0 + $derate}]] {
current_design trim_sar

create_clock -name clk -period @PERIOD@ [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]

set_input_delay @IO@ -clock clk [get_ports {rst_n start dout}]
set_output_delay @IO@ -clock clk [get_ports {trim[*] busy done}]

set_timing_derate -early @EARLY@
set_timing_derate -late @LATE@
}]
}

proc logic_flow::configuration {folder} {
    variable root
    variable design
    variable platform
    variable slow_lib
    variable fast_lib
    set libraries [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib]
    return [string map [list @DESIGN@ $design @PLATFORM@ $platform \
        @RTL@ [file join $root rtl $design.sv] @SDC@ [file join $folder constraint.sdc] \
        @SLOW@ [file join $libraries $slow_lib] @FAST@ [file join $libraries $fast_lib] \
        @HOOK@ [file join $folder pin_access.tcl]] {
export DESIGN_NAME = @DESIGN@
export DESIGN_NICKNAME = @DESIGN@
export PLATFORM = @PLATFORM@

export VERILOG_FILES = @RTL@
export SDC_FILE = @SDC@
export SYNTH_HDL_FRONTEND = slang

export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.45

export CORNERS = slow fast
export SLOW_LIB_FILES = @SLOW@
export FAST_LIB_FILES = @FAST@
export HOLD_SLACK_MARGIN = 0.1

export PRE_GLOBAL_ROUTE_TCL = @HOOK@
export DETAILED_ROUTE_ARGS = -or_seed 1 -droute_end_iter 64 -verbose 1 -min_access_points 1

export OR_SEED = 1
export NUM_CORES = 1
}]
}

# Pin access searched three access points a pin by default and took three minutes of one core
# on these 1,100 cells, at global route and again at detailed route. One point a pin takes a
# third of that, so global route's call is given the same option as detailed route.
proc logic_flow::pin_access_hook {} {
    return {
rename pin_access stock_pin_access
proc pin_access {args} {
    stock_pin_access {*}$args -min_access_points 1
}
}
}

# REPORTS

# Sections of an ORFS report start with a rule of = signs, a title line and a rule of - signs.
proc logic_flow::report_section {text title} {
    set lines [split $text \n]
    for {set k 0} {$k + 2 < [llength $lines]} {incr k} {
        if {[string match ==========* [lindex $lines $k]] && [string trim [lindex $lines $k+1]] eq $title
                && [string match ----------* [lindex $lines $k+2]]} {
            set body {}
            foreach line [lrange $lines $k+3 end] {
                if {[string match ==========* $line]} {
                    break
                }
                lappend body $line
            }
            return [join $body \n]
        }
    }
    error "the report has no section '$title'"
}

# Slack of the worst path of a report_checks section, in ns
proc logic_flow::path_slack {section title} {
    set found [regexp -all -inline -line {^\s*(\S+)\s+slack \((MET|VIOLATED)\)\s*$} $section]
    if {[llength $found] == 0} {
        error "section '$title' reports no slack"
    }
    set worst {}
    foreach {line value state} $found {
        if {![measure::is_number $value]} {
            error "section '$title' has slack '$value', not a number"
        }
        if {($state eq "MET") != ($value >= 0)} {
            error "section '$title' calls a slack of $value $state"
        }
        if {$worst eq "" || $value < $worst} {
            set worst $value
        }
    }
    return $worst
}

# Worst setup and hold slack over both corners, from the final report
proc logic_flow::read_slacks {path} {
    set text [measure::read_text $path]
    set setup_title "finish report_checks -path_delay max"
    set hold_title "finish report_checks -path_delay min"
    set setup [path_slack [report_section $text $setup_title] $setup_title]
    set hold [path_slack [report_section $text $hold_title] $hold_title]
    return [list $setup $hold]
}

# Violations that the detailed router left, from its metrics
proc logic_flow::read_route_violations {path} {
    set metrics [json::json2dict [measure::read_text $path]]
    set key detailedroute__route__drc_errors
    if {![dict exists $metrics $key]} {
        error "$path has no $key"
    }
    set count [dict get $metrics $key]
    if {![string is integer -strict $count] || $count < 0} {
        error "$path gives '$count' violations, not a count"
    }
    return $count
}

# The final report must have timed both corners' Liberty with the derate of the constraints.
proc logic_flow::check_setup {log_path sdc_path libraries} {
    variable derate
    set log [measure::read_text $log_path]
    dict for {corner library} $libraries {
        if {![regexp -line "^read_liberty -corner $corner \\S*/[string map {. \\.} $library]\\s*\$" $log]} {
            error "$log_path shows no $library read for the $corner corner"
        }
    }
    set sdc [measure::read_text $sdc_path]
    foreach {edge factor} [list early [expr {1.0 - $derate}] late [expr {1.0 + $derate}]] {
        set found [regexp -all -inline -line "^set_timing_derate -$edge (\\S+)\\s*\$" $sdc]
        if {[llength $found] != 2 || ![measure::is_number [lindex $found 1]] || abs([lindex $found 1] - $factor) > 1e-6} {
            error "$sdc_path does not derate $edge delays by $factor"
        }
    }
}

# RUN

proc logic_flow::main {arguments} {
    variable root
    variable design
    variable platform
    variable slow_lib
    variable fast_lib
    if {[llength $arguments]} {
        error "usage: logic_flow.tcl"
    }
    foreach name {FLOW_HOME PDK_ROOT} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            error "$name is not set"
        }
    }
    if {![file isfile [file join $::env(FLOW_HOME) Makefile]]} {
        error "FLOW_HOME ($::env(FLOW_HOME)) has no Makefile"
    }
    if {[info exists ::env(SIGNOFF_DIR)]} {
        set folder [file normalize $::env(SIGNOFF_DIR)]
    } else {
        set folder [file join $root build logic_flow]
    }

    # the flow skips steps whose results look newer than their inputs
    foreach part {objects logs reports results} {
        file delete -force [file join $folder $part]
    }
    file mkdir $folder
    set channel [open [file join $folder constraint.sdc] w]
    puts -nonewline $channel [constraints]
    close $channel
    set channel [open [file join $folder pin_access.tcl] w]
    puts -nonewline $channel [pin_access_hook]
    close $channel
    set channel [open [file join $folder config.mk] w]
    puts -nonewline $channel [configuration $folder]
    close $channel

    set log [file join $folder flow.log]
    # ABC hangs under a long TMPDIR, such as a run folder's
    set ::env(TMPDIR) /tmp
    set target [file join $folder logs $platform $design base 6_report.log]
    if {[catch {exec make -C $folder -f [file join $::env(FLOW_HOME) Makefile] \
            DESIGN_CONFIG=[file join $folder config.mk] WORK_HOME=$folder $target > $log 2>@1} message]} {
        error "the flow failed, see $log"
    }

    set logs [file join $folder logs $platform $design base]
    set reports [file join $folder reports $platform $design base]
    set results [file join $folder results $platform $design base]
    check_setup [file join $logs 6_report.log] [file join $results 6_1_fill.sdc] \
        [dict create slow $slow_lib fast $fast_lib]
    set violations [read_route_violations [file join $logs 5_2_route.json]]
    lassign [read_slacks [file join $reports 6_finish.rpt]] setup hold
    puts "route_violations = $violations"
    puts "setup_slack_ns = $setup"
    puts "hold_slack_ns = $hold"
}

if {[file normalize [info script]] eq [file normalize $::argv0]} {
    if {[catch {logic_flow::main $argv} message]} {
        puts stderr "error: $message"
        exit 1
    }
}
