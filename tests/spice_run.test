package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl spice_run.tcl]

# STUB SIMULATOR
# The stub stands in for ngspice on the PATH. It stops with the time step too small on a deck that holds the word
# stiff and does not integrate by gear, and otherwise writes the deck's method to out.txt.
set stub [file join [temporaryDirectory] stub_bin]
file mkdir $stub
set channel [open [file join $stub ngspice] w]
puts $channel {#!/bin/sh
deck="$2"
method=$(sed -n 's/^\.option method=\([a-z]*\).*/\1/p' "$deck")
if grep -q stiff "$deck" && [ "$method" != gear ]; then
    echo "doAnalyses: TRAN:  Timestep too small; time = 4e-06"
    exit 1
fi
echo "${method:-default}" > out.txt
echo "done"}
close $channel
file attributes [file join $stub ngspice] -permissions 0755
set saved_path $::env(PATH)

proc deck_folder {name lines} {
    set folder [file join [temporaryDirectory] $name]
    file delete -force $folder
    file mkdir [file join $folder part]
    set channel [open [file join $folder part run.sp] w]
    puts $channel [join $lines \n]
    close $channel
    return $folder
}

proc read_file {path} {
    set channel [open $path]
    set text [string trim [read $channel]]
    close $channel
    return $text
}

set failures {^(Error|ERROR|Fatal).*|.*[Tt]imestep too small.*|.*simulation\(s\) aborted.*}

# RUN
test run-1.1 {a trapezoidal deck that runs through is not run again} -setup {
    set ::env(PATH) "$stub:$saved_path"
    set folder [deck_folder plain {title {.option method=trap xmu=0.4} .end}]
} -body {
    list [spice_run::run $folder part/run.sp $failures] [read_file [file join $folder part out.txt]] \
        [file exists [file join $folder part run.trap.log]]
} -cleanup {
    set ::env(PATH) $saved_path
} -result {{} trap 0}

test run-1.2 {a trapezoidal deck that stops is run again by gear and returned} -setup {
    set ::env(PATH) "$stub:$saved_path"
    set folder [deck_folder stiff {title {* stiff} {.option method=trap xmu=0.4} .end}]
} -body {
    list [spice_run::run $folder part/run.sp $failures] [read_file [file join $folder part out.txt]] \
        [string match "*Timestep too small*" [read_file [file join $folder part run.trap.log]]]
} -cleanup {
    set ::env(PATH) $saved_path
} -result {part/run.sp gear 1}

test run-1.3 {a deck with no trapezoidal option that stops is not run again but refused} -setup {
    set ::env(PATH) "$stub:$saved_path"
    set folder [deck_folder default_stiff {title {* stiff} .end}]
} -body {
    spice_run::run $folder part/run.sp $failures
} -cleanup {
    set ::env(PATH) $saved_path
} -returnCodes error -match glob -result {*stopped on part/run.sp*}

test run-1.4 {jobs must be a positive integer} -body {
    spice_run::run [temporaryDirectory] {} {x} 0
} -returnCodes error -match glob -result {*jobs '0' is not a positive integer*}

file delete -force $stub [file join [temporaryDirectory] plain] [file join [temporaryDirectory] stiff] \
    [file join [temporaryDirectory] default_stiff]
cleanupTests
