# Types out xschem/phase_gen.sch and its symbol: tclsh scripts/cells/phase_gen.tcl
source [file join [file dirname [info script]] .. schematic.tcl]
sch::begin

# PINS

foreach net {phi1 phi2 y trim5 trim4 trim3 trim2 trim1 trim0} { sch::pin in $net }
foreach net {dout p1 p1b p1d p1db p2 p2b p2d p2db dacp dacpb dacn dacnb} { sch::pin out $net }
foreach group {tpos tposb tneg tnegb tmid tmidb} {
    foreach bit {4 3 2 1 0} { sch::pin out $group$bit }
}
sch::pin inout VDD
sch::pin inout VSS

set set_length 51
set reset_length 47
set side 7

# NAND of the slow node and the latch's other output. Its pull-ups are lvt: a standard pfet
# carries 1% of the nfet's current at VDD/2 at ss, -40 C, which would put the threshold near
# 0.35 VDD there and lengthen the delay by half. The lvt pfet at 0.35 um keeps it near VDD/2.
proc latch_nand {x y slow other out width note} {
    foreach input [list $slow $other] dx {0 150} {
        sch::mos pfet_01v8_lvt [expr {$x + $dx}] $y $out $input VDD VDD [expr {0.75*$width}] 0.35 \
            [expr {$dx == 0 ? $note : ""}]
    }
    sch::nfet $x [expr {$y + 100}] $out $slow ${out}_stack $width 0.15
    sch::nfet [expr {$x + 150}] [expr {$y + 100}] ${out}_stack $other VSS $width 0.15
}

# PHASES AND DELAYED PHASES

sch::text 0 -180 "Each edge of a delayed phase is a poly resistor discharging a MIM capacitor, so it follows the R and C corners" 0.2
sch::text 0 -150 "and not the transistors, whose delay spreads by 3 between ss, 125 C, 1.62 V and ff, -40 C, 1.98 V. The set and" 0.2
sch::text 0 -120 "reset nodes recharge at once, and the NAND latch reads each only while it falls, so both edges see the same threshold." 0.2
set row 0
foreach phase {1 2} {
    set y0 [expr {600*$row}]
    set set p${phase}_set
    set reset p${phase}_reset
    sch::text 0 [expr {$y0 - 80}] "PHASE $phase" 0.3
    sch::inv 0 $y0 phi$phase p${phase}b 2 4 0.15 "15 fF of switch gates, 40 fF of wiring and the p$phase driver"
    sch::inv 200 $y0 p${phase}b p$phase 2 4 0.15 "35 fF of switch gates and the comparator clock, 40 fF of wiring"

    foreach {node input x length} [list $set phi$phase 400 $set_length $reset p${phase}b 800 $reset_length] {
        sch::pfet $x $y0 $node $input VDD 2 0.15 [expr {$x == 400 ? "recharges within 1 ns" : ""}]
        sch::nfet $x [expr {$y0 + 100}] ${node}_r $input VSS 2 0.15 [expr {$x == 400 ? "on-resistance under 2% of the resistor" : ""}]
        sch::poly [sch::next R] res_high_po_0p35 [expr {$x + 150}] [expr {$y0 + 100}] $node ${node}_r 0.35 $length
        sch::mim [sch::next C] [expr {$x + 250}] [expr {$y0 + 100}] $node VSS $side $side
    }

    latch_nand 1200 $y0 $set p${phase}db p${phase}d 3 "30 fF of switch gates, the select gates, 40 fF of wiring"
    latch_nand 1500 $y0 $reset p${phase}d p${phase}db 4 "35 fF with the lvt pfets of integrator 2, 40 fF of wiring"
    incr row
}
sch::text 400 1110 "set: [format %.0f [expr {(590 + 1112*$set_length)/1e3}]] kOhm, reset: [format %.0f [expr {(590 + 1112*$reset_length)/1e3}]] kOhm, each with [format %.2f [expr {2e-3*$side*$side}]] pF" 0.18
sch::text 400 1140 "The reset edge passes one more NAND, so its resistor is shorter by about that delay." 0.18

# DAC SELECTS

set y0 1300
sch::text 0 [expr {$y0 - 80}] "DAC SELECTS" 0.3
sch::inv 0 $y0 y yb 0.42 0.84
sch::nand 200 $y0 {p2d y} dacpb 2 2 "y = 1 puts vref on the p side in phase 2, 23 fF of switch gates and 30 fF of wiring"
sch::inv 500 $y0 dacpb dacp 2 4
sch::nand 700 $y0 {p2d yb} dacnb 2 2
sch::inv 1000 $y0 dacnb dacn 2 4

# TRIM SELECTS

set y0 1700
sch::text 0 [expr {$y0 - 80}] "TRIM SELECTS" 0.3
sch::text 0 [expr {$y0 - 50}] "a selected unit's bottom plate goes to TRIMN (tpos) or TRIMP (tneg) on the p side in phase 2, else it stays at VREFMID" 0.2
sch::inv 0 $y0 trim5 sign_n 0.42 0.84
sch::nor 200 $y0 {p2db trim5} p2d_pos 0.42 2 "phase 2 with a positive code, five gate inputs"
sch::nor 500 $y0 {p2db sign_n} p2d_neg 0.42 2
set row 1
foreach bit {4 3 2 1 0} {
    set y [expr {$y0 + 250*$row}]
    set wn [expr {max(0.5, 2.0**($bit - 3))}]
    set note [expr {$bit == 4 ? "switch fingers 8, 4, 2, 1, 1 a side: drivers scaled from 2 um for bit 4" : ""}]
    sch::nand 0 $y [list p2d_pos trim$bit] tposb$bit $wn $wn $note
    sch::inv 300 $y tposb$bit tpos$bit $wn [expr {2*$wn}]
    sch::nand 500 $y [list p2d_neg trim$bit] tnegb$bit $wn $wn
    sch::inv 800 $y tnegb$bit tneg$bit $wn [expr {2*$wn}]
    sch::nand 1000 $y [list p1db trim$bit] tmid$bit $wn $wn "VREFMID in phase 1, and in phase 2 while unselected"
    sch::inv 1300 $y tmid$bit tmidb$bit $wn [expr {2*$wn}]
    incr row
}

# OUTPUT LATCH

set y0 3300
sch::text 0 [expr {$y0 - 80}] "OUTPUT LATCH, OPEN IN PHASE 2" 0.3
sch::text 0 [expr {$y0 - 50}] "The comparator's SR latch holds y from phase 1 to the next phase 1, so a latch open in phase 2 gives y as taken on the rising edge of phase 2." 0.2
sch::pass 0 $y0 y held p2 p2b 0.5 0.5
sch::inv 300 $y0 held held_n 0.42 0.84
sch::inv 500 $y0 held_n held_fb 0.42 0.42 1 "keeper"
sch::pass 700 $y0 held_fb held p2b p2 0.42 0.42
sch::text 700 [expr {$y0 + 150}] "The keeper closes only in phase 1: a keeper always on held its old level against y at ss, -40 C." 0.18
sch::inv 1000 $y0 held_n dout 1 2 0.15 "drives the pin, 20 fF"

set here [file dirname [info script]]
sch::write [file join $here .. .. xschem phase_gen.sch] scripts/cells/phase_gen.tcl
sch::write_symbol [file join $here .. .. xschem phase_gen.sym]
