#!/usr/bin/env tclsh

source [file join [file dirname [file normalize [info script]]] .. tcl assignment.tcl]

namespace eval vss {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable unit_current 4e-6
    variable gm_over_id 9.7
    variable iterations 20000
    variable tolerance 1e-12 ;# largest KCL residual at any node, A

    # Cut size, space and border of each via, um, as Magic's GDS output (ihp-sg13g2-cifout.tech) grids them
    variable cut_rules {via1 {0.19 0.22 0.005} via2 {0.19 0.22 0.005} via3 {0.19 0.22 0.005}
        via4 {0.19 0.22 0.005} via5 {0.42 0.42 0.1}}
}

# KIT RESISTANCE
# Magic's extraction rules give metals in mohm/sq and vias in mohm a cut, one block for each variant.
proc vss::kit_resistance {technology variant} {
    if {[catch {open $technology r} channel]} {
        error "cannot read $technology: $channel"
    }
    set text [read $channel]
    close $channel
    set inside 0
    set found [dict create]
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[regexp {^variants\s+(.*)$} $line -> names]} {
            set inside [expr {[lsearch -exact [split $names ,] $variant] >= 0}]
        } elseif {$inside && [regexp {^resist\s+\(allm(\d)\)/metal\d\s+(\d+)$} $line -> metal value]} {
            dict set found metal$metal [expr {$value / 1000.0}]
        } elseif {$inside && [regexp {^contact\s+(via\d)\s+(\d+)$} $line -> via value]} {
            dict set found $via [expr {$value / 1000.0}]
        }
    }
    foreach key {metal1 metal5 metal6 via1 via2 via3 via4 via5} {
        if {![dict exists $found $key]} {
            error "$technology gives no $key for the variant $variant"
        }
    }
    return $found
}

proc vss::cuts {type length} {
    variable cut_rules
    lassign [dict get $cut_rules $type] size space border
    return [expr {int(floor(($length - 2 * $border + $space) / ($size + $space) + 1e-9))}]
}

# READ TABLE
# The parts come back in the table's order, which is the order of the cell's columns, each with its M1 finger width
# in um.
proc vss::read_table {table size} {
    lassign [assignment::load $table $assignment::part_names] grid table_parts
    set parts [dict create]
    dict for {name widths} $table_parts {
        dict set parts $name [assignment::microns [dict get $widths m1]]
    }
    if {[llength $grid] != $size} {
        error "$table has [llength $grid] rows, expected $size"
    }
    foreach tokens $grid {
        if {[llength $tokens] != $size} {
            error "$table has a row of [llength $tokens] tokens, expected $size"
        }
    }
    return [list $grid $parts]
}

# FRACTIONAL CELL
# The current of each column of the fractional cell, from the M1 widths of its parts against the unit's two fingers,
# and the top of each column's source strap, which in the right column reaches the lower of its two devices, from the
# same procedure of layout/geometry.tcl that the drawing uses.
proc vss::fraction_columns {parts} {
    global m1_size
    variable unit_current
    set unit_width [dict get $m1_size w]
    lassign [dict values $parts] left upper lower
    set currents [list [expr {$unit_current * $left / (2.0 * $unit_width)}] \
        [expr {$unit_current * ($upper + $lower) / (2.0 * $unit_width)}]]
    set rows [fraction_rows $left $upper $lower]
    set tops [list [dict get $rows left_top] [dict get $rows right_top]]
    return [list $currents $tops]
}

