package require json

namespace eval flow {}

# INPUT CHECKS
proc flow::Fail {caller message} {
    return -level 2 -code error -errorcode [list FLOW $caller] "flow::$caller: $message"
}

proc flow::ReadText {caller path} {
    if {[catch {open $path} channel]} {
        Fail $caller "cannot read '$path'"
    }
    set text [read $channel]
    close $channel
    if {[string trim $text] eq ""} {
        Fail $caller "'$path' is empty"
    }
    return $text
}

proc flow::IsDecimal {value} {
    regexp {^-?[0-9]+(\.[0-9]+)?$} $value
}

# DETAILED ROUTING
# The router's own .drc report is empty when it is clean, which a file that was never written would look like too,
# so the count is taken from the route step's metrics.
proc flow::route_violations {path} {
    set text [ReadText route_violations $path]
    if {[catch {json::json2dict $text} metrics]} {
        Fail route_violations "'$path' is not valid JSON"
    }
    set key detailedroute__route__drc_errors
    if {![dict exists $metrics $key]} {
        Fail route_violations "'$path' has no $key"
    }
    set count [dict get $metrics $key]
    if {![regexp {^[0-9]+$} $count]} {
        Fail route_violations "$key in '$path' is '$count', not a count"
    }
    return $count
}

# SLACK AT EACH CORNER
# Reads the tables of 'report_checks -format slack_only', one for each path delay and corner, and returns
# {max {CORNER SLACK ...} min {...}} with the least slack over the path groups.
proc flow::corner_slacks {path corners} {
    set text [ReadText corner_slacks $path]
    set tables {}
    set side ""
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {[regexp {^finish report_checks -path_delay (max|min) -corner (\S+) -format slack_only$} $line -> side corner]} {
            if {[dict exists $tables $side $corner]} {
                Fail corner_slacks "'$path' line $number repeats the $side table of corner $corner"
            }
            dict set tables $side $corner {}
            continue
        }
        if {$line eq "" || [regexp {^(=+|-+)$} $line] || [regexp {^Group\s+Slack$} $line]} {
            continue
        }
        if {$side eq ""} {
            Fail corner_slacks "'$path' line $number comes before any table: '$line'"
        }
        if {![regexp {^(\S+)\s+(\S+)$} $line -> group slack]} {
            Fail corner_slacks "'$path' line $number is not a group and a slack: '$line'"
        }
        if {![IsDecimal $slack]} {
            Fail corner_slacks "'$path' line $number gives group $group the slack '$slack', not a number"
        }
        dict set tables $side $corner $group $slack
    }

    set slacks {}
    foreach side {max min} {
        foreach corner $corners {
            if {![dict exists $tables $side $corner] || ![dict size [dict get $tables $side $corner]]} {
                Fail corner_slacks "'$path' has no $side slack at corner $corner"
            }
            dict set slacks $side $corner [Least [dict values [dict get $tables $side $corner]]]
        }
    }
    return $slacks
}

# The least of the slacks, as written in the report.
proc flow::Least {values} {
    set least [lindex $values 0]
    foreach value $values {
        if {$value < $least} {
            set least $value
        }
    }
    return $least
}

proc flow::worst_slack {slacks side} {
    Least [dict values [dict get $slacks $side]]
}

# DERATES
# The factors of the global 'set_timing_derate -early' and '-late', as write_sdc gives them.
proc flow::derates {path} {
    set text [ReadText derates $path]
    set factors {}
    foreach side {early late} {
        set found [regexp -all -inline -line "^set_timing_derate -$side (\\S+)\$" $text]
        if {[llength $found] != 2} {
            Fail derates "'$path' has [expr {[llength $found] / 2}] global -$side derates, exactly 1 needed"
        }
        set factor [lindex $found 1]
        if {![IsDecimal $factor]} {
            Fail derates "the -$side derate in '$path' is '$factor', not a number"
        }
        dict set factors $side $factor
    }
    return $factors
}
