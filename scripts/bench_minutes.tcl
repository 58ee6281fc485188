# CPU minutes of each bench from the log that scripts/cpu/clock writes during make cpu-minutes.
# A run is credited to the bench whose folder under spec/ it ran in; Icarus runs from the project's root, so it goes
# by tool. Runs inside a planted fault's copy are summed apart, by fault, and the builds of those copies together.
# The flow calls OpenROAD and Yosys by their full paths, past the clock, so its minutes come from the CPU times that
# its own step logs give, in FLOW_LOGS.

if {[llength $argv] < 1 || [llength $argv] > 2} {
    puts stderr "usage: tclsh scripts/bench_minutes.tcl CPU_LOG ?FLOW_LOGS?"
    exit 2
}
lassign $argv path flow_logs
if {[catch {open $path} channel]} {
    puts stderr "cannot read $path: $channel"
    exit 1
}
set lines [split [string trimright [read $channel]] \n]
close $channel
if {[llength $lines] == 0 || [lindex $lines 0] eq ""} {
    puts stderr "$path holds no runs"
    exit 1
}

set seconds [dict create]
set runs [dict create]
set failed 0
foreach line $lines {
    if {![regexp {^(\S+) (\S+) ([0-9.]+) ([0-9.]+) ([0-9]+)$} $line -> folder tool user system status]} {
        puts stderr "$path: cannot read '$line'"
        exit 1
    }
    if {[regexp {/faults?/([^/]+)/} $folder -> fault]} {
        set key "fault $fault"
    } elseif {[regexp {/spec/([^/]+)/} $folder -> bench]} {
        set key $bench
    } elseif {[regexp {/signoff-[^/]+/} $folder]} {
        set key "fault builds"
    } elseif {$tool in {iverilog vvp}} {
        set key logic
    } else {
        set key "other ($tool in $folder)"
    }
    dict incr runs $key
    dict set seconds $key [expr {([dict exists $seconds $key] ? [dict get $seconds $key] : 0.0) + $user + $system}]
    if {$status != 0} {
        incr failed
    }
}

# FLOW
if {$flow_logs ne ""} {
    set steps [glob -nocomplain -directory $flow_logs *.log]
    if {[llength $steps] == 0} {
        puts stderr "no flow logs in $flow_logs"
        exit 1
    }
    foreach step $steps {
        set channel [open $step]
        set text [read $channel]
        close $channel
        foreach {-> user system} [regexp -all -inline {CPU time: user ([0-9.]+) sys ([0-9.]+)} $text] {
            dict incr runs flow
            dict set seconds flow [expr {([dict exists $seconds flow] ? [dict get $seconds flow] : 0.0) + $user + $system}]
        }
    }
}

# TABLE, LONGEST FIRST
set total 0.0
puts [format "%-28s %6s %10s" bench runs "CPU min"]
foreach {key value} [lsort -stride 2 -index 1 -real -decreasing $seconds] {
    puts [format "%-28s %6d %10.1f" $key [dict get $runs $key] [expr {$value / 60.0}]]
    set total [expr {$total + $value}]
}
puts [format "%-28s %6d %10.1f" total [tcl::mathop::+ {*}[dict values $runs]] [expr {$total / 60.0}]]
if {$failed} {
    puts "$failed runs exited non-zero"
}
