# Types out xschem/tgate.sch, tgate_x2, tgate_x4 and tgate_x8 with their symbols: tclsh scripts/cells/tgate.tcl
source [file join [file dirname [info script]] .. schematic.tcl]

# One cell a width, each finger the 2 um gate of the unit switch. A switch that carries several
# units is one wider device rather than parallel instances, which halves the simulated device count.
foreach scale {1 2 4 8} {
    sch::begin

    # PINS

    sch::pin inout a
    sch::pin inout b
    sch::pin in en
    sch::pin in enb
    sch::pin inout VDD
    sch::pin inout VSS

    # SWITCH

    set width [expr {2 * $scale}]
    set notes [expr {$scale == 1 ? {{W = 2 um: 2.2 kOhm at 0.6 V, ss, -40 C, 1.62 V}}
                     : [list "$scale fingers of the 2 um unit switch"]}]
    sch::fet M1 nfet_01v8 0 0 a en b VSS $width 0.15 $scale $notes
    sch::fet M2 pfet_01v8 600 0 b enb a VDD $width 0.15 $scale {{W as the nfet, so the gate feedthrough cancels}}

    set cell [expr {$scale == 1 ? "tgate" : "tgate_x$scale"}]
    set here [file dirname [info script]]
    sch::write [file join $here .. .. xschem $cell.sch] scripts/cells/tgate.tcl
    sch::write_symbol [file join $here .. .. xschem $cell.sym]
}
