namespace eval spice_run {}

# Runs every deck at once, each in its own folder under folder, and fails on a run that stops or on a log line that
# matches failures.
proc spice_run::side_by_side {folder decks failures} {
    set script {
        cd "$1"
        shift
        jobs=""
        for deck in "$@"; do
            (cd "$(dirname "$deck")" && name=$(basename "$deck" .sp) && exec ngspice -b "$name.sp" > "$name.log" 2>&1) &
            jobs="$jobs $!"
        done
        status=0
        for job in $jobs; do
            wait "$job" || status=1
        done
        exit "$status"
    }
    if {[catch {exec sh -c $script sh $folder {*}$decks} message]} {
        error "ngspice stopped on [join $decks {, }]: $message; see the logs in $folder"
    }
    foreach deck $decks {
        set log [file join $folder [file rootname $deck].log]
        set channel [open $log]
        set text [read $channel]
        close $channel
        if {[regexp -line $failures $text line]} {
            error "ngspice reported in [file rootname $deck].log: $line"
        }
    }
}
