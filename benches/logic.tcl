set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl logic.tcl]

proc stop {message} {
    puts stderr "logic bench: $message"
    exit 1
}

# RUN FOLDER
# Outside signoff the runs go to a folder of their own under build.
if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set folder [file normalize $env(SIGNOFF_DIR)]
} else {
    set folder [file join $root build logic bench]
}
file mkdir $folder

# TOOLS AND INPUTS
foreach tool {iverilog vvp} {
    if {[auto_execok $tool] eq ""} {
        stop "$tool is not on the PATH"
    }
}
if {![info exists env(PDK_ROOT)]} {
    stop "PDK_ROOT is not set, so the sg13g2_stdcell Verilog models cannot be found"
}
set models [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell verilog]
set netlist [file join $root build logic dac_logic.v]
if {![file isfile $netlist]} {
    stop "build/logic/dac_logic.v is missing, make synth writes it"
}
set cells [list [file join $models sg13g2_stdcell.v] [file join $models sg13g2_udp.v]]
foreach path $cells {
    if {![file isfile $path]} {
        stop "$path is missing from the PDK"
    }
}

# COMPILE AND RUN
# iverilog reports the ifnone edge paths of the cell models as unsupported and compiles on, so its log is kept
# rather than printed. vvp -N exits non-zero on $stop as well as on $fatal.
proc simulate {run top sources {defines {}}} {
    global folder
    set program [file join $folder $run.vvp]
    set compile_log [file join $folder $run.compile.log]
    set log [file join $folder $run.log]
    file delete -force $program $compile_log $log
    if {[catch {exec iverilog -g2012 -s $top {*}$defines -o $program {*}$sources >& $compile_log}]} {
        stop "$run did not compile, see $compile_log"
    }

    # Icarus before version 13 leaves the delayed clock, data and reset of the flip-flop models undriven, so
    # every register output would read X. Such a run is refused rather than counted.
    set channel [open $compile_log r]
    set messages [read $channel]
    close $channel
    if {[string match "*will not be driven*" $messages]} {
        stop "$run: this iverilog leaves the delayed signals of the cell models undriven, see $compile_log"
    }

    if {[catch {exec vvp -N $program >& $log}]} {
        stop "$run stopped with an error, see $log"
    }
    return $log
}

# SIMULATIONS
cd $folder
set testbench [file join $root benches logic_tb.sv]
set reset_test [file join $root benches logic_reset.sv]
set rtl [file join $root rtl dac_logic.sv]

set runs {}
set testbench_log [simulate logic_tb logic_tb [list $testbench $rtl]]
lappend runs [list "logic_tb on the RTL" logic_tb mismatches $testbench_log]
lappend runs [list "logic_reset on the RTL" logic_reset "unknown outputs" \
    [simulate reset_rtl logic_reset [list $reset_test $rtl]]]
lappend runs [list "logic_reset on the netlist" logic_reset "unknown outputs" \
    [simulate reset_gates logic_reset [list $reset_test $netlist {*}$cells] -DGATES]]

# SUMMARIES
set counts {}
foreach run $runs {
    lassign $run title name label log
    if {[catch {logic::read_summary $log $name $label} summary]} {
        stop $summary
    }
    puts "$title: [dict get $summary checks] checks, [dict get $summary count] $label"
    lappend counts [dict get $summary count]
}
lassign $counts failures rtl_unknown gates_unknown

# The testbench counts its checks during a range hold apart, and those mismatches are among its own. A run that
# never held the lines is refused.
if {[catch {logic::read_summary $testbench_log logic_hold mismatches} summary]} {
    stop $summary
}
puts "range hold on the RTL: [dict get $summary checks] checks, [dict get $summary count] mismatches"
puts "failures = $failures"
puts "unknown_outputs = [expr {$rtl_unknown + $gates_unknown}]"