# GAUSS-SEIDEL
# links holds triples of two node numbers and the conductance between them. The sense node is held at 0 V. After a
# fixed number of sweeps the largest KCL residual must lie under the tolerance.
proc vss::solve {count links injected sense iterations tolerance} {
    set neighbours [lrepeat $count {}]
    set total [lrepeat $count 0.0]
    foreach {first second conductance} $links {
        lset neighbours $first [concat [lindex $neighbours $first] $second $conductance]
        lset neighbours $second [concat [lindex $neighbours $second] $first $conductance]
        lset total $first [expr {[lindex $total $first] + $conductance}]
        lset total $second [expr {[lindex $total $second] + $conductance}]
    }
    set current [lrepeat $count 0.0]
    dict for {node value} $injected {
        lset current $node $value
    }
    set order {}
    for {set node 0} {$node < $count} {incr node} {
        if {$node == $sense} {
            continue
        }
        if {[lindex $total $node] == 0.0} {
            error "node $node is connected to nothing"
        }
        lappend order $node
    }

    set volts [lrepeat $count 0.0]
    for {set sweep 0} {$sweep < $iterations} {incr sweep} {
        foreach node $order {
            set sum [lindex $current $node]
            foreach {other conductance} [lindex $neighbours $node] {
                set sum [expr {$sum + $conductance * [lindex $volts $other]}]
            }
            lset volts $node [expr {$sum / [lindex $total $node]}]
        }
    }

    set residual 0.0
    foreach node $order {
        set sum [expr {[lindex $current $node] - [lindex $total $node] * [lindex $volts $node]}]
        foreach {other conductance} [lindex $neighbours $node] {
            set sum [expr {$sum + $conductance * [lindex $volts $other]}]
        }
        set residual [expr {max($residual, abs($sum))}]
    }
    if {$residual > $tolerance} {
        error [format "no convergence after %d sweeps: KCL residual %.3g A, above %.3g A" $iterations $residual $tolerance]
    }
    return [list $volts $residual]
}

# The node of the highest voltage among the candidates, and that voltage
proc vss::worst {volts candidates} {
    set found {}
    foreach node $candidates {
        set value [lindex $volts $node]
        if {$found eq "" || $value > [lindex $found 1]} {
            set found [list $node $value]
        }
    }
    return $found
}

# RESISTOR GRID OF THE DRAWN MESH
# One node for each cell on the TopMetal1 column, the metal5 row and the metal1 tie, one for each half of a live
# cell's source, one for each column on the bar, and the sense point. Rows run from 0 at the bottom to size - 1,
# and the tie along the top edge is row size.
proc vss::node {name} {
    variable index
    if {![dict exists $index $name]} {
        dict set index $name [dict size $index]
    }
    return [dict get $index $name]
}

proc vss::link {first second resistance} {
    variable links
    lappend links [node $first] [node $second] [expr {1.0 / $resistance}]
}

