# Types out xschem/ota_folded1.sch and its symbol: tclsh scripts/cells/ota_folded1.tcl
source [file join [file dirname [info script]] .. schematic.tcl]
sch::begin

# PINS

sch::pin in inp
sch::pin in inn
sch::pin out outp
sch::pin out outn
foreach net {cmctrl vbp vbpc vbnc vbn} { sch::pin in $net }
sch::pin inout VDD
sch::pin inout VSS

# TAIL AND INPUT PAIR

sch::text 0 -760 "TAIL AND INPUT PAIR" 0.3
sch::fet MT pfet_01v8 300 -600 tail vbp VDD VDD 450 3 20 {
    {100 uA, L and finger width as the vbp replica}
    {keeps 0.45 V at ss, -40 C, 1.62 V with 0.4 V input CM}
}
sch::fet M1 pfet_01v8_lvt 0 -350 foldn inp tail tail 100 1 10 {
    {lvt pair, 50 uA each: gm 0.57 mS at tt, 0.49 mS at ss_hot}
    {W L = 100 um2 gives 1.5 mV offset sigma, gate 0.34 pF}
    {L = 1 um for ro at the folding node, body on the tail}
}
sch::fet M2 pfet_01v8_lvt 600 -350 foldp inn tail tail 100 1 10

# FOLDING SINKS AND CASCODES

proc lines {notes device} {
    if {[dict exists $notes $device]} { return [dict get $notes $device] }
}

# one side of the fold, named by its output
proc fold {side x {notes {}}} {
    set tag [string toupper $side]
    sch::fet MP$tag pfet_01v8 $x -600 top$side vbp VDD VDD 360 3 16 [lines $notes source]
    sch::fet MPC$tag pfet_01v8 $x -400 out$side vbpc top$side VDD 360 1.5 16 [lines $notes pcascode]
    sch::fet MNC$tag nfet_01v8 $x -200 out$side vbnc fold$side VSS 144 1.5 16 [lines $notes ncascode]
    sch::fet MSF$tag nfet_01v8 $x 0 fold$side vbn VSS VSS 67.5 3 6 [lines $notes fixed]
    sch::fet MSC$tag nfet_01v8 $x 200 fold$side cmctrl VSS VSS 225 3 20 [lines $notes controlled]
}

sch::text 1200 -760 "FOLDING SINKS AND CASCODES" 0.3
fold p 1200 {
    source {
        {80 uA, same unit as the tail}
        {L = 3 um keeps its offset share near 0.3 mV}
    }
    pcascode {
        {80 uA, weak inversion: saturated down to 0.1 V}
        {L = 1.5 um, with the n cascode's, gives back}
        {most of the gain that the larger sinks take}
    }
    ncascode {{80 uA, weak inversion: output low limit near 0.3 V}}
    fixed {{fixed 30 uA of the 130 uA sink, on vbn}}
    controlled {
        {CMFB share of the sink, 100 uA}
        {2.25 um/uA at L = 3 um like the vbn replica}
        {sink 1.3 times the tail, so a full step}
        {never starves the cascode}
    }
}
fold n 1900

set here [file dirname [info script]]
sch::write [file join $here .. .. xschem ota_folded1.sch] scripts/cells/ota_folded1.tcl
sch::write_symbol [file join $here .. .. xschem ota_folded1.sym] 80
