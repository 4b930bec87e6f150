# Types out xschem/trim_array.sch and its symbol: tclsh scripts/cells/trim_array.tcl
source [file join [file dirname [info script]] .. schematic.tcl]
sch::begin

# PINS

foreach net {sp sn TRIMP TRIMN VREFMID} { sch::pin inout $net }
foreach net {p1 p1b p2 p2b} { sch::pin in $net }
foreach group {tpos tposb tneg tnegb tmid tmidb} {
    foreach bit {4 3 2 1 0} { sch::pin in $group$bit }
}
sch::pin inout VDD
sch::pin inout VSS

proc count {number noun} {
    return [expr {$number == 1 ? "$number $noun" : "$number ${noun}s"}]
}

proc tgate {x y a b en enb {symbol tgate.sym}} {
    sch::subcircuit $symbol [sch::next x] $x $y [list a $a b $b en $en enb $enb VDD VDD VSS VSS]
}

# SIDES

# side n takes the opposite trim tap for the same select
foreach {side y0 positive negative} {p 0 TRIMN TRIMP n 1400 TRIMP TRIMN} {
    set top top_$side
    sch::text 0 [expr {$y0 - 80}] "side $side: every top plate follows Cs1 at every code, so the sampled OTA offset is the same at every code"
    tgate 0 $y0 $top VREFMID p1 p1b
    tgate 250 $y0 $top s$side p2 p2b
    sch::text 0 [expr {$y0 + 90}] "one unit each: 0.65 pF through 0.7 kOhm at ss, -40 C settles in 3 ns and adds about 5 fF to s$side"

    for {set bit 0} {$bit <= 4} {incr bit} {
        set y [expr {$y0 + 200*($bit + 1)}]
        set bottom bottom_$side$bit
        set units [expr {1 << $bit}]
        set scale [expr {max(1, $units/2)}]
        set symbol [expr {$scale == 1 ? "tgate.sym" : "tgate_x$scale.sym"}]
        for {set unit 0} {$unit < $units} {incr unit} {
            sch::mim [sch::next C] [expr {60*$unit}] $y $top $bottom 3.1 3.1
        }
        if {$bit == 0} {
            sch::text 0 [expr {$y - 60}] "unit 3.1 um square, the same unit as Cs1 and Ci1, so the step tracks the cap corner"
        }
        sch::text [expr {60*$units + 20}] [expr {$y - 40}] \
            "bit $bit: [count $units unit], switches of [count $scale {unit finger}] for about the same settling per group"
        set x 1100
        tgate $x $y $bottom VREFMID tmid$bit tmidb$bit $symbol
        tgate [expr {$x + 250}] $y $bottom $positive tpos$bit tposb$bit $symbol
        tgate [expr {$x + 500}] $y $bottom $negative tneg$bit tnegb$bit $symbol
    }
}

set here [file dirname [info script]]
sch::write [file join $here .. .. xschem trim_array.sch] scripts/cells/trim_array.tcl
sch::write_symbol [file join $here .. .. xschem trim_array.sym]
