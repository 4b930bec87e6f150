source [file join $root scripts merge_extracted.tcl]

proc merged_lines {path} {
    set lines {}
    foreach line [split [merge $path] \n] {
        if {[string index $line 0] ne "*"} {
            lappend lines [regexp -all -inline {\S+} $line]
        }
    }
    return $lines
}

proc line_named {lines name} {
    foreach line $lines {
        if {[lindex $line 0] eq $name} {
            return $line
        }
    }
    error "no line $name"
}

proc parameter {line name} {
    foreach field $line {
        if {[regexp "^$name=(\\S+)\$" $field -> value]} {
            return $value
        }
    }
    error "no $name in '$line'"
}

# Two fingers of X0 with drain and source swapped in the second: widths add, and the second's
# drain area is the first's source area.
test merge_extracted_fingers {
    set lines [merged_lines [file join $::tests_folder cases extracted_fingers.spice]]
    set device [line_named $lines X0]
    expect_equal [lrange $device 1 5] {a g mid vss sky130_fd_pr__nfet_01v8} "X0 terminals"
    expect_near [parameter $device w] 4 1e-9 "X0 w"
    expect_equal [parameter $device nf] 2 "X0 fingers"
    expect_near [parameter $device ad] 0.5 1e-9 "X0 ad"
    expect_near [parameter $device as] 1.1 1e-9 "X0 as"
    expect_near [parameter $device pd] 4.5 1e-9 "X0 pd"
    expect_near [parameter $device ps] 8.6 1e-9 "X0 ps"
    expect_equal [catch {line_named $lines X1}] 1 "X1 merged into X0"
}

# Same terminals at another length stay apart; a device on one net goes; MIM units stay apart.
test merge_extracted_kept_apart {
    set lines [merged_lines [file join $::tests_folder cases extracted_fingers.spice]]
    expect_near [parameter [line_named $lines X2] l] 0.5 1e-9 "X2 l"
    expect_near [parameter [line_named $lines X3] l] 1 1e-9 "X3 l"
    expect_equal [parameter [line_named $lines X3] nf] 1 "X3 fingers"
    expect_equal [catch {line_named $lines X4}] 1 "shorted X4 dropped"
    line_named $lines X5
    line_named $lines X6
    expect_equal [catch {line_named $lines X7}] 1 "shorted MIM X7 dropped"
}

# C0 and C1 are one pair written both ways; C3 sits on one net.
test merge_extracted_capacitors {
    set lines [merged_lines [file join $::tests_folder cases extracted_fingers.spice]]
    set capacitors {}
    foreach line $lines {
        if {[string match C* [lindex $line 0]]} {
            dict set capacitors [lsort [lrange $line 1 2]] [lindex $line 3]
        }
    }
    expect_equal [lsort [dict keys $capacitors]] [lsort {{a vss} {g mid} {a mid}}] "capacitor pairs"
    expect_near [dict get $capacitors {a vss}] 4e-15 1e-21 "a to vss"
    expect_near [dict get $capacitors {g mid}] 0.25e-15 1e-21 "mid to g"
    expect_near [dict get $capacitors {a mid}] 1.2e-16 1e-22 "a to mid"
}

test merge_extracted_failures {
    expect_error {merge [file join [scratch_folder] none.spice]} "*no such file*"
    set folder [scratch_folder]
    set text [measure::read_text [file join $::tests_folder cases extracted_fingers.spice]]
    write_file [file join $folder no_width.spice] [string map {" w=3 l=1" " l=1"} $text]
    expect_error {merge [file join $folder no_width.spice]} "*has no w*"
    write_file [file join $folder garbled.spice] [string map {"C2 mid g 0.25f" "C2 mid g big"} $text]
    expect_error {merge [file join $folder garbled.spice]} "*line 13*not a number*"
    write_file [file join $folder unknown.spice] [string map {"C4 a mid" "R4 a mid"} $text]
    expect_error {merge [file join $folder unknown.spice]} "*cannot read*"
    write_file [file join $folder no_ends.spice] [string map {".ends cell" ""} $text]
    expect_error {merge [file join $folder no_ends.spice]} "*no .subckt and .ends*"
}
