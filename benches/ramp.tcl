# Clocked ramp through every code, run as part-ramps of 32 steps from reset: eight for the 256 codes of 8 bits, two at
# a time, or 32 for the 1024 codes of 10 bits (tclsh benches/ramp.tcl 10 JOBS). Each part overlaps the next by one code,
# so every step is measured inside one run.

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl measure.tcl]
source [file join $root tcl stimulus.tcl]
source [file join $root tcl spice_run.tcl]

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST PDK_ROOT} {
    if {![info exists env($name)]} {
        error "$name is not set; the ramp runs under signoff"
    }
}
set bits [expr {[llength $argv] > 0 ? [lindex $argv 0] : 8}]
set jobs [expr {[llength $argv] > 1 ? [lindex $argv 1] : 2}]
if {[llength $argv] > 2 || $bits ni {8 10} || ![string is integer -strict $jobs] || $jobs < 1} {
    error "usage: tclsh benches/ramp.tcl ?BITS? ?JOBS?, BITS 8 (default) or 10, JOBS the parts run at a time (2)"
}
set folder $env(SIGNOFF_DIR)
set top [expr {(1 << $bits) - 1}]
set parts {}
for {set first 0} {$first < $top} {incr first 32} {
    lappend parts [list $first [expr {min($first + 32, $top)}]]
}

# DECKS
set number 0
foreach range $parts {
    lassign $range first last
    set codes [lrepeat $stimulus::lead $first]
    for {set code $first} {$code <= $last} {incr code} {
        lappend codes $code
    }
    set lines [list "ramp part $number, codes $first to $last" \
        ".include \"$env(SIGNOFF_HEADER)\"" \
        ".include \"$env(SIGNOFF_NETLIST)\"" \
        ".include \"$env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice\"" \
        ".include \"$root/spice/dac_core.spice\"" \
        ".include \"$root/build/logic/dac_logic.spice\"" \
        ".include \"$root/spice/astutesink.spice\"" \
        [stimulus::dut_line] \
        $stimulus::integration \
        "vavdd avdd 0 {vdd}" \
        "vdvdd dvdd 0 {vddl}" \
        "vdump dump 0 {vdd}" \
        "vout out 0 1.5" \
        {*}[stimulus::reference_lines] \
        {*}[stimulus::control_lines] \
        {*}[stimulus::range_lines] \
        {*}[stimulus::code_lines $codes $bits] \
        ".control" \
        "save i(vout)" \
        "tran 1n [stimulus::format_time [stimulus::edge [llength $codes]]] 0 $stimulus::step_limit" \
        "let sink = -i(vout)" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "wrdata part$number.txt sink" \
        ".endc" \
        ".end"]
    set channel [open [file join $folder part$number.sp] w]
    puts $channel [join $lines \n]
    close $channel
    incr number
}

# PARTS SIDE BY SIDE
# At 8 bits two parts run at a time, and the sign-off target gives signoff one job fewer for the second.
set decks {}
for {set number 0} {$number < [llength $parts]} {incr number} {
    lappend decks part$number.sp
}
file delete {*}[glob -nocomplain -directory $folder part*.txt]
set rerun [spice_run::run $folder $decks {^(Error|ERROR|Fatal).*|.*[Tt]imestep too small.*|.*simulation\(s\) aborted.*} $jobs]
puts "gear_reruns = [llength $rerun]"

# SETTLED CURRENT OF EACH CODE, 70 TO 95 NS AFTER ITS EDGE
set samples {}
set number 0
foreach range $parts {
    lassign $range first last
    set columns [measure::read_columns [file join $folder part$number.txt]]
    set times [dict get $columns time]
    set sink [dict get $columns sink]
    set part {}
    set index $stimulus::lead
    for {set code $first} {$code <= $last} {incr code} {
        set edge [stimulus::edge $index]
        lappend part [measure::window_mean $times $sink [expr {$edge + 70e-9}] [expr {$edge + 95e-9}]]
        incr index
    }
    lappend samples $part
    incr number
}

# STEPS
# Each step is taken inside one part, so no step spans two runs. The steps are stitched into one curve whose own
# steps are exactly these.
set currents [list [lindex $samples 0 0]]
set stitched [list [lindex $samples 0 0]]
set steps [list NaN]
foreach part $samples {
    for {set index 1} {$index < [llength $part]} {incr index} {
        set step [expr {[lindex $part $index] - [lindex $part $index-1]}]
        lappend currents [lindex $part $index]
        lappend steps $step
        lappend stitched [expr {[lindex $stitched end] + $step}]
    }
}
if {[llength $stitched] != $top + 1} {
    error "the parts cover [llength $stitched] codes, not [expr {$top + 1}]"
}

set lsb [expr {([lindex $currents end] - [lindex $currents 0]) / double($top)}]
lassign [measure::min_step $stitched] smallest code
puts "min_step_lsb = [expr {$smallest / $lsb}]"
puts "min_step_code = $code"
puts "lsb_ua = [expr {$lsb * 1e6}]"

# TRANSFER CURVE
set channel [open [file join $folder ramp.txt] w]
puts $channel "code sink step"
for {set code 0} {$code <= $top} {incr code} {
    puts $channel "$code [lindex $currents $code] [lindex $steps $code]"
}
close $channel
