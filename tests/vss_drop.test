package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts vss_drop.tcl]
source [file join $here .. layout geometry.tcl]
set cases [file join $here cases]
set kit_extract [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2-extract.tech]

proc rounded {values} {
    lmap value $values {format %.6g $value}
}

# SOLVE
# Node 0 is the sense point. A 1 mA source into node 2 through 1 kohm and 2 kohm in series gives 1 V and 3 V.
test solve-1.1 {series pair, current at the far end} -body {
    lassign [vss::solve 3 {0 1 1e-3 1 2 5e-4} {2 1e-3} 0 200 1e-12] volts
    rounded $volts
} -result {0 1 3}

test solve-1.2 {series pair, current at the near end leaves the far end at the same voltage} -body {
    lassign [vss::solve 3 {0 1 1e-3 1 2 5e-4} {1 1e-3} 0 200 1e-12] volts
    rounded $volts
} -result {0 1 1}

# Two 1 kohm branches in parallel to the sense point, 2 mA in: 1 V, not the 2 V of one branch or 4 V of a sum.
test solve-1.3 {parallel branches share the current} -body {
    lassign [vss::solve 2 {0 1 1e-3 0 1 1e-3} {1 2e-3} 0 50 1e-12] volts
    rounded $volts
} -result {0 1}

test solve-1.4 {too few sweeps fail instead of returning a partial answer} -body {
    vss::solve 4 {0 1 1 1 2 1 2 3 1} {3 1e-3} 0 1 1e-12
} -returnCodes error -match glob -result {no convergence after 1 sweeps*}

test solve-1.5 {a node with no link fails} -body {
    vss::solve 3 {0 1 1e-3} {1 1e-3} 0 50 1e-12
} -returnCodes error -result {node 2 is connected to nothing}

# WORST
test worst-1.1 {highest of unequal drops, higher one last} -body {
    vss::worst {0.0 2e-6 3e-6} {1 2}
} -result {2 3e-6}

test worst-1.2 {highest of unequal drops, higher one first} -body {
    vss::worst {0.0 3e-6 2e-6} {1 2}
} -result {1 3e-6}

# KIT RESISTANCE
test kit-1.1 {typical sheet and via resistance from the kit's extraction rules} -body {
    set found [vss::kit_resistance $kit_extract ()]
    list [dict get $found metal1] [dict get $found metal5] [dict get $found metal6] [dict get $found via1] [dict get $found via5]
} -result {0.11 0.088 0.018 9.0 2.2}

test kit-1.2 {the high-resistance variant is read from its own block} -body {
    set found [vss::kit_resistance $kit_extract (hrhc)]
    list [dict get $found metal1] [dict get $found metal6] [dict get $found via4]
} -result {0.135 0.021 20.0}

test kit-1.3 {a variant that lacks a metal fails} -body {
    vss::kit_resistance [file join $cases extract_no_topmetal.tech] ()
} -returnCodes error -match glob -result {*gives no metal6 for the variant ()}

test kit-1.4 {the complete variant of the same file is read} -body {
    dict get [vss::kit_resistance [file join $cases extract_no_topmetal.tech] (hrhc)] metal6
} -result 0.021

test kit-1.5 {a missing file fails} -body {
    vss::kit_resistance [file join $cases no_such.tech] ()
} -returnCodes error -match glob -result {cannot read *}

# CUTS
# The counts that Magic wrote into the array's GDS for the stack of one unit: 12 cuts of via1 to via4 in
# 4.8 um by 0.3 um, and 5 TopVia1 in 4.8 um by 0.7 um.
test cuts-1.1 {via1 row of the stack} -body {
    list [vss::cuts via1 4.8] [vss::cuts via1 0.3]
} -result {12 1}

test cuts-1.2 {TopVia1 row of the stack} -body {
    list [vss::cuts via5 4.8] [vss::cuts via5 0.7]
} -result {5 1}

# TABLE
test table-1.1 {a short row fails} -body {
    vss::read_table [file join $cases assignment_short_row.txt] 18
} -returnCodes error -result "[file join $cases assignment_short_row.txt] has a row of 17 tokens, expected 18"

test table-1.2 {a missing table fails} -body {
    vss::read_table [file join $cases no_such.txt] 18
} -returnCodes error -match glob -result {cannot read *}

test table-1.3 {the project's table gives the fractional cell's parts in order with their M1 widths} -body {
    lassign [vss::read_table [file join $here .. array assignment.txt] 18] grid parts
    list [llength $grid] [lindex $grid 9 9] $parts
} -result {18 fr {f1 10.5 f0 5.25 dump 5.25}}

test table-1.4 {a part width without its unit fails} -body {
    vss::read_table [file join $cases assignment_part_no_unit.txt] 18
} -returnCodes error -match glob -result {*line 20: m1 width 10.5 of part f1 is no positive number of um with the suffix u}

test table-1.5 {a missing part line fails} -body {
    vss::read_table [file join $cases assignment_missing_part.txt] 18
} -returnCodes error -match glob -result {*has no part line for *}

# FRACTIONAL CELL
# f1 alone in the left column carries half a unit, f0 and the spare in the right column a quarter each. The left
# column's strap ends where a unit's does, the right column's 0.4 um lower, at the bottom of its lower device.
test fraction-1.1 {the columns of the drawn cell carry 2 uA each} -body {
    lassign [vss::fraction_columns {f1 10.5 f0 5.25 dump 5.25}] currents tops
    rounded [concat $currents $tops]
} -result {2e-06 2e-06 1.93 1.53}

test fraction-1.2 {with the names of f1 and f0 swapped the columns still carry a unit} -body {
    lassign [vss::fraction_columns {f0 10.5 f1 5.25 dump 5.25}] currents
    rounded $currents
} -result {2e-06 2e-06}

cleanupTests
