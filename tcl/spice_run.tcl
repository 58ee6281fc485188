namespace eval spice_run {}

# Runs the decks, each in its own folder under folder, at most jobs at a time, and fails on a run that stops or on a
# log line that matches failures. signoff counts a command bench as one job, so a bench that runs more than one deck
# at a time takes those cores from the others.
proc spice_run::run {folder decks failures {jobs 1}} {
    if {![string is integer -strict $jobs] || $jobs < 1} {
        error "spice_run::run: jobs '$jobs' is not a positive integer"
    }
    set script {
        cd "$1"
        jobs="$2"
        shift 2
        printf '%s\n' "$@" | xargs -P "$jobs" -I{} sh -c \
            'cd "$(dirname "$1")" && exec ngspice -b "$(basename "$1")" > "$(basename "$1" .sp).log" 2>&1' sh {}
    }
    if {[catch {exec sh -c $script sh $folder $jobs {*}$decks} message]} {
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
