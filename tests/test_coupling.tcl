set coupling_case [file join $tests_folder cases coupling.spice]

proc coupling_text {} {
    set channel [open $::coupling_case r]
    set text [read $channel]
    close $channel
    return $text
}

# the same netlist with every p net named as its n twin and the reverse
proc coupling_swapped {text} {
    set swaps {xnet_tsp xnet_tsn sp sn xnet_bsp xnet_bsn xnet_xtrim_top_p xnet_xtrim_top_n}
    foreach bit {0 1 2 3 4} {lappend swaps xnet_xtrim_bottom_p$bit xnet_xtrim_bottom_n$bit}
    set map {}
    foreach {p n} $swaps {lappend map $p $n $n $p}
    set lines {}
    foreach line [split $text \n] {
        set fields {}
        foreach field [split $line " "] {
            lappend fields [expr {[dict exists $map $field] ? [dict get $map $field] : $field}]
        }
        lappend lines [join $fields " "]
    }
    return [join $lines \n]
}

proc coupling_run {text {environment {}}} {
    set path [write_file [file join [scratch_folder] coupling.spice] $text]
    if {[dict size $environment]} {
        return [run_script coupling.tcl {} [dict map {name value} $environment {string map [list @ $path] $value}]]
    }
    return [run_script coupling.tcl [list $path] {}]
}

proc coupling_figures {result} {
    lassign $result status output errors
    if {$status != 0} {
        error "coupling.tcl failed: $errors"
    }
    return [figures $output]
}

proc expect_coupling {found expected} {
    dict for {name value} $expected {
        if {![dict exists $found $name]} {
            error "no figure $name"
        }
        expect_near [dict get $found $name] $value 1e-6 $name
    }
}

# Sums of the case by hand: tsp to VSS twice, sp, ttn, sn and bit 0's p bus; tsn to VSS, sn, ttp,
# sp and bit 0's n bus. Bit 0's n bus couples 0.8 fF more to its own side's top plates.
test coupling_known_sums {
    expect_coupling [coupling_figures [coupling_run [coupling_text]]] {
        cpar_tsp_ff 17.5 cpar_tsn_ff 15.9 top_plate_imbalance_ff 1.6
        summing_sp_ff 7.7 summing_sn_ff 8.0 summing_imbalance_ff 0.3
        trim_bus_imbalance_ff 0.8
    }
}

test coupling_sides_swapped {
    expect_coupling [coupling_figures [coupling_run [coupling_swapped [coupling_text]]]] {
        cpar_tsp_ff 15.9 cpar_tsn_ff 17.5 top_plate_imbalance_ff 1.6
        summing_sp_ff 8.0 summing_sn_ff 7.7 summing_imbalance_ff 0.3
        trim_bus_imbalance_ff 0.8
    }
}

# bit 3's p bus 1.5 fF over its n bus outweighs bit 0, on either side
test coupling_worst_bit {
    set text [string map {"C30 xnet_xtrim_bottom_p3 xnet_xtrim_top_p 12f" "C30 xnet_xtrim_bottom_p3 xnet_xtrim_top_p 13.5f"} [coupling_text]]
    expect_coupling [coupling_figures [coupling_run $text]] {trim_bus_imbalance_ff 1.5}
    expect_coupling [coupling_figures [coupling_run [coupling_swapped $text]]] {trim_bus_imbalance_ff 1.5}
}

test coupling_signoff_netlist {
    expect_coupling [coupling_figures [coupling_run [coupling_text] {SIGNOFF_NETLIST @}]] {
        top_plate_imbalance_ff 1.6 summing_imbalance_ff 0.3 trim_bus_imbalance_ff 0.8
    }
}

test coupling_missing_file {
    expect_script_failure [run_script coupling.tcl [list [file join [scratch_folder] none.spice]] {}] "*no such file*"
    expect_script_failure [run_script coupling.tcl {} {}] "*SIGNOFF_NETLIST is not set*"
}

test coupling_garbled_capacitor {
    set text [coupling_text]
    expect_script_failure [coupling_run [string map {"C8 xnet_tsn VSS 9f" "C8 xnet_tsn VSS 9x"} $text]] "*line 14*not a number*"
    expect_script_failure [coupling_run [string map {"C8 xnet_tsn VSS 9f" "C8 xnet_tsn VSS"} $text]] "*line 14*cannot read*"
}

test coupling_missing_net {
    set lines {}
    foreach line [split [coupling_text] \n] {
        if {![string match *xnet_xtrim_top_n* $line]} {lappend lines $line}
    }
    expect_script_failure [coupling_run [join $lines \n]] "*xnet_xtrim_top_n has no capacitors*"
    expect_script_failure [coupling_run [string map {".subckt integrator1" ".subckt integrator2"} [coupling_text]]] "*found 0*"
}
