# Types out the transmission gates, standard and lvt, with their symbols: tclsh scripts/cells/tgate.tcl
source [file join [file dirname [info script]] .. schematic.tcl]

# One cell a width, each finger the unit switch. A switch that carries several units is one wider
# device rather than parallel instances, which halves the simulated device count.
proc switch_cell {cell flavour scale nfet_notes pfet_notes} {
    sch::begin

    # PINS

    sch::pin inout a
    sch::pin inout b
    sch::pin in en
    sch::pin in enb
    sch::pin inout VDD
    sch::pin inout VSS

    # SWITCH

    if {$flavour eq "lvt"} {
        sch::fet M1 nfet_01v8_lvt 0 0 a en b VSS [expr {3 * $scale}] 0.15 $scale $nfet_notes
        sch::fet M2 pfet_01v8_lvt 600 0 b enb a VDD [expr {6 * $scale}] 0.35 $scale $pfet_notes
    } else {
        sch::fet M1 nfet_01v8 0 0 a en b VSS [expr {2 * $scale}] 0.15 $scale $nfet_notes
        sch::fet M2 pfet_01v8 600 0 b enb a VDD [expr {2 * $scale}] 0.15 $scale $pfet_notes
    }

    set here [file dirname [info script]]
    sch::write [file join $here .. .. xschem $cell.sch] scripts/cells/tgate.tcl
    sch::write_symbol [file join $here .. .. xschem $cell.sym]
}

foreach scale {1 2 4 8} {
    set notes [expr {$scale == 1 ? {{W = 2 um: 2.2 kOhm at 0.6 V, ss, -40 C, 1.62 V}}
                     : [list "$scale fingers of the 2 um unit switch"]}]
    switch_cell [expr {$scale == 1 ? "tgate" : "tgate_x$scale"}] standard $scale $notes \
        {{W as the nfet, so the gate feedthrough cancels}}
}

# lvt gates for the switches near VDD/2, which standard devices leave nearly off at ss, -40 C
foreach scale {1 2} {
    set notes [expr {$scale == 1 ? {{W = 3 um: carries the switch up to 0.8 V at ss, -40 C}}
                     : [list "$scale fingers of the unit lvt switch"]}]
    switch_cell [expr {$scale == 1 ? "tgate_lvt" : "tgate_lvt_x$scale"}] lvt $scale $notes {
        {L = 0.35 um is the kit minimum for the lvt pfet}
        {W = 6 um a finger: peak 4.1 kOhm near 0.8 V at ss, -40 C, 1.62 V}
    }
}
