set usage "usage: tclsh scripts/crossings.tcl ?-jobs N? ?-corners NAMES? CONFIG OUT_FOLDER BENCH ?BENCH ...?"

set jobs 2
set only {}
while {[string match -* [lindex $argv 0]]} {
    set argv [lassign $argv option value]
    switch -- $option {
        -jobs {set jobs $value}
        -corners {set only $value}
        default {
            puts stderr $usage
            exit 2
        }
    }
}
set benches [lassign $argv config out]
if {$out eq "" || [llength $benches] == 0 || ![string is integer -strict $jobs] || $jobs < 1} {
    puts stderr $usage
    exit 2
}
if {![file readable $config]} {
    puts stderr "cannot read $config"
    exit 2
}

# CROSSINGS FROM THE CONFIGURATION
# Only the corners written in CONFIG are read, because the locked ones come in through its include.
proc read_corners {path} {
    set corners {}
    set inside 0
    set channel [open $path]
    foreach line [split [read $channel] \n] {
        set line [string trim $line]
        if {[string match {\[*} $line]} {
            if {$inside} {lappend corners $current}
            set inside [expr {$line eq "\[\[corner\]\]"}]
            set current {}
        } elseif {$inside && [regexp {^(\w+)\s*=\s*"?([^"]*)"?$} $line -> key value]} {
            dict set current $key $value
        }
    }
    close $channel
    if {$inside} {lappend corners $current}
    return $corners
}

set corners [read_corners $config]
if {[llength $corners] == 0} {
    puts stderr "$config has no \[\[corner\]\] of its own"
    exit 2
}
foreach corner $corners {
    if {![dict exists $corner name] || ![dict exists $corner vdd]} {
        puts stderr "a corner in $config lacks its name or vdd: $corner"
        exit 2
    }
}
foreach name $only {
    if {$name ni [lmap corner $corners {dict get $corner name}]} {
        puts stderr "$config has no crossing named $name"
        exit 2
    }
}
if {[llength $only]} {
    set corners [lmap corner $corners {
        if {[dict get $corner name] ni $only} continue
        set corner
    }]
}

# RUN LIST AND RECORD
set commit unknown
set changed unknown
catch {set commit [exec git rev-parse --short HEAD]}
catch {set changed [expr {[exec git status --porcelain --untracked-files=no] ne ""}]}

set runs {}
foreach bench $benches {
    foreach corner $corners {
        lappend runs [list [dict get $corner name] $bench [dict get $corner vdd]]
    }
}

# The folder is emptied first, so one that holds anything but an earlier crossings run is refused.
if {[file exists $out] && [llength [glob -nocomplain -directory $out *]] && ![file exists [file join $out manifest.tcl]]} {
    puts stderr "$out is not empty and holds no crossings run, so it is left alone"
    exit 2
}
file delete -force $out
file mkdir $out
set record [open [file join $out manifest.tcl] w]
puts $record [list command [concat tclsh scripts/crossings.tcl $::argv] config $config \
    commit $commit changed $changed runs [lmap run $runs {lrange $run 0 1}]]
close $record

# RUNS, AT MOST JOBS AT A TIME
proc write_status {base code seconds} {
    set channel [open $base.status w]
    puts $channel [list exit $code seconds $seconds]
    close $channel
}

proc start {corner bench vdd} {
    global config out running
    set base [file join $out $corner $bench]
    file mkdir [file dirname $base]

    # The driver row holds vdd at 3.6 V with its own `at`, which would override the crossing's supply,
    # so every run sets vdd to its crossing's value again.
    set command [list signoff sim $config $bench --corner $corner --at vdd=$vdd --out $base -j 1]
    set log [open $base.log w]
    set began [clock milliseconds]
    if {[catch {open |[concat $command [list 2>@1]] r} channel]} {
        puts $log "could not start signoff: $channel"
        close $log
        write_status $base -1 0
        finish $base
        return
    }
    fconfigure $channel -blocking 0 -buffering line
    fileevent $channel readable [list relay $channel $log $base $began]
    incr running
}

proc relay {channel log base began} {
    global running
    if {[gets $channel line] >= 0} {
        puts $log $line
        return
    }
    if {![eof $channel]} return

    # Closing the pipe raises on a non-zero exit. Its code is kept, and any other failure counts as a crash.
    fconfigure $channel -blocking 1
    set code 0
    if {[catch {close $channel} message options]} {
        set error [dict get $options -errorcode]
        switch -- [lindex $error 0] {
            CHILDSTATUS {set code [lindex $error 2]}
            CHILDKILLED {set code "killed by [lindex $error 2]"; puts $log $message}
            default {set code -1; puts $log $message}
        }
    }
    close $log
    write_status $base $code [expr {round(([clock milliseconds] - $began) / 1000.0)}]
    incr running -1
    finish $base
}

proc finish {base} {
    global failed
    set channel [open $base.status]
    set status [read $channel]
    close $channel
    if {[dict get $status exit] ne "0"} {incr failed}
    set channel [open $base.log]
    puts -nonewline [read $channel]
    close $channel
    puts "exit [dict get $status exit] after [dict get $status seconds] s\n"
    fill
}

proc fill {} {
    global runs jobs running done
    while {$running < $jobs && [llength $runs]} {
        set runs [lassign $runs run]
        start {*}$run
    }
    if {$running == 0 && [llength $runs] == 0} {set done 1}
}

set total [llength $runs]
set running 0
set failed 0
set done 0
fill
if {!$done} {vwait done}

puts "$total runs, $failed failed"
exit [expr {$failed > 0}]