proc vss::build {grid parts resistance} {
    global size pitch_x pitch_y centre m1_y m1_size source_offset fraction_gap tie_metal row_metal stack stack_cut
    global top_cut topmetal bar
    variable index [dict create]
    variable links {}
    variable injected [dict create]
    variable unit_current
    set metal1 [dict get $resistance metal1]
    set metal5 [dict get $resistance metal5]
    set metal6 [dict get $resistance metal6]

    set column_width [expr {[lindex $topmetal 1] - [lindex $topmetal 0]}]
    set bar_height [expr {[lindex $bar 1] - [lindex $bar 0]}]
    set row_width [expr {[lindex $row_metal 1] - [lindex $row_metal 0]}]
    set tie_width [expr {[lindex $tie_metal 1] - [lindex $tie_metal 0]}]
    set stack_length [expr {[lindex $stack 1] - [lindex $stack 0]}]
    set stack_x [expr {([lindex $stack 0] + [lindex $stack 1]) / 2.0}]
    set tie_y [expr {([lindex $tie_metal 0] + [lindex $tie_metal 1]) / 2.0}]
    set bar_y [expr {([lindex $bar 0] + [lindex $bar 1]) / 2.0}]

    set through 0.0
    foreach type {via1 via2 via3 via4} {
        set count [expr {[cuts $type $stack_length] * [cuts $type [expr {[lindex $stack_cut 1] - [lindex $stack_cut 0]}]]}]
        set through [expr {$through + [dict get $resistance $type] / $count}]
    }
    set count [expr {[cuts via5 $stack_length] * [cuts via5 [expr {[lindex $top_cut 1] - [lindex $top_cut 0]}]]}]
    set top_via [expr {[dict get $resistance via5] / $count}]

    # Each half of a cell's source reaches the tie down a 0.3 um strap, then runs along the tie to the stack. The
    # unit's halves carry half its current each, the fractional cell's columns their parts' currents.
    set unit_top [expr {$m1_y - [dict get $m1_size w] / 2.0 + 0.08}]
    set unit_sides [list [expr {$centre - $source_offset}] $unit_top [expr {$unit_current / 2.0}] \
        [expr {$centre + $source_offset}] $unit_top [expr {$unit_current / 2.0}]]
    lassign [fraction_columns $parts] currents tops
    set fraction_sides [list [expr {$centre - $fraction_gap - $source_offset}] [lindex $tops 0] [lindex $currents 0] \
        [expr {$centre + $fraction_gap + $source_offset}] [lindex $tops 1] [lindex $currents 1]]

    for {set row 0} {$row <= $size} {incr row} {
        for {set column 0} {$column < $size} {incr column} {
            link "top $row $column" "row $row $column" $top_via
            link "row $row $column" "tie $row $column" $through
            if {$row < $size} {
                link "top $row $column" "top [expr {$row + 1}] $column" [expr {$metal6 * $pitch_y / $column_width}]
            }
            if {$column < $size - 1} {
                link "row $row $column" "row $row [expr {$column + 1}]" [expr {$metal5 * $pitch_x / $row_width}]
                link "tie $row $column" "tie $row [expr {$column + 1}]" [expr {$metal1 * $pitch_x / $tie_width}]
            }
            if {$row == $size} {
                continue
            }
            set token [lindex $grid [expr {$size - 1 - $row}] $column]
            if {$token eq "dm"} {
                continue
            }
            set sides [expr {$token eq "fr" ? $fraction_sides : $unit_sides}]
            foreach side {left right} {x top current} $sides {
                set strap [expr {$metal1 * ($top - $tie_y) / 0.3 + $metal1 * abs($x - $stack_x) / $tie_width}]
                link "source $row $column $side" "tie $row $column" $strap
                dict set injected [node "source $row $column $side"] $current
            }
        }
    }

    # The bar under the array, with the sense point half a pitch from each of the two middle columns
    for {set column 0} {$column < $size} {incr column} {
        link "top 0 $column" "bar $column" [expr {$metal6 * ([lindex $stack_cut 0] - $bar_y) / $column_width}]
        if {$column == $size / 2 - 1} {
            link "bar $column" sense [expr {$metal6 * $pitch_x / 2.0 / $bar_height}]
            link sense "bar [expr {$column + 1}]" [expr {$metal6 * $pitch_x / 2.0 / $bar_height}]
        } elseif {$column < $size - 1} {
            link "bar $column" "bar [expr {$column + 1}]" [expr {$metal6 * $pitch_x / $bar_height}]
        }
    }
}

# MAIN
proc vss::main {table} {
    global size
    variable index
    variable links
    variable injected
    variable iterations
    variable tolerance
    variable unit_current
    variable gm_over_id
    variable root
    uplevel #0 [list source [file join $root layout geometry.tcl]]
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set technology [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2-extract.tech]
    lassign [read_table $table $size] grid parts

    puts [format "%-8s %9s %9s %11s %8s %13s %11s" variant "worst uV" "mean uV" "worst unit" segment "full scale %" "residual A"]
    foreach {variant label} {() typical (hrhc) high} {
        build $grid $parts [kit_resistance $technology $variant]
        lassign [solve [dict size $index] $links $injected [dict get $index sense] $iterations $tolerance] volts residual
        set sources [dict keys $injected]
        set sum 0.0
        foreach node $sources {
            set sum [expr {$sum + [lindex $volts $node]}]
        }
        set mean [expr {$sum / [llength $sources]}]
        lassign [worst $volts $sources] node value
        set name [lindex [dict keys $index] $node]
        lassign $name - row column
        set row [expr {$size - 1 - $row}]
        puts [format "%-8s %9.1f %9.1f %11s %8s %13.3f %11.2g" $label [expr {$value * 1e6}] [expr {$mean * 1e6}] \
            [format x_r%02d_c%02d $row $column] [lindex $grid $row $column] [expr {-100.0 * $gm_over_id * $mean}] $residual]
    }
    puts [format "%d live units at %.1f uA, each source split in two; full-scale shift from the mean drop at gm/Id %.1f /V" \
        [expr {[llength $sources] / 2}] [expr {$unit_current * 1e6}] $gm_over_id]
    puts "Gauss-Seidel, $iterations sweeps, KCL residual under $tolerance A"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {vss::main [expr {[llength $argv] ? [lindex $argv 0] : "array/assignment.txt"}]} message]} {
        puts stderr "vss_drop: $message"
        exit 1
    }
}
