package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl flow.tcl]
set cases [file join $here cases]

# ROUTE_VIOLATIONS
test route_violations-1.1 {clean route, earlier iterations with violations are not taken} -body {
    flow::route_violations [file join $cases route_clean.json]
} -result 0

test route_violations-1.2 {violations left after the last iteration} -body {
    flow::route_violations [file join $cases route_violations.json]
} -result 3

test route_violations-2.1 {missing file} -body {
    flow::route_violations [file join $cases route_absent.json]
} -returnCodes error -match glob -result {flow::route_violations: cannot read *route_absent.json'}

test route_violations-2.2 {no final count} -body {
    flow::route_violations [file join $cases route_no_count.json]
} -returnCodes error -match glob -result {flow::route_violations: *has no detailedroute__route__drc_errors}

test route_violations-2.3 {garbled count} -body {
    flow::route_violations [file join $cases route_garbled_count.json]
} -returnCodes error -match glob -result {flow::route_violations: * is 'O', not a count}

test route_violations-2.4 {file cut short} -body {
    flow::route_violations [file join $cases route_truncated.json]
} -returnCodes error -match glob -result {flow::route_violations: *route_truncated.json' is not valid JSON}

# CORNER_SLACKS
test corner_slacks-1.1 {least slack over the groups at each corner} -body {
    flow::corner_slacks [file join $cases corners_good.rpt] {slow fast}
} -result {max {slow 78.7448 fast 79.3809} min {slow 0.3324 fast 0.1089}}

test corner_slacks-1.2 {setup from the slow corner, hold from the fast one} -body {
    set slacks [flow::corner_slacks [file join $cases corners_good.rpt] {slow fast}]
    list [flow::worst_slack $slacks max] [flow::worst_slack $slacks min]
} -result {78.7448 0.1089}

test corner_slacks-1.3 {setup from the fast corner, hold from the slow one, fast tables first} -body {
    set slacks [flow::corner_slacks [file join $cases corners_reversed.rpt] {slow fast}]
    list [flow::worst_slack $slacks max] [flow::worst_slack $slacks min]
} -result {-0.5120 -0.0310}

test corner_slacks-1.4 {order of the corners asked for does not matter} -body {
    set slacks [flow::corner_slacks [file join $cases corners_reversed.rpt] {fast slow}]
    list [flow::worst_slack $slacks max] [flow::worst_slack $slacks min]
} -result {-0.5120 -0.0310}

test corner_slacks-2.1 {missing file} -body {
    flow::corner_slacks [file join $cases corners_absent.rpt] {slow fast}
} -returnCodes error -match glob -result {flow::corner_slacks: cannot read *corners_absent.rpt'}

test corner_slacks-2.2 {no hold table at the fast corner} -body {
    flow::corner_slacks [file join $cases corners_no_fast_hold.rpt] {slow fast}
} -returnCodes error -match glob -result {flow::corner_slacks: *has no min slack at corner fast}

test corner_slacks-2.3 {garbled slack} -body {
    flow::corner_slacks [file join $cases corners_garbled.rpt] {slow fast}
} -returnCodes error -match glob -result {flow::corner_slacks: *line 35 gives group clk the slack '0.1O89', not a number}

test corner_slacks-2.4 {a corner that the report does not hold} -body {
    flow::corner_slacks [file join $cases corners_good.rpt] {slow fast typ}
} -returnCodes error -match glob -result {flow::corner_slacks: *has no max slack at corner typ}

test corner_slacks-2.5 {a route report in place of the slack report} -body {
    flow::corner_slacks [file join $cases route_clean.json] {slow fast}
} -returnCodes error -match glob -result {flow::corner_slacks: *line 1 comes before any table: '\{'}

# DERATES
test derates-1.1 {early and late factors of the final constraints} -body {
    flow::derates [file join $cases derate_final.sdc]
} -result {early 0.9500 late 1.0500}

test derates-2.1 {no derates} -body {
    flow::derates [file join $cases derate_missing.sdc]
} -returnCodes error -match glob -result {flow::derates: *has 0 global -early derates, exactly 1 needed}

test derates-2.2 {garbled factor} -body {
    flow::derates [file join $cases derate_garbled.sdc]
} -returnCodes error -match glob -result {flow::derates: the -late derate in *derate_garbled.sdc' is '1,0500', not a number}

cleanupTests
