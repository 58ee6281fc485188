package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl stimulus.tcl]

proc with_pause {stops body} {
    set saved $stimulus::pause
    set stimulus::pause $stops
    try {
        uplevel 1 $body
    } finally {
        set stimulus::pause $saved
    }
}

# EDGES
test edge-1.1 {a running clock, one period an edge} -body {
    with_pause {} {list [format %.4g [stimulus::edge 0]] [format %.4g [stimulus::edge 3]]}
} -result {2e-07 5e-07}

test edge-1.2 {a stop moves the edges after it and none before} -body {
    with_pause {2 1e-6} {list [format %.4g [stimulus::edge 2]] [format %.4g [stimulus::edge 3]]}
} -result {4e-07 1.5e-06}

test edge-1.3 {two stops add up} -body {
    with_pause {0 15e-6 2 2.6e-6} {
        list [format %.4g [stimulus::edge 1]] [format %.4g [stimulus::edge 2]] [format %.4g [stimulus::edge 3]]
    }
} -result {1.53e-05 1.54e-05 1.81e-05}

test edge-2.1 {a stop without its seconds} -body {
    with_pause {2} {stimulus::edge 3}
} -returnCodes error -result {pause '2' is not a list of edges and seconds}

# CLOCK SOURCES
test control_lines-1.1 {one train while the clock runs} -body {
    with_pause {} {lindex [stimulus::control_lines] 0}
} -result {vclk clk_src 0 pulse(0 {vddl} 199.5n 1n 1n 49n 100n)}

test control_lines-1.2 {a train for each run of edges, in series, the last one endless} -body {
    with_pause {0 15e-6 2 2.6e-6} {lrange [stimulus::control_lines] 0 2}
} -result {{vclk0 clk_src clk_train1 pulse(0 {vddl} 199.5n 1n 1n 49n 100n 1)} {vclk1 clk_train1 clk_train2 pulse(0 {vddl} 15299.5n 1n 1n 49n 100n 2)} {vclk2 clk_train2 0 pulse(0 {vddl} 18099.5n 1n 1n 49n 100n)}}

# STOPS OF THE CODE SEQUENCES
test codes_pause-1.1 {the held full scale alone, and after a range change} -body {
    list [stimulus::codes_pause] [stimulus::codes_pause 1]
} -result {{2 2.6e-6} {0 15e-6 2 2.6e-6}}

cleanupTests
