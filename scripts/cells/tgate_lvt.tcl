# Types out xschem/tgate_lvt.sch and tgate_lvt_x2 with their symbols: tclsh scripts/cells/tgate_lvt.tcl
source [file join [file dirname [info script]] .. schematic.tcl]

foreach scale {1 2} {
    sch::begin

    # PINS

    sch::pin inout a
    sch::pin inout b
    sch::pin in en
    sch::pin in enb
    sch::pin inout VDD
    sch::pin inout VSS

    # SWITCH

    set notes [expr {$scale == 1 ? {{W = 3 um: carries the switch up to 0.8 V at ss, -40 C}}
                     : [list "$scale fingers of the unit lvt switch"]}]
    sch::fet M1 nfet_01v8_lvt 0 0 a en b VSS [expr {3 * $scale}] 0.15 $scale $notes
    sch::fet M2 pfet_01v8_lvt 600 0 b enb a VDD [expr {6 * $scale}] 0.35 $scale {
        {L = 0.35 um is the kit minimum for the lvt pfet}
        {W = 6 um a finger: peak 4.1 kOhm near 0.8 V at ss, -40 C, 1.62 V}
    }

    set cell [expr {$scale == 1 ? "tgate_lvt" : "tgate_lvt_x$scale"}]
    set here [file dirname [info script]]
    sch::write [file join $here .. .. xschem $cell.sch] scripts/cells/tgate_lvt.tcl
    sch::write_symbol [file join $here .. .. xschem $cell.sym]
}
