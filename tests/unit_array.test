package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set script [file join $here .. scripts unit_array.tcl]
set cases [file join $here cases]
set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] unit_array_test_[pid]]
file delete -force $scratch
file mkdir $scratch

# The netlist script on a table, its netlist as a list of lines. A failure is an error with the script's message,
# without the line that exec adds.
proc netlist {table} {
    set output [file join $::scratch unit_array.spice]
    file delete -force $output
    if {[catch {exec [info nameofexecutable] $::script $table $output 2>@1} message]} {
        error [lindex [split $message \n] 0]
    }
    set channel [open $output r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    return $lines
}

proc matching {lines pattern} {
    lsearch -all -inline -regexp $lines $pattern
}

# FRACTIONAL CELL
test netlist-1.1 {the fractional cell's subcircuit takes its finger widths from the part lines} -body {
    matching [netlist [file join $here .. array assignment.txt]] {^XM[12]_}
} -result [list \
    "XM1_f1 mid_f1 vbn vss vss sg13_hv_nmos w=10.5u l=7u ng=1 m=1" \
    "XM2_f1 f1 vcn mid_f1 vss sg13_hv_nmos w=10u l=2u ng=1 m=1" \
    "XM1_f0 mid_f0 vbn vss vss sg13_hv_nmos w=5.25u l=7u ng=1 m=1" \
    "XM2_f0 f0 vcn mid_f0 vss sg13_hv_nmos w=5u l=2u ng=1 m=1" \
    "XM1_dump mid_dump vbn vss vss sg13_hv_nmos w=5.25u l=7u ng=1 m=1" \
    "XM2_dump dump vcn mid_dump vss sg13_hv_nmos w=5u l=2u ng=1 m=1"]

test netlist-1.2 {the array's ports and the fractional cell at the centre} -body {
    set lines [netlist [file join $here .. array assignment.txt]]
    concat [matching $lines {^\.subckt unit_array}] [matching $lines {^x.* unit_fraction$}]
} -result [list \
    ".subckt unit_array t15 t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 b3 b2 b1 b0 f1 f0 dump vbn vcn vss" \
    "x_r09_c09 f1 f0 dump vbn vcn vss unit_fraction"]

test netlist-1.3 {a part width without its unit fails} -body {
    netlist [file join $cases assignment_part_no_unit.txt]
} -returnCodes error -match glob -result {*line 20: m1 width 10.5 of part f1 is no positive number of um with the suffix u}

test netlist-1.4 {a missing part line fails} -body {
    netlist [file join $cases assignment_missing_part.txt]
} -returnCodes error -match glob -result {*has no part line for dump}

test netlist-1.5 {a short row fails} -body {
    netlist [file join $cases assignment_short_row.txt]
} -returnCodes error -match glob -result {*row 2 has 17 tokens, expected 18}

file delete -force $scratch
cleanupTests
