# GEOMETRY HELPERS

set grid 0.005
proc snapped {value} {
    global grid
    return [format %.3f [expr {round($value / $grid) * $grid}]]
}

# Inside "mirrored", every shape and cell is reflected about the array's centre line, so that
# the n side is drawn by the p side's code.
set flip 0
set axis 0.0
proc mirror_x {x} {
    global flip axis
    if {$flip} {return [expr {2.0 * $axis - $x}]}
    return $x
}

proc mirrored {script} {
    global flip
    set flip 1
    catch {uplevel 1 $script} result options
    set flip 0
    return -options $options $result
}

proc rect {layer x1 y1 x2 y2} {
    set x1 [mirror_x $x1]
    set x2 [mirror_x $x2]
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    box values [snapped $x1]um [snapped $y1]um [snapped $x2]um [snapped $y2]um
    paint $layer
}

proc centred {layer x y width height} {
    rect $layer [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] \
        [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
}

# Single vias use the kit's own drawing procedures; stacks get square pads on every metal
# they pass, so that each enclosure and minimum area is met whatever the wire.
proc via {kind x y} {
    set size [dict get {via1 0.26 via2 0.28 via3 0.32 via4 1.18} $kind]
    set half [expr {$size / 2.0}]
    set x [mirror_x $x]
    box values [snapped [expr {$x - $half}]]um [snapped [expr {$y - $half}]]um \
        [snapped [expr {$x + $half}]]um [snapped [expr {$y + $half}]]um
    sky130::${kind}_draw
}

# via1 with both pads stretched vertically, for strips closer than the kit's pads allow
proc via1_tall {x y} {
    centred via1 $x $y 0.26 0.26
    centred m1 $x $y 0.26 0.36
    centred m2 $x $y 0.26 0.36
}

proc stack {x y from to} {
    set metals {m1 m2 m3 m4 m5}
    set cuts {via1 via2 via3 via4}
    set sizes {0.26 0.28 0.32 1.18}
    set pads {0.5 0.5 0.5 1.6 1.6}
    for {set level $from} {$level < $to} {incr level} {
        set index [expr {$level - 1}]
        centred [lindex $cuts $index] $x $y [lindex $sizes $index] [lindex $sizes $index]
        centred [lindex $metals $index] $x $y [lindex $pads $index] [lindex $pads $index]
        centred [lindex $metals $level] $x $y [lindex $pads $level] [lindex $pads $level]
    }
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    box values [snapped $x1]um [snapped $y1]um [snapped $x2]um [snapped $y2]um
    label $name c $layer
    port make
}

# DEVICES

# Each distinct device is generated once by the kit's PCell and placed by its origin.
array set generated {}
proc device {type args} {
    global generated
    set key "$type $args"
    if {![info exists generated($key)]} {
        set generated($key) [magic::gencell_makecell sky130::$type {*}$args]
    }
    return $generated($key)
}

proc place {cell name x y} {
    global flip
    set orientation [expr {$flip ? "h" : ""}]
    getcell $cell {*}$orientation child 0 0 parent [snapped [mirror_x $x]]um [snapped $y]um
    identify $name
}

# finger pitch of the kit's MOS PCell with nf > 1 (gate plus two contacted diffusions)
proc finger_pitch {length} {
    return [expr {max($length + 0.29, 0.48)}]
}

load integrator1
snap internal
box values 0 0 0 0

# CAPACITOR ARRAY

# Cs1, Ci1 and the trim units are all the one 3.1 um unit. Columns 0 and 45 and rows 0 and 9
# are dummies. The upper half holds the p side on the left and the n side mirrored on the
# right, and the lower half is its point reflection, so that every capacitor has its centroid
# at the centre of the array.
set unit [device sky130_fd_pr__cap_mim_m3_1 w 3.1 l 3.1]
set pitch_x 6.2
set pitch_y 5.0
set last_column 45
set last_row 9
proc column_x {c} {global pitch_x; return [expr {$c * $pitch_x}]}
proc row_y {r} {global pitch_y; return [expr {$r * $pitch_y}]}

# upper-left half-columns from the left edge to the centre (22 of them, 4 units each)
set order {ci cs ci t16 ci cs ci ci cs ci t8 mixed ci cs ci ci cs ci t16 ci cs ci}
set mixed_bits {2 1 2 0}

# top and bottom nets of one unit, or dummy
proc unit_nets {c r} {
    global order mixed_bits last_column last_row
    if {$c == 0 || $c == $last_column || $r == 0 || $r == $last_row} {return dummy}
    set lower [expr {$r < 5}]
    if {$lower} {
        set c [expr {$last_column - $c}]
        set r [expr {$last_row - $r}]
    }
    if {$c <= 22} {
        set side p
        set kind [lindex $order [expr {$c - 1}]]
    } else {
        set side n
        set kind [lindex $order [expr {44 - $c}]]
    }
    switch $kind {
        ci {return [list s$side x1$side]}
        cs {return [list ts$side bs$side]}
        t16 {return [list tt$side tb4$side]}
        t8 {return [list tt$side tb3$side]}
        mixed {
            set position [expr {$r - 5}]
            # the reflection of the single LSB unit is a dummy
            if {$lower && $position == 3} {return dummy}
            return [list tt$side tb[lindex $mixed_bits $position]$side]
        }
    }
}

# the centre line, about which the n side is the mirror image of the p side
set axis [expr {([column_x 0] + [column_x $last_column]) / 2.0}]

# the column whose geometry a column's drawing mirrors, and whether it is mirrored
proc geometry_column {c} {
    global last_column
    if {2 * $c > $last_column} {return [list [expr {$last_column - $c}] 1]}
    return [list $c 0]
}

proc draw {flipped script} {
    if {$flipped} {
        uplevel 1 [list mirrored $script]
    } else {
        uplevel 1 $script
    }
}

# CHANNELS

# Buses above and below the array collect the half-columns in three bands: the bottom plates of
# Cs1 and Ci1 on metal3 next to the array, the top plates on metal5 beyond them, and the trim
# bits' bottom plates on metal3 outermost. The top plates' metal4 exits end on their metal5 bus
# and so never cross a trim bus: a crossing couples the bit's bottom plate to a net that joins
# the summing node in phase 2, which adds to the bit's weight, most to bit 0's one unit
# (doc/notes/layout-trim-bus-coupling.md). A VSS line on metal3 between the top-plate band and
# the trim band screens the trim buses from the metal5 buses' fringe.
#
# Every top-plate net must see the same capacitance as its mirror image, or the input common
# mode reaches the summing nodes as an offset (doc/notes/layout-common-mode-balance.md). In the
# top channel each side's buses hold only its own half-columns, so the two sides share their
# tracks end to end. In the bottom channel the lower p units sit on the right and reach their
# link on the left, so every bus has two tracks: the one next to the array collects the side's
# half-columns, and the outer one passes under the other side's half to the link. The two sides
# change tracks at the centre line, one on its own metal and the other over a metal4 bridge, and
# that crossing is the only place where the channels are not mirror images.
#
# The summing nodes' metal5 buses lie next to the trim band, because a trim bus's coupling to
# them adds nothing to its bit's weight.
set roles {inner {bs x1} top {ts tt s} trim {tb0 tb1 tb2 tb3 tb4}}
set channel_left [expr {[column_x 0] - 15.0}]
set channel_right [expr {[column_x $last_column] + 15.0}]

proc tracks {channel band} {
    global roles
    if {$channel eq "top"} {return [dict get $roles $band]}
    set tracks {}
    foreach role [dict get $roles $band] {lappend tracks $role:collect $role:pass}
    return $tracks
}

# metal3 buses 0.6 um wide at a 1.2 um pitch, metal5 buses 1.8 um wide at 3.4 um, and 1.5 um
# between the bands
proc bus_offset {channel track} {
    set inner [tracks $channel inner]
    set top [tracks $channel top]
    set top_first [expr {3.3 + 1.2 * ([llength $inner] - 1) + 0.3 + 1.5 + 0.9}]
    set trim_first [expr {$top_first + 3.4 * ([llength $top] - 1) + 0.9 + 1.5 + 0.3}]
    if {[set index [lsearch $inner $track]] >= 0} {return [expr {3.3 + 1.2 * $index}]}
    if {[set index [lsearch $top $track]] >= 0} {return [expr {$top_first + 3.4 * $index}]}
    if {$track eq "shield"} {return $trim_first}
    if {[set index [lsearch [tracks $channel trim] $track]] >= 0} {return [expr {$trim_first + 1.2 * ($index + 1)}]}
    error "no track $track in the $channel channel"
}

proc bus_y {channel track} {
    global last_row
    if {$channel eq "top"} {
        return [expr {[row_y $last_row] + [bus_offset $channel $track]}]
    }
    return [expr {[row_y 0] - [bus_offset $channel $track]}]
}

# a net's role and the track that collects its half-columns
proc role_of {net} {return [string range $net 0 end-1]}
proc collecting_track {channel net} {
    if {$channel eq "top"} {return [role_of $net]}
    return [role_of $net]:collect
}

proc channel_edge {channel} {
    return [bus_y $channel [lindex [tracks $channel trim] end]]
}

proc bus_layer {net} {
    if {[role_of $net] in {ts s tt}} {return m5}
    return m3
}

# Top channel: the p side's half, mirrored for the n side. The trim buses are drawn with the
# switch row, as far as their last unit or switch.
proc top_buses {} {
    global roles channel_left axis
    dict for {band list} $roles {
        if {$band eq "trim"} continue
        foreach role $list {
            set y [bus_y top $role]
            if {$band eq "top"} {
                rect m5 $channel_left [expr {$y - 0.9}] [expr {$axis - 0.9}] [expr {$y + 0.9}]
            } else {
                rect m3 $channel_left [expr {$y - 0.3}] [expr {$axis - 0.3}] [expr {$y + 0.3}]
            }
        }
    }
}
top_buses
mirrored top_buses

# Bottom channel, with the crossing at the centre. The n side takes the bridge, except on the
# summing nodes' pair, where that choice left the smaller difference between the sides in the
# extraction. The metal5 pairs' bridges are 0.5 um wide: the bridge's metal4 is what one side has
# and the other has not, and at 1.2 um it left 0.22 fF between Cs1's top plates, at 0.5 um 0.06 fF.
set p_bridged {s}
dict for {band list} $roles {
    foreach role $list {
        set collect [bus_y bottom $role:collect]
        set pass [bus_y bottom $role:pass]
        if {$band eq "top"} {
            lassign {m5 0.9 3.6 via4 0.5} layer half reach cut bridge
        } else {
            lassign {m3 0.3 1.2 via3 0.5} layer half reach cut bridge
        }
        # the side that stays on its metal runs from its left track to its right one
        if {$role in $p_bridged} {
            lassign [list $collect $pass] stay_left stay_right
        } else {
            lassign [list $pass $collect] stay_left stay_right
        }
        rect $layer $channel_left [expr {$stay_left - $half}] [expr {$axis + $half}] [expr {$stay_left + $half}]
        rect $layer [expr {$axis - $half}] [expr {min($pass, $collect) - $half}] [expr {$axis + $half}] [expr {max($pass, $collect) + $half}]
        rect $layer [expr {$axis - $half}] [expr {$stay_right - $half}] $channel_right [expr {$stay_right + $half}]
        set left [expr {$axis - $reach}]
        set right [expr {$axis + $reach}]
        rect $layer $channel_left [expr {$stay_right - $half}] [expr {$left + $half}] [expr {$stay_right + $half}]
        rect $layer [expr {$right - $half}] [expr {$stay_left - $half}] $channel_right [expr {$stay_left + $half}]
        set width [expr {$bridge / 2.0}]
        rect m4 [expr {$left - $width}] [expr {$stay_right - $width}] [expr {$right + $width}] [expr {$stay_right + $width}]
        rect m4 [expr {$right - $width}] [expr {min($pass, $collect) - $width}] [expr {$right + $width}] [expr {max($pass, $collect) + $width}]
        via $cut $left $stay_right
        via $cut $right $stay_left
    }
}

# the screening lines, joined by metal4 to the dummies' VSS ring beside the outer columns' plates
foreach channel {top bottom} ring [list [expr {[row_y $last_row] - 2.5}] [expr {[row_y 0] + 2.5}]] {
    set y [bus_y $channel shield]
    rect m3 $channel_left [expr {$y - 0.3}] $channel_right [expr {$y + 0.3}]
    foreach flipped {0 1} {
        draw $flipped {
            rect m4 -2.3 [expr {min($y, $ring) - 0.3}] -1.7 [expr {max($y, $ring) + 0.3}]
            via via3 -2.0 $y
            via via3 -2.0 $ring
        }
    }
}

# UNITS AND DUMMIES

# The right half's units are the left half's reflected, as the unit's plate contact and its
# bottom-plate via are on opposite sides.
for {set c 0} {$c <= $last_column} {incr c} {
    lassign [geometry_column $c] geometry flipped
    draw $flipped {
        for {set r 0} {$r <= $last_row} {incr r} {
            place $unit cu_${c}_$r [column_x $geometry] [row_y $r]
        }
    }
}

# Dummies have both plates on VSS: bottom plates joined in a metal3 ring, and every top plate
# bridged on metal4 to its own bottom-plate via.
set ring_left [expr {[column_x 0] - 2.48}]
set ring_right [expr {[column_x $last_column] + 2.48}]
proc tie_dummy {c r} {
    lassign [geometry_column $c] geometry flipped
    draw $flipped {
        set x [column_x $geometry]
        set y [row_y $r]
        rect m4 [expr {$x + 0.4}] [expr {$y - 0.5}] [expr {$x + 2.2}] [expr {$y + 0.5}]
    }
}
foreach r [list 0 $last_row] {
    set y [row_y $r]
    rect m3 $ring_left [expr {$y - 1.75}] $ring_right [expr {$y + 1.75}]
    for {set c 0} {$c <= $last_column} {incr c} {
        tie_dummy $c $r
    }
}
foreach c [list 0 $last_column] {
    set x [column_x $c]
    rect m3 [expr {$x - 2.48}] [expr {[row_y 0] - 1.75}] [expr {$x + 2.48}] [expr {[row_y $last_row] + 1.75}]
    for {set r 1} {$r < $last_row} {incr r} {
        tie_dummy $c $r
    }
}

# HALF-COLUMN EXITS

# The top plates of a half-column are strapped on metal4 and leave in the gap to the column
# nearer the array's edge, clear of the dummies' contacts, up to a via4 on their metal5 bus.
# Bottom plates drop by via2 (clear of the MIM) onto up to three metal2 tracks that run to
# their metal3 buses.
set track_offsets {1.1 1.55 2.0}
for {set c 1} {$c < $last_column} {incr c} {
    lassign [geometry_column $c] geometry flipped
    foreach {half channel first last step} {upper top 5 8 1 lower bottom 4 1 -1} {
        set top_net ""
        set bottom_nets {}
        set rows_of [dict create]
        set inner [row_y $first]
        set outer $inner
        for {set r $first} {$r != $last + $step} {incr r $step} {
            set nets [unit_nets $c $r]
            if {$nets eq "dummy"} {
                # the lower mixed column's reflected LSB: plates to the VSS ring and band
                tie_dummy $c $r
                draw $flipped {
                    rect m3 [expr {[column_x $geometry] - 2.48}] [row_y 0] [expr {[column_x $geometry] + 2.48}] [row_y $r]
                }
                continue
            }
            lassign $nets top_net bottom_net
            set outer [row_y $r]
            if {[lsearch $bottom_nets $bottom_net] < 0} {lappend bottom_nets $bottom_net}
            dict lappend rows_of $bottom_net $r
        }
        draw $flipped {
            set x [column_x $geometry]
            set bus [bus_y $channel [collecting_track $channel $top_net]]
            if {$step > 0} {
                rect m4 [expr {$x - 3.3}] [expr {$inner - 1.555}] [expr {$x - 0.5}] [expr {$outer + 1.555}]
                rect m4 [expr {$x - 3.3}] $outer [expr {$x - 2.6}] [expr {$bus + 0.6}]
            } else {
                rect m4 [expr {$x - 3.3}] [expr {$outer - 1.555}] [expr {$x - 0.5}] [expr {$inner + 1.555}]
                rect m4 [expr {$x - 3.3}] [expr {$bus - 0.6}] [expr {$x - 2.6}] $outer
            }
            via via4 [expr {$x - 2.95}] $bus
            foreach bottom_net $bottom_nets offset $track_offsets {
                if {$bottom_net eq ""} break
                set track [expr {$x + $offset}]
                set bus [bus_y $channel [collecting_track $channel $bottom_net]]
                set start [row_y [lindex [dict get $rows_of $bottom_net] 0]]
                rect m2 [expr {$track - 0.15}] [expr {min($start, $bus) - 0.2}] [expr {$track + 0.15}] [expr {max($start, $bus) + 0.2}]
                foreach r [dict get $rows_of $bottom_net] {
                    via via2 $track [row_y $r]
                }
                via via2 $track $bus
            }
        }
    }
}

# LINKS BETWEEN THE CHANNELS

# the p side's links on the left, mirrored on the right for the n side
proc link {role x} {
    set low [bus_y bottom $role:pass]
    set high [bus_y top $role]
    if {[bus_layer ${role}p] eq "m3"} {
        rect m2 [expr {$x - 0.15}] [expr {$low - 0.2}] [expr {$x + 0.15}] [expr {$high + 0.2}]
        via via2 $x $low
        via via2 $x $high
    } else {
        rect m4 [expr {$x - 0.4}] [expr {$low - 0.6}] [expr {$x + 0.4}] [expr {$high + 0.6}]
        via via4 $x $low
        via via4 $x $high
    }
}
foreach flipped {0 1} {
    draw $flipped {
        foreach role {ts s tt} k {0 1 2} {
            link $role [expr {[column_x 0] - 4.0 - 1.8 * $k}]
        }
        foreach role {bs x1 tb0 tb1 tb2 tb3 tb4} k {0 1 2 3 4 5 6} {
            link $role [expr {[column_x 0] - 9.0 - 0.8 * $k}]
        }
    }
}

# SWITCH ROW

# One transmission gate per array column above the top channel: the nfet over a VSS tap rail,
# the pfet above it in an nwell with a VDD tap rail, both with 2 um fingers. Even diffusion
# strips carry terminal a, odd strips terminal b, each joined on a metal3 strap. Terminal
# verticals are metal4, going down to the channel or up to the control buses on metal1.
set row_base [expr {[channel_edge top] + 3.0}]
set vss_rail [expr {$row_base + 0.25}]
set nfet_y [expr {$row_base + 2.6}]
set pfet_y [expr {$nfet_y + 5.0}]
set vdd_rail [expr {$pfet_y + 2.15}]
set controls {p1 p1b p1d p1db p2 p2b dacp dacpb dacn dacnb
    tmid0 tmid1 tmid2 tmid3 tmid4 tmidb0 tmidb1 tmidb2 tmidb3 tmidb4
    tpos0 tpos1 tpos2 tpos3 tpos4 tposb0 tposb1 tposb2 tposb3 tposb4
    tneg0 tneg1 tneg2 tneg3 tneg4 tnegb0 tnegb1 tnegb2 tnegb3 tnegb4
    p2d p2db VREFMID TRIMP TRIMN vinp vinn vref}
set control_base [expr {$vdd_rail + 1.5}]
proc control_y {net} {
    global controls control_base
    set index [lsearch $controls $net]
    if {$index < 0} {error "no control bus for $net"}
    return [expr {$control_base + 0.7 * $index}]
}

proc tap_rail {kind x1 x2 y} {
    rect ${kind}subdiff $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
    rect li $x1 [expr {$y - 0.17}] $x2 [expr {$y + 0.17}]
    rect ${kind}subdiffcont [expr {$x1 + 0.2}] [expr {$y - 0.085}] [expr {$x2 - 0.2}] [expr {$y + 0.085}]
    rect mcon [expr {$x1 + 0.2}] [expr {$y - 0.085}] [expr {$x2 - 0.2}] [expr {$y + 0.085}]
    rect m1 $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
}

proc route_down {x from net} {
    global vss_rail
    if {$net eq "VSS"} {
        rect m4 [expr {$x - 0.2}] [expr {$vss_rail - 0.25}] [expr {$x + 0.2}] $from
        stack $x $vss_rail 1 4
        return
    }
    set target [bus_y top [role_of $net]]
    if {[bus_layer $net] eq "m3"} {
        rect m4 [expr {$x - 0.2}] [expr {$target - 0.2}] [expr {$x + 0.2}] $from
        via via3 $x $target
    } else {
        rect m4 [expr {$x - 0.2}] [expr {$target - 0.6}] [expr {$x + 0.2}] $from
        via via4 $x $target
    }
}

proc route_up {x from net} {
    set target [control_y $net]
    rect m4 [expr {$x - 0.2}] $from [expr {$x + 0.2}] [expr {$target + 0.25}]
    stack $x $target 1 4
}

proc gate_line {x from net} {
    set target [control_y $net]
    rect m2 [expr {$x - 0.13}] [expr {$from - 0.18}] [expr {$x + 0.13}] [expr {$target + 0.18}]
    via via1 $x $target
}

# a transmission gate of nf 2 um fingers centred at x; a goes down, b up or down
proc tgate {name nf x a b b_down en enb} {
    global nfet_y pfet_y
    set pitch 0.48
    place [device sky130_fd_pr__nfet_01v8 w 2 l 0.15 nf $nf guard 0] ${name}_n $x $nfet_y
    place [device sky130_fd_pr__pfet_01v8 w 2 l 0.15 nf $nf guard 0] ${name}_p $x $pfet_y
    set first [expr {$x - $nf / 2.0 * $pitch}]
    set strap_a [expr {$nfet_y + 2.0}]
    set strap_b [expr {$nfet_y + 3.0}]

    # gates: even fingers are contacted below, odd fingers above
    set en_x [expr {$first - 0.6}]
    set enb_x [expr {$first - 1.2}]
    foreach y0 [list $nfet_y $pfet_y] reach {1.275 1.32} line [list $en_x $enb_x] {
        foreach side {-1 1} {
            set fingers {}
            for {set k 0} {$k < $nf} {incr k} {
                if {$nf == 1 || ($side < 0) == ($k % 2 == 0)} {lappend fingers $k}
            }
            if {$fingers eq ""} continue
            set y [expr {$y0 + $side * $reach}]
            set end [expr {$x + ([lindex $fingers end] - ($nf - 1) / 2.0) * $pitch + 0.145}]
            rect m1 [expr {$line - 0.18}] [expr {$y - 0.115}] $end [expr {$y + 0.115}]
            via via1 $line $y
        }
    }
    gate_line $en_x [expr {$nfet_y - 1.275}] $en
    gate_line $enb_x [expr {$pfet_y - 1.32}] $enb

    # diffusion strips up to the straps
    for {set j 0} {$j <= $nf} {incr j} {
        set xj [expr {$first + $j * $pitch}]
        if {$j % 2 == 0} {
            set low [expr {$nfet_y + 0.5}]
            set high [expr {$pfet_y - 0.5}]
            set strap $strap_a
        } else {
            set low [expr {$nfet_y - 0.5}]
            set high [expr {$pfet_y + 0.5}]
            set strap $strap_b
        }
        via via1 $xj $low
        via via1 $xj $high
        rect m2 [expr {$xj - 0.13}] $low [expr {$xj + 0.13}] $high
        via via2 $xj $strap
    }

    # terminals: a goes down left of centre, b right of centre
    set a_x [expr {$x - 0.8}]
    set b_x [expr {$x + 1.0}]
    set last [expr {$first + $nf * $pitch}]
    rect m3 [expr {min($first, $a_x) - 0.25}] [expr {$strap_a - 0.2}] [expr {max($last, $a_x) + 0.25}] [expr {$strap_a + 0.2}]
    rect m3 [expr {min($first, $b_x) - 0.25}] [expr {$strap_b - 0.2}] [expr {max($last, $b_x) + 0.25}] [expr {$strap_b + 0.2}]
    via via3 $a_x $strap_a
    via via3 $b_x $strap_b
    route_down $a_x $strap_a $a
    if {$b_down} {
        route_down $b_x $strap_b $b
    } else {
        route_up $b_x $strap_b $b
    }
}

# switches of one side in column order from the outer edge: name, fingers, a, b, b goes down,
# gate, gate complement
proc side_switches {s} {
    if {$s eq "p"} {
        lassign {dacp dacpb dacn dacnb TRIMN TRIMP} refsel refselb gndsel gndselb posref negref
    } else {
        lassign {dacn dacnb dacp dacpb TRIMP TRIMN} refsel refselb gndsel gndselb posref negref
    }
    set list [list \
        [list si$s 4 bs$s vin$s 0 p1d p1db] \
        [list sd$s 4 bs$s vref 0 $refsel $refselb] \
        [list sg$s 4 bs$s VSS 1 $gndsel $gndselb]]
    foreach bit {0 1 2 3 4} nf {1 1 2 4 8} {
        lappend list [list tm$bit$s $nf tb$bit$s VREFMID 0 tmid$bit tmidb$bit]
        lappend list [list tp$bit$s $nf tb$bit$s $posref 0 tpos$bit tposb$bit]
        lappend list [list tn$bit$s $nf tb$bit$s $negref 0 tneg$bit tnegb$bit]
    }
    # the top-plate switches sit beyond the trim buses' ends
    lappend list [list tt$s 1 tt$s VREFMID 0 p1 p1b] \
        [list tu$s 1 tt$s s$s 1 p2 p2b] \
        [list su$s 2 ts$s s$s 1 p2 p2b]
    return $list
}

# the n side's row is the p side's mirrored
foreach s {p n} flipped {0 1} {
    set index 0
    foreach switch [side_switches $s] {
        incr index
        draw $flipped {
            tgate {*}[lrange $switch 0 1] [column_x $index] {*}[lrange $switch 2 end]
        }
    }
}
# A trim bus that ran on under the top-plate switches' metal4 would couple to the top plates and
# add to its bit's weight, most to bit 0's.
proc top_trim_buses {} {
    global roles channel_left
    foreach role [dict get $roles trim] {
        set end $channel_left
        for {set c 1} {$c <= 22} {incr c} {
            for {set r 5} {$r <= 8} {incr r} {
                if {[role_of [lindex [unit_nets $c $r] 1]] eq $role} {
                    set end [expr {max($end, [column_x $c] + 2.3)}]
                }
            }
        }
        set index 0
        foreach switch [side_switches p] {
            incr index
            if {[role_of [lindex $switch 2]] eq $role} {
                set end [expr {max($end, [column_x $index] - 0.5)}]
            }
        }
        set y [bus_y top $role]
        rect m3 $channel_left [expr {$y - 0.3}] $end [expr {$y + 0.3}]
    }
}
top_trim_buses
mirrored top_trim_buses

# JOIN SWITCH OF CS1'S TOP PLATES

# The join switch straddles the centre line as two single-finger halves, each the other's mirror
# image, so that its channel charge splits evenly between tsp and tsn. The outer strips are tsp
# on the left and tsn on the right. The inner strips cross over to the other side on straps of
# their own, 3 um above the nfets for tsn and 4 um for tsp. Those straps, and tsp's metal4 riser
# being 1 um the longer, are the only parts of the join that are not mirrored.
proc join_half {name x inner_strap} {
    global nfet_y pfet_y
    set pitch 0.48
    place [device sky130_fd_pr__nfet_01v8 w 2 l 0.15 nf 1 guard 0] ${name}_n $x $nfet_y
    place [device sky130_fd_pr__pfet_01v8 w 2 l 0.15 nf 1 guard 0] ${name}_p $x $pfet_y
    set outer [expr {$x - $pitch / 2.0}]
    set inner [expr {$x + $pitch / 2.0}]

    # gates, contacted above and below
    set en_x [expr {$outer - 0.6}]
    set enb_x [expr {$outer - 1.2}]
    foreach y0 [list $nfet_y $pfet_y] reach {1.275 1.32} line [list $en_x $enb_x] {
        foreach side {-1 1} {
            set y [expr {$y0 + $side * $reach}]
            rect m1 [expr {$line - 0.18}] [expr {$y - 0.115}] [expr {$x + 0.145}] [expr {$y + 0.115}]
            via via1 $line $y
        }
    }
    gate_line $en_x [expr {$nfet_y - 1.275}] p1
    gate_line $enb_x [expr {$pfet_y - 1.32}] p1b

    # strips
    foreach xj [list $outer $inner] low {0.5 -0.5} high {-0.5 0.5} strap [list 2.0 $inner_strap] {
        set low [expr {$nfet_y + $low}]
        set high [expr {$pfet_y + $high}]
        via via1 $xj $low
        via via1 $xj $high
        rect m2 [expr {$xj - 0.13}] $low [expr {$xj + 0.13}] $high
        via via2 $xj [expr {$nfet_y + $strap}]
    }
}

set join_offset 1.5
draw 0 {join_half stjp [expr {$axis - $join_offset}] 3.0}
draw 1 {join_half stjn [expr {$axis - $join_offset}] 4.0}

set left_strip [expr {$axis - $join_offset - 0.24}]
set right_strip [expr {$axis + $join_offset + 0.24}]
set tsp_x [expr {$axis - 2.7}]
set tsn_x [expr {$axis + 2.7}]
foreach height {2.0 3.0 4.0} {set strap($height) [expr {$nfet_y + $height}]}
rect m3 [expr {$tsp_x - 0.25}] [expr {$strap(2.0) - 0.2}] [expr {$left_strip + 0.25}] [expr {$strap(2.0) + 0.2}]
rect m3 [expr {$tsp_x - 0.25}] [expr {$strap(4.0) - 0.2}] [expr {$axis + $join_offset - 0.24 + 0.25}] [expr {$strap(4.0) + 0.2}]
rect m3 [expr {$right_strip - 0.25}] [expr {$strap(2.0) - 0.2}] [expr {$tsn_x + 0.25}] [expr {$strap(2.0) + 0.2}]
rect m3 [expr {$axis - $join_offset + 0.24 - 0.25}] [expr {$strap(3.0) - 0.2}] [expr {$tsn_x + 0.25}] [expr {$strap(3.0) + 0.2}]
via via3 $tsp_x $strap(2.0)
via via3 $tsp_x $strap(4.0)
via via3 $tsn_x $strap(2.0)
via via3 $tsn_x $strap(3.0)
route_down $tsp_x $strap(4.0) tsp
route_down $tsn_x $strap(3.0) tsn

# wells, taps and control buses across the row
set row_left [expr {[column_x 0] - 1.0}]
set row_right [expr {[column_x $last_column] + 1.0}]
rect nwell [expr {$row_left - 0.4}] [expr {$pfet_y - 1.6}] [expr {$row_right + 0.4}] [expr {$vdd_rail + 0.6}]
tap_rail p $row_left $row_right $vss_rail
tap_rail n $row_left $row_right $vdd_rail
foreach net $controls {
    set y [control_y $net]
    rect m1 $channel_left [expr {$y - 0.175}] $channel_right [expr {$y + 0.175}]
}

# OTA ROWS

# Each row is a line of unit devices in the kit's PCell, matched pairs interdigitated with a
# dummy at each end. Diffusion strips go up on metal2 to metal3 tracks above the row and gates
# go down to tracks below it, one track a net, with the body tap under those. Metal4 spines
# beside the rows join the tracks of each net.
array set spine_points {}
set row_right_end 0.0

proc mos_row {name type w l nf y units nets body} {
    global spine_points row_right_end rows_right
    set pitch [finger_pitch $l]
    set unit_pitch [expr {$nf * $pitch + 1.0}]
    set x0 [expr {$rows_right - 0.8 - $nf / 2.0 * $pitch - ([llength $units] - 1) * $unit_pitch}]
    set cell [device $type w $w l $l nf $nf guard 0]
    set gate_reach [expr {[string match *pfet* $type] ? 0.32 : 0.275}]

    set strip_nets {}
    set gate_nets {}
    foreach label $units {
        lassign [dict get $nets $label] drain gate source
        foreach net [list $source $drain] {
            if {[lsearch $strip_nets $net] < 0} {lappend strip_nets $net}
        }
        if {[lsearch $gate_nets $gate] < 0} {lappend gate_nets $gate}
    }
    set upper [expr {$y + $w / 2.0 + 1.2}]
    set lower [expr {$y - $w / 2.0 - 1.2}]
    set via_y [expr {$w > 1.0 ? $y + $w / 2.0 - 0.4 : $y}]

    set index 0
    foreach label $units {
        set x [expr {$x0 + $index * $unit_pitch}]
        place $cell ${name}_$index $x $y
        lassign [dict get $nets $label] drain gate source
        set first [expr {$x - $nf / 2.0 * $pitch}]
        for {set j 0} {$j <= $nf} {incr j} {
            set net [expr {$j % 2 == 0 ? $source : $drain}]
            set xj [expr {$first + $j * $pitch}]
            set track [expr {$upper + 0.9 * [lsearch $strip_nets $net]}]
            if {$pitch < 0.6} {via1_tall $xj $via_y} else {via via1 $xj $via_y}
            rect m2 [expr {$xj - 0.13}] $via_y [expr {$xj + 0.13}] [expr {$track + 0.2}]
            via via2 $xj $track
        }
        set gate_y [expr {$y - $w / 2.0 - $gate_reach}]
        set finger0 [expr {$x - ($nf - 1) / 2.0 * $pitch}]
        set finger_last [expr {$x + ($nf - 1) / 2.0 * $pitch}]
        rect m1 [expr {$finger0 - max($l / 2.0 - 0.04, 0.145)}] [expr {$gate_y - 0.115}] \
            [expr {$finger_last + max($l / 2.0 - 0.04, 0.145)}] [expr {$gate_y + 0.115}]
        # short devices take the gate via beside the first strip, clear of the strip vias
        set gate_x $finger0
        if {$pitch < 0.6} {
            set gate_x [expr {$first - 0.45}]
            rect m1 [expr {$gate_x - 0.18}] [expr {$gate_y - 0.115}] $finger0 [expr {$gate_y + 0.115}]
        }
        set track [expr {$lower - 0.9 * [lsearch $gate_nets $gate]}]
        via via1 $gate_x $gate_y
        rect m2 [expr {$gate_x - 0.13}] [expr {$track - 0.2}] [expr {$gate_x + 0.13}] $gate_y
        via via2 $gate_x $track

        # the unused upper gate contacts of narrow devices need metal1 area
        if {$w < 1.0} {
            for {set k 0} {$k < $nf} {incr k} {
                centred m1 [expr {$finger0 + $k * $pitch}] [expr {$y + $w / 2.0 + $gate_reach}] 0.5 0.23
            }
        }
        incr index
    }

    set last [expr {$x0 + ([llength $units] - 1) * $unit_pitch}]
    set left [expr {$x0 - $nf / 2.0 * $pitch - 0.8}]
    set right [expr {$last + $nf / 2.0 * $pitch + 0.8}]
    foreach net $strip_nets {
        lappend spine_points($net) [list track [expr {$upper + 0.9 * [lsearch $strip_nets $net]}] $left $right]
    }
    foreach net $gate_nets {
        lappend spine_points($net) [list track [expr {$lower - 0.9 * [lsearch $gate_nets $net]}] $left $right]
    }
    # body taps below the gate tracks and, for tall devices, between the device and the strip
    # tracks as well, so that no diffusion lies more than 15 um from a tap
    set tap_ys [list [expr {$lower - 0.9 * [llength $gate_nets] - 0.2}]]
    if {$w > 10.0} {lappend tap_ys [expr {$y + $w / 2.0 + 0.9}]}
    set kind [expr {[string match *pfet* $type] ? "n" : "p"}]
    if {$kind eq "n"} {
        rect nwell [expr {$left - 0.6}] [expr {[lindex $tap_ys 0] - 0.6}] [expr {$right + 0.6}] [expr {$y + $w / 2.0 + 1.5}]
    }
    foreach tap_y $tap_ys {
        tap_rail $kind $left $right $tap_y
        lappend spine_points($body) [list rail $tap_y $left $right]
    }
    set row_right_end [expr {max($row_right_end, $right)}]
}

proc pattern {group repeats} {
    set units {}
    for {set i 0} {$i < $repeats} {incr i} {lappend units {*}$group}
    return $units
}

# Rows are stacked downwards from the bottom channel and aligned on their right ends, next to
# the spines; each call returns the device centre line.
set rows_right 213.0
set cursor [expr {[channel_edge bottom] - 7.0}]
proc next_row {w strip_tracks gate_tracks} {
    global cursor
    set y [expr {$cursor - $w / 2.0 - 1.2 - 0.9 * $strip_tracks}]
    set cursor [expr {$y - $w / 2.0 - 1.2 - 0.9 * $gate_tracks - 1.5}]
    return $y
}

# input pair (body on the tail), ABBA with dummies: 10 units of 10/1 a side for M1 and M2
set y [next_row 10 3 3]
mos_row pair sky130_fd_pr__pfet_01v8_lvt 10 1 1 $y \
    [list D {*}[pattern {A B B A} 5] D] \
    {A {foldn sn tail} B {foldp sp tail} D {tail tail tail}} tail
set cursor [expr {$cursor - 2.0}]

# tail and PMOS sources on vbp, the sources' halves either side of the tail: units of 2 x 22.5/3,
# 10 for MT and 8 a side for MPP and MPN
set y [next_row 22.5 4 2]
mos_row psource sky130_fd_pr__pfet_01v8 22.5 3 2 $y \
    [list D {*}[pattern {A B B A} 2] {*}[pattern T 10] {*}[pattern {A B B A} 2] D] \
    {A {topp vbp VDD} B {topn vbp VDD} T {tail vbp VDD} D {VDD VDD VDD}} VDD

# PMOS cascodes: 16 units of 2 x 22.5/1.5 a side
set y [next_row 22.5 5 2]
mos_row pcascode sky130_fd_pr__pfet_01v8 22.5 1.5 2 $y \
    [list D {*}[pattern {A B B A} 8] D] \
    {A {x1p vbpc topp} B {x1n vbpc topn} D {VDD VDD VDD}} VDD

# NMOS cascodes: 8 units of 2 x 9/1.5 a side
set y [next_row 9 5 2]
mos_row ncascode sky130_fd_pr__nfet_01v8 9 1.5 2 $y \
    [list D {*}[pattern {A B B A} 4] D] \
    {A {x1p vbnc foldp} B {x1n vbnc foldn} D {VSS VSS VSS}} VSS

# folding sinks: 10 units of 2 x 11.25/3 a side on cmctrl, 10 units of 2 x 18.5/3 a side on vbn
set y [next_row 11.25 3 2]
mos_row csink sky130_fd_pr__nfet_01v8 11.25 3 2 $y \
    [list D {*}[pattern {A B B A} 5] D] \
    {A {foldp cmc VSS} B {foldn cmc VSS} D {VSS VSS VSS}} VSS
set y [next_row 18.5 3 2]
mos_row fsink sky130_fd_pr__nfet_01v8 18.5 3 2 $y \
    [list D {*}[pattern {A B B A} 5] D] \
    {A {foldp vbn VSS} B {foldn vbn VSS} D {VSS VSS VSS}} VSS

# CMFB SWITCHES

set cmfb_nets {
    1p {cmbp p1 VCMO} 2p {cmtp p1 vbn} 3p {cmbp p2 x1p} 4p {cmtp p2 cmc}
    1n {cmbn p1 VCMO} 2n {cmtn p1 vbn} 3n {cmbn p2 x1n} 4n {cmtn p2 cmc}}
set cmfb_units {1p 2p 3p 4p 4n 3n 2n 1n}
set y [next_row 0.42 9 2]
mos_row cmfbn sky130_fd_pr__nfet_01v8_lvt 0.42 0.15 1 $y $cmfb_units $cmfb_nets VSS
set cmfb_nets {
    1p {VCMO p1b cmbp} 2p {vbn p1b cmtp} 3p {x1p p2b cmbp} 4p {cmc p2b cmtp}
    1n {VCMO p1b cmbn} 2n {vbn p1b cmtn} 3n {x1n p2b cmbn} 4n {cmc p2b cmtn}}
set y [next_row 0.42 9 2]
mos_row cmfbp sky130_fd_pr__pfet_01v8_lvt 0.42 0.35 1 $y $cmfb_units $cmfb_nets VDD

# CAPACITOR ROW

# CMFB capacitors and the explicit output loads, each the kit's PCell: top plates go up on
# metal4 to metal5 tracks above the row, bottom plates (through the PCell's own via) down on
# metal4 to metal3 tracks below it.
proc cap_row {caps} {
    global cursor spine_points row_right_end rows_right
    set half 15.2
    set width 0.0
    foreach cap $caps {set width [expr {$width + [lindex $cap 0] + 1.86 + 1.6}]}
    set x0 [expr {$rows_right - $width + 1.6}]
    set top_nets {}
    set bottom_nets {}
    foreach cap $caps {
        lassign $cap size top bottom
        if {[lsearch $top_nets $top] < 0} {lappend top_nets $top}
        if {[lsearch $bottom_nets $bottom] < 0} {lappend bottom_nets $bottom}
    }
    set yc [expr {$cursor - 2.5 - 3.2 * [llength $top_nets] - $half}]
    set x $x0
    set index 0
    foreach cap $caps {
        lassign $cap size top bottom
        set x [expr {$x + $size / 2.0 + 0.93}]
        place [device sky130_fd_pr__cap_mim_m3_1 w $size l $size] cap_$index $x $yc
        set top_y [expr {$yc + $half + 2.5 + 3.2 * [lsearch $top_nets $top]}]
        set top_x [expr {$x - 0.73}]
        rect m4 [expr {$top_x - 0.6}] [expr {$yc + $size / 2.0 - 1.0}] [expr {$top_x + 0.6}] [expr {$top_y + 0.6}]
        via via4 $top_x $top_y
        set bottom_y [expr {$yc - $half - 1.6 - 0.9 * [lsearch $bottom_nets $bottom]}]
        set bottom_x [expr {$x + $size / 2.0 + 0.67}]
        rect m4 [expr {$bottom_x - 0.24}] [expr {$bottom_y - 0.2}] [expr {$bottom_x + 0.24}] [expr {$yc - $size / 2.0}]
        via via3 $bottom_x $bottom_y
        set x [expr {$x + $size / 2.0 + 0.93 + 1.6}]
        incr index
    }
    foreach net $top_nets {
        set y [expr {$yc + $half + 2.5 + 3.2 * [lsearch $top_nets $net]}]
        lappend spine_points($net) [list top5 $y [expr {$x0 - 0.5}] $x]
    }
    foreach net $bottom_nets {
        set y [expr {$yc - $half - 1.6 - 0.9 * [lsearch $bottom_nets $net]}]
        lappend spine_points($net) [list track $y [expr {$x0 - 0.5}] $x]
    }
    set row_right_end [expr {max($row_right_end, $x)}]
    set cursor [expr {$yc - $half - 1.6 - 0.9 * [llength $bottom_nets] - 2.0}]
}

set caps {}
foreach cap {{7.75 cmtp cmbp} {7.75 cmtp cmbp} {7.75 cmtp cmbp}
        {7.75 cmc x1p} {7.75 cmc x1p} {7.75 cmc x1p} {7.75 cmc x1p}
        {30 x1p VSS} {30 x1n VSS}
        {7.75 cmc x1n} {7.75 cmc x1n} {7.75 cmc x1n} {7.75 cmc x1n}
        {7.75 cmtn cmbn} {7.75 cmtn cmbn} {7.75 cmtn cmbn}} {
    lappend caps $cap
}
cap_row $caps
set bottom_edge $cursor

# SPINES

# Supplies and the CMFB phases come down the left side from the switch row; every other net
# has a spine to the right of the rows.
set left_spines {VSS VDD p1 p1b p2 p2b}
set spine_x [dict create]
foreach net $left_spines k {0 1 2 3 4 5} {
    dict set spine_x $net [expr {$channel_left - 2.0 - 2.0 * $k}]
}
# the summing nodes' and outputs' spines, beside the rows' right ends
set external [dict create sn [expr {[column_x 35] - 0.8}] sp [expr {[column_x 35] + 1.0}] \
    x1p [expr {[column_x 36] - 0.8}] x1n [expr {[column_x 36] + 0.8}]]
dict for {net x} $external {dict set spine_x $net $x}
set candidate [expr {$row_right_end + 1.2}]
foreach net [lsort [array names spine_points]] {
    if {[dict exists $spine_x $net]} continue
    while 1 {
        set clear 1
        dict for {other x} $spine_x {
            if {abs($x - $candidate) < 1.6} {set clear 0}
        }
        if {$clear} break
        set candidate [expr {$candidate + 0.4}]
    }
    dict set spine_x $net $candidate
}

lappend spine_points(VSS) [list rail $vss_rail $row_left $row_right]
lappend spine_points(VSS) [list track [row_y 5] $ring_left [expr {$ring_left + 2.0}]]
lappend spine_points(VDD) [list rail $vdd_rail $row_left $row_right]
foreach net {p1 p1b p2 p2b} {
    lappend spine_points($net) [list rail [control_y $net] $channel_left $channel_right]
}
# The summing nodes and outputs rise into the bottom channel at mirrored points near the centre
# and reach their spines along metal3 below the channel.
set jog_y [expr {[channel_edge bottom] - 2.0}]
foreach net {sp x1p sn x1n} offset {7.9 10.5 -7.9 -10.5} k {0 1 2 3} {
    set entry [expr {$axis + $offset}]
    set y [expr {$jog_y - 0.9 * $k}]
    set x [dict get $spine_x $net]
    lappend spine_points($net) [list track $y [expr {min($x, $entry)}] [expr {max($x, $entry)}]]
    set bus [bus_y bottom [collecting_track bottom $net]]
    if {[bus_layer $net] eq "m3"} {
        rect m4 [expr {$entry - 0.3}] [expr {$y - 0.3}] [expr {$entry + 0.3}] [expr {$bus + 0.3}]
        via via3 $entry $bus
    } else {
        rect m4 [expr {$entry - 0.3}] [expr {$y - 0.3}] [expr {$entry + 0.3}] [expr {$bus + 0.6}]
        via via4 $entry $bus
    }
    via via3 $entry $y
}

foreach net [array names spine_points] {
    set x [dict get $spine_x $net]
    set half [expr {[lsearch $left_spines $net] >= 0 ? 0.6 : 0.3}]
    set low 1e9
    set high -1e9
    foreach point $spine_points($net) {
        lassign $point kind y left right
        set low [expr {min($low, $y)}]
        set high [expr {max($high, $y)}]
        switch $kind {
            track {
                rect m3 [expr {min($left, $x - 0.3)}] [expr {$y - 0.2}] [expr {max($right, $x + 0.3)}] [expr {$y + 0.2}]
                via via3 $x $y
            }
            rail {
                rect m1 [expr {min($left, $x - 0.3)}] [expr {$y - 0.175}] [expr {max($right, $x + 0.3)}] [expr {$y + 0.175}]
                stack $x $y 1 4
            }
            top5 {
                rect m5 [expr {min($left, $x - 0.8)}] [expr {$y - 0.8}] [expr {max($right, $x + 0.8)}] [expr {$y + 0.8}]
                via via4 $x $y
            }
            bus {
                if {[bus_layer $net] eq "m3"} {via via3 $x $y} else {via via4 $x $y}
            }
        }
    }
    rect m4 [expr {$x - $half}] [expr {$low - 0.6}] [expr {$x + $half}] [expr {$high + 0.6}]
}

# PORTS

# Supplies, biases and outputs are labelled at the lower end of their spines, controls and
# references at the left end of their buses.
set label_left [expr {$channel_left - 14.0}]
foreach net $controls {
    set y [control_y $net]
    rect m1 $label_left [expr {$y - 0.175}] $channel_left [expr {$y + 0.175}]
    pin $net m1 $label_left [expr {$y - 0.175}] [expr {$label_left + 1.0}] [expr {$y + 0.175}]
}
foreach net {VDD VSS VCMO vbp vbpc vbnc vbn x1p x1n} {
    set x [dict get $spine_x $net]
    set low 1e9
    foreach point $spine_points($net) {set low [expr {min($low, [lindex $point 1])}]}
    pin $net m4 [expr {$x - 0.3}] [expr {$low - 0.6}] [expr {$x + 0.3}] [expr {$low + 0.4}]
}

# OUTPUT

select top cell
file mkdir build/layout
gds write build/layout/integrator1.gds
quit -noprompt
