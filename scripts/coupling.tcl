#!/usr/bin/env tclsh
source [file join [file dirname [file normalize [info script]]] merge_extracted.tcl]

namespace eval coupling {
    variable cell integrator1
    variable nets {
        tsp xnet_tsp tsn xnet_tsn ttp xnet_xtrim_top_p ttn xnet_xtrim_top_n
        bsp xnet_bsp bsn xnet_bsn sp sp sn sn
        tb0p xnet_xtrim_bottom_p0 tb1p xnet_xtrim_bottom_p1 tb2p xnet_xtrim_bottom_p2
        tb3p xnet_xtrim_bottom_p3 tb4p xnet_xtrim_bottom_p4
        tb0n xnet_xtrim_bottom_n0 tb1n xnet_xtrim_bottom_n1 tb2n xnet_xtrim_bottom_n2
        tb3n xnet_xtrim_bottom_n3 tb4n xnet_xtrim_bottom_n4
    }
    variable switched {tsp tsn ttp ttn}
}

# READING

# Capacitors of the cell's .subckt, summed by pair of nets, in fF. A file with several
# subcircuits (signoff's netlist of all cells) is read only inside the cell's own.
proc coupling::capacitors {path} {
    variable cell
    if {![file isfile $path]} {
        error "$path: no such file"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel

    set pairs [dict create]
    set inside 0
    set found 0
    set line_number 0
    foreach line $lines {
        incr line_number
        set fields [regexp -all -inline {\S+} $line]
        if {![llength $fields] || [string index $line 0] in {* +}} continue
        set head [string tolower [lindex $fields 0]]
        if {$head eq ".subckt"} {
            set inside [expr {[string tolower [lindex $fields 1]] eq $cell}]
            incr found $inside
            continue
        }
        if {$head eq ".ends"} {
            set inside 0
            continue
        }
        if {!$inside || [string index $head 0] ne "c"} continue
        if {[llength $fields] != 4} {
            error "$path line $line_number: cannot read capacitor '$line'"
        }
        lassign $fields name first second value
        set farads [number $value "$path line $line_number"]
        if {$first eq $second} continue
        set pair [lsort [list $first $second]]
        if {![dict exists $pairs $pair]} {dict set pairs $pair 0.0}
        dict set pairs $pair [expr {[dict get $pairs $pair] + $farads * 1e15}]
    }
    if {$found != 1} {
        error "$path: expected one .subckt $cell, found $found"
    }
    return $pairs
}

# FIGURES

proc coupling::between {pairs role other} {
    variable nets
    set pair [lsort [list [dict get $nets $role] [dict get $nets $other]]]
    if {![dict exists $pairs $pair]} {return 0.0}
    return [dict get $pairs $pair]
}

# total of a net's capacitors, except to the nets of the roles given
proc coupling::total {pairs role except} {
    variable nets
    set net [dict get $nets $role]
    set excluded [lmap other $except {dict get $nets $other}]
    set sum 0.0
    dict for {pair value} $pairs {
        if {$net ni $pair} continue
        set other [lindex $pair [expr {[lindex $pair 0] eq $net}]]
        if {$other ni $excluded} {set sum [expr {$sum + $value}]}
    }
    return $sum
}

proc coupling::figures {pairs} {
    variable nets
    variable switched
    dict for {role net} $nets {
        if {![llength [dict keys $pairs "* $net"]] && ![llength [dict keys $pairs "$net *"]]} {
            error "net $net has no capacitors"
        }
    }

    set result [dict create]
    dict set result cpar_tsp_ff [total $pairs tsp {bsp tsn}]
    dict set result cpar_tsn_ff [total $pairs tsn {bsn tsp}]
    dict set result top_plate_imbalance_ff \
        [expr {abs([dict get $result cpar_tsp_ff] - [dict get $result cpar_tsn_ff])}]

    foreach node {sp sn} {
        set sum 0.0
        foreach top $switched {set sum [expr {$sum + [between $pairs $node $top]}]}
        dict set result summing_${node}_ff $sum
    }
    dict set result summing_imbalance_ff \
        [expr {abs([dict get $result summing_sp_ff] - [dict get $result summing_sn_ff])}]

    # A bit's p bus is compared with its n bus, each to its own side's top plates and to the far side's.
    set worst 0.0
    for {set bit 0} {$bit < 5} {incr bit} {
        foreach side {p n} far {n p} {
            dict set result tb$bit${side}_own_ff [expr {[between $pairs tb$bit$side ts$side] + [between $pairs tb$bit$side tt$side]}]
            dict set result tb$bit${side}_far_ff [expr {[between $pairs tb$bit$side ts$far] + [between $pairs tb$bit$side tt$far]}]
        }
        foreach kind {own far} {
            set difference [expr {abs([dict get $result tb${bit}p_${kind}_ff] - [dict get $result tb${bit}n_${kind}_ff])}]
            set worst [expr {max($worst, $difference)}]
        }
    }
    dict set result trim_bus_imbalance_ff $worst
    return $result
}

# REPORT

proc coupling::table {pairs} {
    variable switched
    set columns "%-6s[string repeat " %8s" [llength $switched]] %9s"
    set lines [list [format $columns fF {*}$switched total]]
    foreach role {tsp tsn ttp ttn sp sn tb0p tb0n tb1p tb1n tb2p tb2n tb3p tb3n tb4p tb4n} {
        set row [list $role]
        foreach top $switched {
            lappend row [expr {$role eq $top ? "-" : [format %.2f [between $pairs $role $top]]}]
        }
        lappend row [format %.2f [total $pairs $role {}]]
        lappend lines [format $columns {*}$row]
    }
    return [join $lines \n]
}

if {[file normalize [info script]] eq [file normalize $::argv0]} {
    if {[llength $argv] > 1} {
        puts stderr "usage: tclsh scripts/coupling.tcl \[EXTRACTED.spice\]"
        exit 2
    }
    set path [lindex $argv 0]
    if {$path eq "" && [info exists ::env(SIGNOFF_NETLIST)]} {
        set path $::env(SIGNOFF_NETLIST)
    }
    if {[catch {
        if {$path eq ""} {error "no netlist given and SIGNOFF_NETLIST is not set"}
        set pairs [coupling::capacitors $path]
        set result [coupling::figures $pairs]
        set report [coupling::table $pairs]
    } message]} {
        puts stderr "error: $message"
        exit 1
    }
    puts $report
    foreach name {cpar_tsp_ff cpar_tsn_ff top_plate_imbalance_ff summing_sp_ff summing_sn_ff summing_imbalance_ff trim_bus_imbalance_ff} {
        puts [format "%s = %.3f" $name [dict get $result $name]]
    }
}
