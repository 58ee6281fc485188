namespace eval spice_run {}

# Runs the decks, each in its own folder under folder, at most jobs at a time, and fails on a run that stops or on a
# log line that matches failures. signoff counts a command bench as one job, so a bench that runs more than one deck
# at a time takes those cores from the others.
#
# A deck that integrates by the trapezoidal rule can stop on a logic node at a clock edge with the time step too
# small. Such a deck is run once more by gear, the kit's default, from a copy that differs only in that option line,
# and writes the same files. The first log is kept as NAME.trap.log, and the decks run again are returned.
proc spice_run::run {folder decks failures {jobs 1}} {
    if {![string is integer -strict $jobs] || $jobs < 1} {
        error "spice_run::run: jobs '$jobs' is not a positive integer"
    }
    set script {
        cd "$1"
        jobs="$2"
        shift 2
        printf '%s\n' "$@" | xargs -P "$jobs" -I{} sh -c '
            cd "$(dirname "$1")"
            deck=$(basename "$1")
            name=${deck%.sp}
            ngspice -b "$deck" > "$name.log" 2>&1
            status=$?
            if grep -q "^\.option method=trap" "$deck" &&
                { [ "$status" -ne 0 ] || grep -q "[Tt]imestep too small" "$name.log"; }; then
                mv "$name.log" "$name.trap.log"
                sed "s/^\.option method=trap.*/.option method=gear/" "$deck" > "$name.gear.sp"
                ngspice -b "$name.gear.sp" > "$name.log" 2>&1
                status=$?
            fi
            exit "$status"' sh {}
    }
    foreach deck $decks {
        file delete [file join $folder [file rootname $deck].trap.log]
    }
    if {[catch {exec sh -c $script sh $folder $jobs {*}$decks} message]} {
        error "ngspice stopped on [join $decks {, }]: $message; see the logs in $folder"
    }
    set rerun {}
    foreach deck $decks {
        set log [file join $folder [file rootname $deck].log]
        set channel [open $log]
        set text [read $channel]
        close $channel
        if {[regexp -line $failures $text line]} {
            error "ngspice reported in [file rootname $deck].log: $line"
        }
        if {[file exists [file join $folder [file rootname $deck].trap.log]]} {
            lappend rerun $deck
        }
    }
    return $rerun
}
