# The code sequence of benches/codes.sp (out at 1.5 V) and benches/codes_low.sp (out at 0.8 V), one after the other
# in one bench, so that both start with the locked codes row. Figures of the low run carry the prefix low_. With the
# argument range_low it runs benches/codes_range_low.sp alone, the sequence in the 0.255 mA range.

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl spice_run.tcl]
source [file join $root tcl stimulus.tcl]

switch -- $argv {
    "" {
        set parts {high codes.sp low codes_low.sp}
        set prefixes {high "" low low_}
        set pause [stimulus::codes_pause]
    }
    range_low {
        set parts {range_low codes_range_low.sp}
        set prefixes {range_low ""}
        set pause [stimulus::codes_pause 1]
    }
    default {
        error "usage: tclsh benches/codes.tcl ?range_low?"
    }
}

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST PDK_ROOT} {
    if {![info exists env($name)]} {
        error "$name is not set; the codes bench runs under signoff"
    }
}
set folder $env(SIGNOFF_DIR)

# DECKS
# The plain decks include the project's levels by relative path; here the array comes as extracted from the netlist
# that signoff gives, and the standard cells from the kit.
set includes [dict create \
    ".include ../spice/unit_array.spice" [list \
        ".include \"$env(SIGNOFF_HEADER)\"" \
        ".include \"$env(SIGNOFF_NETLIST)\"" \
        ".include \"$env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice\""] \
    ".include ../spice/dac_core.spice" [list ".include \"$root/spice/dac_core.spice\""] \
    ".include ../build/logic/dac_logic.spice" [list ".include \"$root/build/logic/dac_logic.spice\""] \
    ".include ../spice/astutesink.spice" [list ".include \"$root/spice/astutesink.spice\""]]
foreach {part deck} $parts {
    set channel [open [file join $root benches $deck]]
    set lines [split [read $channel] \n]
    close $channel
    set found {}
    set out {}
    foreach line $lines {
        if {[dict exists $includes $line]} {
            lappend found $line
            lappend out {*}[dict get $includes $line]
        } elseif {[string match ".include*" $line] || [string match ".lib*" $line]} {
            error "$deck: unexpected line '$line'"
        } else {
            lappend out $line
        }
    }
    if {[llength $found] != [dict size $includes]} {
        error "$deck includes [llength $found] of the [dict size $includes] expected files"
    }
    file mkdir [file join $folder $part]
    set channel [open [file join $folder $part codes.sp] w]
    puts $channel [join $out \n]
    close $channel
}

# RUNS
set rerun [spice_run::run $folder [lmap part [dict keys $parts] {file join $part codes.sp}] \
    {^(Error|ERROR|Fatal).*|.*[Tt]imestep too small.*|.*simulation\(s\) aborted.*}]
puts "gear_reruns = [llength $rerun]"

# FIGURES
foreach {part prefix} $prefixes {
    set ::env(SIGNOFF_DIR) [file join $folder $part]
    set output [exec tclsh [file join $root benches codes_post.tcl] {*}$pause]
    foreach line [split $output \n] {
        if {![regexp {^(\w+) = (\S+)$} $line -> name value]} {
            error "codes_post.tcl printed '$line'"
        }
        puts "$prefix$name = $value"
    }
}
