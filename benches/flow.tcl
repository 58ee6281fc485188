set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl flow.tcl]

proc run {root} {
    foreach name {FLOW_HOME PDK_ROOT} {
        if {![info exists ::env($name)]} {
            error "$name is not set"
        }
    }
    set work [file join $root build flow]
    set design ihp-sg13g2/dac_logic/base
    set log [file join $work make.log]

    # FRESH RUN
    # Every step starts again, because the flow's make rules do not follow edits to the configuration.
    foreach folder {logs objects reports results} {
        file delete -force [file join $work $folder $design]
    }
    file mkdir $work
    set ::env(TMPDIR) /tmp
    set ::env(TERM) xterm
    set command [list make -f [file join $::env(FLOW_HOME) Makefile] \
        DESIGN_CONFIG=[file join $root flow config.mk] WORK_HOME=$work NUM_CORES=3 finish]
    if {[catch {exec {*}$command > $log 2>@1}]} {
        error "the flow failed; see $log"
    }

    # FIGURES
    set reports [file join $work reports $design]
    set logs [file join $work logs $design]
    set results [file join $work results $design]
    set factors [flow::derates [file join $results 6_1_fill.sdc]]
    if {[dict get $factors early] != 0.95 || [dict get $factors late] != 1.05} {
        error "the final report was timed with derates $factors, not early 0.95 and late 1.05"
    }
    set violations [flow::route_violations [file join $logs 5_2_route.json]]
    set slacks [flow::corner_slacks [file join $reports 6_finish_corners.rpt] {slow fast}]
    puts "route_violations = $violations"
    puts "setup_slack_ns = [flow::worst_slack $slacks max]"
    puts "hold_slack_ns = [flow::worst_slack $slacks min]"
}

if {[catch {run $root} message]} {
    puts stderr "flow: $message"
    exit 1
}
