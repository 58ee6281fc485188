namespace eval logic {}

proc logic::Fail {message} {
    return -level 2 -code error -errorcode {LOGIC read_summary} "logic::read_summary: $message"
}

# SUMMARY LINE
# Each testbench ends on one line "NAME: C checks, N LABEL". A simulation cut short never prints it, so a log
# without exactly one such line, or with counts that are not plain numbers, is refused.
proc logic::read_summary {path name label} {
    if {![file isfile $path] || ![file readable $path]} {
        Fail "cannot read '$path'"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel

    set found [lsearch -all -inline -glob $lines "$name:*"]
    if {[llength $found] == 0} {
        Fail "no summary line of $name in '$path'"
    }
    if {[llength $found] > 1} {
        Fail "[llength $found] summary lines of $name in '$path'"
    }

    set line [string trimright [lindex $found 0]]
    if {![regexp {^[^:]+: ([0-9]{1,9}) checks, ([0-9]{1,9}) ([a-z ]+)$} $line -> checks count found_label]
        || $found_label ne $label} {
        Fail "garbled summary line '$line' in '$path'"
    }
    scan $checks %d checks
    scan $count %d count
    if {$checks == 0} {
        Fail "$name made no checks"
    }
    dict create checks $checks count $count
}
