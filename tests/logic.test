package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl logic.tcl]
set cases [file join $here cases]

# READ_SUMMARY
test read_summary-1.1 {counts from the summary line, mismatch lines around it} -body {
    logic::read_summary [file join $cases logic_summary_good.txt] logic_tb mismatches
} -result {checks 6209 count 2}

test read_summary-1.2 {a run stopped before its summary is refused} -body {
    logic::read_summary [file join $cases logic_summary_missing.txt] logic_tb mismatches
} -returnCodes error -match glob -result {*no summary line of logic_tb*}

test read_summary-1.3 {a count that is not a number is refused} -body {
    logic::read_summary [file join $cases logic_summary_garbled.txt] logic_tb mismatches
} -returnCodes error -match glob -result {*garbled summary line*}

test read_summary-1.4 {the summary of another testbench is not taken} -body {
    logic::read_summary [file join $cases logic_summary_good.txt] logic_reset {unknown outputs}
} -returnCodes error -match glob -result {*no summary line of logic_reset*}

test read_summary-1.5 {a missing log is refused} -body {
    logic::read_summary [file join $cases logic_summary_none.txt] logic_tb mismatches
} -returnCodes error -match glob -result {*cannot read*}

test read_summary-2.1 {the hold count and the whole count are read apart} -body {
    set path [file join $cases logic_summary_hold.txt]
    list [logic::read_summary $path logic_hold mismatches] [logic::read_summary $path logic_tb mismatches]
} -result {{checks 212 count 1} {checks 13701 count 1}}

test read_summary-2.2 {a run that never held the lines is refused} -body {
    logic::read_summary [file join $cases logic_summary_no_hold.txt] logic_hold mismatches
} -returnCodes error -match glob -result {*logic_hold made no checks}

cleanupTests
