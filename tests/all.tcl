package require tcltest 2

set test_dir [file dirname [file normalize [info script]]]
tcltest::configure -testdir $test_dir -singleproc 1
tcltest::testConstraint knownMiss 1
set tcltest::testSingleFile false

# KNOWN MISSES
# A test marked knownMiss runs like any other, but its failure is listed apart
# and does not fail the suite. A skipped test counts as failed.
set known_misses {}
rename tcltest::test tcltest::PlainTest
proc tcltest::test {name description args} {
    variable numTests
    set known [expr {[dict exists $args -constraints]
                     && "knownMiss" in [dict get $args -constraints]}]
    set failed_before $numTests(Failed)
    set skipped_before $numTests(Skipped)
    uplevel 1 [list tcltest::PlainTest $name $description {*}$args]
    if {$numTests(Skipped) > $skipped_before} {
        incr numTests(Skipped) -1
        incr numTests(Failed)
        puts [tcltest::outputChannel] "==== $name skipped, counted as failed"
    } elseif {$known && $numTests(Failed) > $failed_before} {
        incr numTests(Failed) -1
        lappend ::known_misses $name
    }
}

# RUN
set load_errors 0
foreach file [lsort [glob -nocomplain -directory $test_dir *.test]] {
    if {[catch {uplevel #0 [list source $file]} message]} {
        puts "[file tail $file] stopped: $message"
        incr load_errors
    }
}

set passed $tcltest::numTests(Passed)
set failed [expr {$tcltest::numTests(Failed) + $load_errors}]
if {[llength [glob -nocomplain -directory $test_dir *.test]] == 0} {
    puts "no test files in $test_dir"
    incr failed
}
if {[llength $known_misses] > 0} {
    puts "known misses: [join $known_misses {, }]"
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
