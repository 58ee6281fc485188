set table array/assignment.txt
set folder build/layout
source [file join [file dirname [info script]] geometry.tcl]
source [file join [file dirname [info script]] .. tcl assignment.tcl]

set segments {t15 t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 b3 b2 b1 b0 f1 f0 dump}
set part_names $assignment::part_names
set device_cells {}

proc fail {message} {
    puts stderr "unit_array layout: $message"
    exit 1
}

proc um {value} {
    return [format %.3fum $value]
}

proc area {x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
}

proc rect {layer x1 y1 x2 y2} {
    area $x1 $y1 $x2 $y2
    paint $layer
}

# Both metals are drawn beyond the via area, so the cuts are enclosed wherever Magic grids them.
proc via {type x1 y1 x2 y2} {
    global margin
    set metals [dict get {via1 {m1 m2} via2 {m2 m3} via3 {m3 m4} via4 {m4 m5} via5 {m5 m6}} $type]
    foreach metal $metals {
        rect $metal [expr {$x1 - $margin}] [expr {$y1 - $margin}] [expr {$x2 + $margin}] [expr {$y2 + $margin}]
    }
    rect $type $x1 $y1 $x2 $y2
}

proc via_at {type x y {half 0.15}} {
    via $type [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc span {pair offset} {
    lassign $pair low high
    return [list [expr {$low + $offset}] [expr {$high + $offset}]]
}

# Substrate tie with its metal1, the metal5 row of the vss mesh, and a stack up to TopMetal1 in each column
proc tie_row {x1 x2 y columns} {
    global pitch_x tie_metal row_metal stack stack_cut top_cut
    rect hvpsd $x1 [expr {$y + 0.1}] $x2 [expr {$y + 0.9}]
    rect hvpsc [expr {$x1 + 0.2}] [expr {$y + 0.3}] [expr {$x2 - 0.2}] [expr {$y + 0.7}]
    lassign [span $tie_metal $y] low high
    rect m1 $x1 $low $x2 $high
    lassign [span $row_metal $y] low high
    rect m5 $x1 $low $x2 $high
    for {set column 0} {$column < $columns} {incr column} {
        lassign [span $stack [expr {$x1 + $column * $pitch_x}]] left right
        lassign [span $stack_cut $y] low high
        foreach type {via1 via2 via3 via4} {
            via $type $left $low $right $high
        }
        lassign [span $top_cut $y] low high
        rect via5 $left $low $right $high
    }
}

# READ TABLE
# Each part comes back with its M1 and M2 finger widths in um.
proc read_table {table size segments part_names} {
    if {[catch {assignment::load $table $part_names} result]} {
        fail $result
    }
    lassign $result grid table_parts
    set parts {}
    dict for {name widths} $table_parts {
        dict set parts $name [list [assignment::microns [dict get $widths m1]] [assignment::microns [dict get $widths m2]]]
    }
    if {[llength $grid] != $size} {
        fail "$table has [llength $grid] rows, expected $size"
    }
    set known [concat dm fr [lsearch -all -inline -not -regexp $segments {^(f[01]|dump)$}]]
    set row 0
    foreach tokens $grid {
        if {[llength $tokens] != $size} {
            fail "$table row $row has [llength $tokens] tokens, expected $size"
        }
        foreach token $tokens {
            if {$token ni $known} {
                fail "$table row $row holds unknown token $token"
            }
        }
        incr row
    }
    return [list $grid $parts]
}

proc order {segments first second} {
    expr {[lsearch -exact $segments $first] - [lsearch -exact $segments $second]}
}

# DEVICE OFFSETS
# Offsets from a device's origin in the generator's drawing with the gate contact on top: the diffusion contact k
# of nf + 1, and the bottom of the gate contact's metal1 over a finger of width w.
proc contact_x {size k} {
    dict with size {
        return [expr {($k - $nf / 2.0) * ($l + 0.38)}]
    }
}

proc head_y {w} {
    expr {$w / 2.0 + 0.045}
}

# Gate contacts are on top only and joined on metal1, so the bottom of each device stays free for its source. The
# generator names its cells at random, so each is renamed and placed again by its own origin, and a second device
# of the same drawing reuses the cell.
proc draw_device {parent name instance parameters x y} {
    global device_cells
    if {$name ni $device_cells} {
        set before [cellname list children $parent]
        box values 0 0 0 0
        magic::gencell sg13g2::sg13_hv_nmos $instance {*}$parameters guard 0 conn_gates 1 viagate 0
        set generated {}
        foreach child [cellname list children $parent] {
            if {$child ni $before} {
                lappend generated $child
            }
        }
        if {[llength $generated] != 1} {
            fail "the device generator left [llength $generated] new cells for $instance"
        }
        cellname rename [lindex $generated 0] $name
        select cell $instance
        delete
        lappend device_cells $name
    }
    getcell $name child 0 0 parent [um $x] [um $y]
    identify $instance
}

# Shield under the segment tracks
# The fringe of a track reaches gates and gate lines several um away, so the sheet spans the cell and stops only
# around the cell's own metal3, given as rectangles. It joins vss at the tie's stack alone, which leaves it out of
# the path of the units' current. It is drawn before that metal3, which the erase would take with it.
proc shield_around {holes space} {
    global shield shield_top stack_cut margin
    lassign $shield left right
    rect m3 $left [expr {[lindex $stack_cut 0] - $margin}] $right $shield_top
    foreach hole $holes {
        lassign $hole x1 y1 x2 y2
        area [expr {$x1 - $space}] [expr {$y1 - $space}] [expr {$x2 + $space}] [expr {$y2 + $space}]
        erase m3
    }
}

# Pad of a via2 or via3 on metal3, as via_at draws it
proc pad {x y} {
    global margin
    set half [expr {0.15 + $margin}]
    list [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# UNIT CELL
proc draw_unit {} {
    global pitch_x pitch_y centre m1_y m2_y source_offset vbn_line vcn_line stub_y riser_x track_first topmetal
    global m1_size m2_size shield_space
    load unit_sink -silent
    draw_device unit_sink unit_sink_m1 M1 [concat $m1_size topc 1 botc 0] $centre $m1_y
    draw_device unit_sink unit_sink_m2 M2 [concat $m2_size topc 1 botc 0] $centre $m2_y
    set c $centre
    set w1 [dict get $m1_size w]
    set w2 [dict get $m2_size w]
    set drain [contact_x $m2_size 2]

    tie_row 0 $pitch_x 0 1
    rect m6 [lindex $topmetal 0] 0 [lindex $topmetal 1] $pitch_y

    # M1 source down to the tie
    foreach side {-1 1} {
        set x [expr {$c + $side * $source_offset}]
        rect m1 [expr {$x - 0.15}] 0.5 [expr {$x + 0.15}] [expr {$m1_y - $w1 / 2.0 + 0.08}]
    }

    # Gate lines
    rect m1 [expr {$c - $source_offset}] [expr {$m1_y + [head_y $w1]}] [expr {$c + $source_offset}] \
        [expr {[lindex $vbn_line 1] + 0.05}]
    rect m2 0 [lindex $vbn_line 0] $pitch_x [lindex $vbn_line 1]
    rect m1 [expr {$c - $drain}] [expr {$m2_y + [head_y $w2]}] [expr {$c + $drain}] [expr {[lindex $vcn_line 1] + 0.05}]
    rect m2 0 [lindex $vcn_line 0] $pitch_x [lindex $vcn_line 1]

    # Metal3 of the mid node and the drain stub, with the shield around it
    set mid_low [expr {$m1_y + $w1 / 2.0 - 0.6}]
    set mid_high [expr {$m2_y - $w2 / 2.0 + 0.65}]
    set mid [list [expr {$c - 0.21}] [expr {$mid_low - 0.21}] [expr {$c + 0.21}] [expr {$mid_high + 0.21}]]
    set bar [list [expr {$c - $drain - 0.21}] [expr {$stub_y - 0.21}] [expr {$riser_x + 0.21}] [expr {$stub_y + 0.21}]]
    shield_around [list $mid $bar] $shield_space

    # Mid node, the middle diffusions of M1 and M2
    via_at via2 $c $mid_low
    via_at via2 $c $mid_high
    rect m3 {*}$mid

    # Drain stub, M2 outer diffusions up to metal5
    via_at via2 [expr {$c - $drain}] $stub_y
    via_at via2 [expr {$c + $drain}] $stub_y
    rect m3 {*}$bar
    via_at via3 $riser_x $stub_y
    via_at via4 $riser_x $stub_y
    rect m5 [expr {$track_first - 0.3}] [expr {$stub_y - 0.25}] [expr {$riser_x + 0.25}] [expr {$stub_y + 0.25}]
}

# FRACTIONAL CELL
# Returns each part's drain riser and stub height, for the hookup to its track.
proc draw_fraction {parts} {
    global pitch_x pitch_y centre m1_y m2_y source_offset vbn_line vcn_line track_first topmetal row_metal
    global m1_size m2_size fraction_gap fraction_space fraction_drain_y fraction_riser
    load unit_fraction -silent
    set c $centre
    set l1 [dict get $m1_size l]
    set l2 [dict get $m2_size l]
    set unit_w1 [dict get $m1_size w]
    set unit_w2 [dict get $m2_size w]
    set half1 [expr {($l1 + 0.38) / 2.0}]
    set half2 [expr {($l2 + 0.38) / 2.0}]
    lassign [dict keys $parts] left upper lower
    foreach name [dict keys $parts] {
        lassign [dict get $parts $name] w1($name) w2($name)
        if {$w2($name) > $unit_w2} {
            fail "part $name has an M2 wider than the unit's finger"
        }
    }

    # Device origins and the right column's fit
    if {$w1($left) > $unit_w1} {
        fail "part $left has an M1 wider than the unit's finger"
    }
    set x1(left) [expr {$c - $fraction_gap - $half1}]
    set x1(right) [expr {$c + $fraction_gap + $half1}]
    set rows [fraction_rows $w1($left) $w1($upper) $w1($lower)]
    set y1($left) [dict get $rows y_left]
    set y1($upper) [dict get $rows y_upper]
    set y1($lower) [dict get $rows y_lower]
    set upper_bottom [dict get $rows upper_bottom]
    set lower_top [dict get $rows lower_top]
    if {$y1($lower) - $w1($lower) / 2.0 - 0.18 < [lindex $row_metal 1] + 0.25} {
        fail "parts $upper and $lower do not fit one above the other in the unit's height"
    }
    set inner(left) [expr {$c - $fraction_gap}]
    set inner(right) [expr {$c + $fraction_gap}]
    set outer(left) [expr {$inner(left) - 2 * $half1}]
    set outer(right) [expr {$inner(right) + 2 * $half1}]

    # M2 of the left part under its own mid node, the other two side by side to its right
    set mid_x($left) $inner(left)
    set mid_x($upper) $inner(right)
    set mid_x($lower) [expr {$inner(right) + 2 * $half2 + 0.82}]
    set drain_x($left) [expr {$mid_x($left) - 2 * $half2}]
    set drain_x($upper) [expr {$mid_x($upper) + 2 * $half2}]
    set drain_x($lower) [expr {$mid_x($lower) + 2 * $half2}]

    set slot 0
    foreach name [list $left $upper $lower] {
        set contacts [expr {$name eq $lower ? {topc 0 botc 0} : {topc 1 botc 0}}]
        set x [expr {$name eq $left ? $x1(left) : $x1(right)}]
        draw_device unit_fraction fraction_m1_$slot M1_$name [list w $w1($name) l $l1 nf 1 {*}$contacts] $x $y1($name)
        set y2($name) [expr {$m2_y + ($unit_w2 - $w2($name)) / 2.0}]
        set x [expr {($mid_x($name) + $drain_x($name)) / 2.0}]
        draw_device unit_fraction fraction_m2_$slot M2_$name [list w $w2($name) l $l2 nf 1 topc 1 botc 0] $x $y2($name)
        incr slot
    }

    tie_row 0 $pitch_x 0 1
    rect m6 [lindex $topmetal 0] 0 [lindex $topmetal 1] $pitch_y

    # Sources down to the tie, the right column's two joined on metal1
    rect m1 [expr {$outer(left) - 0.15}] 0.5 [expr {$outer(left) + 0.15}] [dict get $rows left_top]
    rect m1 [expr {$outer(right) - 0.15}] 0.5 [expr {$outer(right) + 0.15}] [dict get $rows right_top]
    rect m1 [expr {$outer(right) - 0.15}] [expr {$lower_top - 0.17}] [expr {$outer(right) + 0.15}] \
        [expr {$upper_bottom + 0.17}]

    # Gate lines, the lower M1 through its poly joined to the one above
    rect poly [expr {$x1(right) - $l1 / 2.0}] [expr {$lower_top + 0.05}] [expr {$x1(right) + $l1 / 2.0}] \
        [expr {$upper_bottom - 0.05}]
    rect m1 $outer(left) [expr {$m1_y + [head_y $unit_w1]}] $outer(right) [expr {[lindex $vbn_line 1] + 0.05}]
    rect m2 0 [lindex $vbn_line 0] $pitch_x [lindex $vbn_line 1]
    rect m1 $drain_x($left) [expr {$m2_y + [head_y $unit_w2]}] $drain_x($lower) [expr {[lindex $vcn_line 1] + 0.05}]
    rect m2 0 [lindex $vcn_line 0] $pitch_x [lindex $vcn_line 1]

    # Metal3 of the mid nodes and the drain stubs, with the shield around it
    set mid_top [expr {$m1_y + $unit_w1 / 2.0 - 0.6}]
    set wires {}
    foreach name [list $left $upper] {
        set mid_low($name) $mid_top
        set mid_high($name) [expr {$y2($name) - $w2($name) / 2.0 + 0.65}]
        lappend wires [list [expr {$mid_x($name) - 0.21}] [expr {$mid_top - 0.21}] [expr {$mid_x($name) + 0.21}] \
            [expr {$mid_high($name) + 0.21}]]
    }
    set mid_low($lower) $y1($lower)
    set mid_high($lower) [expr {$y2($lower) - $w2($lower) / 2.0 + 0.65}]
    lappend wires [list [expr {$inner(right) - 0.21}] [expr {$y1($lower) - 0.21}] [expr {$mid_x($lower) + 0.21}] \
        [expr {$y1($lower) + 0.21}]]
    lappend wires [list [expr {$mid_x($lower) - 0.21}] [expr {$y1($lower) - 0.21}] [expr {$mid_x($lower) + 0.21}] \
        [expr {$mid_high($lower) + 0.21}]]
    foreach name [list $left $upper $lower] stub $fraction_drain_y {
        set stub_y($name) $stub
        set riser($name) [expr {$name eq $left ? $fraction_riser : $drain_x($name)}]
        lappend wires [list [expr {min($drain_x($name), $riser($name)) - 0.21}] [expr {$stub - 0.21}] \
            [expr {max($drain_x($name), $riser($name)) + 0.21}] [expr {$stub + 0.21}]]
    }
    shield_around $wires $fraction_space
    foreach wire $wires {
        rect m3 {*}$wire
    }

    # Mid nodes
    via_at via2 $inner(left) $mid_low($left)
    via_at via2 $inner(right) $mid_low($upper)
    via_at via2 $inner(right) $mid_low($lower)
    foreach name [list $left $upper $lower] {
        via_at via2 $mid_x($name) $mid_high($name)
    }

    # Drain stubs, each up to metal5 on its own height
    set drains {}
    foreach name [list $left $upper $lower] {
        via_at via2 $drain_x($name) $stub_y($name)
        via_at via3 $riser($name) $stub_y($name)
        via_at via4 $riser($name) $stub_y($name)
        rect m5 [expr {$track_first - 0.3}] [expr {$stub_y($name) - 0.25}] [expr {$riser($name) + 0.25}] \
            [expr {$stub_y($name) + 0.25}]
        lappend drains $name $riser($name) $stub_y($name)
    }
    return $drains
}

# ARRAY
proc draw_array {grid drains} {
    global size pitch_x pitch_y centre m1_y m2_y vbn_line vcn_line stub_y riser_x source_offset
    global track_first track_pitch tracks topmetal bar segments part_names m1_size m2_size
    load unit_array -silent
    set width [expr {$size * $pitch_x}]
    set height [expr {$size * $pitch_y}]

    # Units and the fractional cell, in the netlist's names, table row 0 at the top
    for {set row 0} {$row < $size} {incr row} {
        for {set column 0} {$column < $size} {incr column} {
            set x [expr {$column * $pitch_x}]
            set y [expr {($size - 1 - $row) * $pitch_y}]
            set cell [expr {[lindex $grid $row $column] eq "fr" ? "unit_fraction" : "unit_sink"}]
            getcell $cell child 0 0 parent [um $x] [um $y]
            identify [format x_r%02d_c%02d $row $column]
        }
    }

    # Segment tracks, one in each core column for each segment that the column holds
    set collector_y [expr {$height + 2.0}]
    set top [expr {$collector_y + ([llength $segments] - 1) * $track_pitch + 0.3}]
    set track_of [dict create]
    for {set column 1} {$column < $size - 1} {incr column} {
        set held {}
        for {set row 1} {$row < $size - 1} {incr row} {
            set token [lindex $grid $row $column]
            foreach segment [expr {$token eq "fr" ? $part_names : [list $token]}] {
                if {$segment ni $held} {
                    lappend held $segment
                }
            }
        }
        if {[llength $held] > $tracks} {
            fail "column $column holds [llength $held] segments, more than its $tracks tracks"
        }
        set x [expr {$column * $pitch_x + $track_first}]
        foreach segment [lsort -command [list order $segments] $held] {
            dict set track_of $column $segment $x
            rect m4 [expr {$x - 0.15}] 0 [expr {$x + 0.15}] $top
            via_at via4 $x [expr {$collector_y + [lsearch -exact $segments $segment] * $track_pitch}]
            set x [expr {$x + $track_pitch}]
        }
    }

    # Segment lines along the top, one for each port
    foreach segment $segments {
        set y [expr {$collector_y + [lsearch -exact $segments $segment] * $track_pitch}]
        rect m5 0 [expr {$y - 0.15}] $width [expr {$y + 0.15}]
        area 0.3 $y 0.3 $y
        label $segment c m5
    }

    # Hookup of each cell
    # Live cells take their gates from the row lines and land each drain stub on its segment's track. Dummies tie
    # M1's gate to its source, M2's gate to its drain, and the drain stub to the metal5 row of vss.
    set w1 [dict get $m1_size w]
    set w2 [dict get $m2_size w]
    set drain [contact_x $m2_size 2]
    for {set row 0} {$row < $size} {incr row} {
        for {set column 0} {$column < $size} {incr column} {
            set x [expr {$column * $pitch_x}]
            set y [expr {($size - 1 - $row) * $pitch_y}]
            set c [expr {$x + $centre}]
            set token [lindex $grid $row $column]
            if {$token eq "dm"} {
                set right [expr {$c + $source_offset}]
                rect m1 [expr {$right - 0.15}] [expr {$y + $m1_y + $w1 / 2.0 - 0.25}] [expr {$right + 0.15}] \
                    [expr {$y + $m1_y + [head_y $w1] + 0.16}]
                rect m1 [expr {$c + $drain - 0.15}] [expr {$y + $m2_y + $w2 / 2.0 - 0.25}] [expr {$c + $drain + 0.15}] \
                    [expr {$y + $m2_y + [head_y $w2] + 0.16}]
                rect m5 [expr {$x + $riser_x - 0.25}] [expr {$y + 0.5}] [expr {$x + $riser_x + 0.25}] [expr {$y + $stub_y}]
                continue
            }
            lassign [span $vbn_line $y] low high
            via via1 [expr {$c - 3.2}] [expr {$low + 0.05}] [expr {$c - 2.2}] [expr {$high - 0.05}]
            via via1 [expr {$c + 2.2}] [expr {$low + 0.05}] [expr {$c + 3.2}] [expr {$high - 0.05}]
            lassign [span $vcn_line $y] low high
            via via1 [expr {$c - 1.0}] [expr {$low + 0.05}] [expr {$c + 1.0}] [expr {$high - 0.05}]
            if {$token ne "fr"} {
                via_at via4 [dict get $track_of $column $token] [expr {$y + $stub_y}]
                continue
            }
            foreach {part riser stub} $drains {
                via_at via4 [dict get $track_of $column $part] [expr {$y + $stub}]
            }
        }
    }

    # Gate lines joined at both ends
    foreach {name line outer inner} [list vbn $vbn_line 3.1 2.5 vcn $vcn_line 1.7 1.1] {
        lassign $line low high
        set middle [expr {($low + $high) / 2.0}]
        set first [expr {$middle - 0.3}]
        set last [expr {($size - 1) * $pitch_y + $middle + 0.3}]
        foreach strap [list [expr {-$outer}] [expr {$width + $inner}]] {
            rect m3 $strap $first [expr {$strap + 0.6}] $last
        }
        for {set row 0} {$row < $size} {incr row} {
            set y [expr {$row * $pitch_y}]
            rect m2 [expr {-$outer}] [expr {$y + $low}] 0 [expr {$y + $high}]
            rect m2 $width [expr {$y + $low}] [expr {$width + $outer}] [expr {$y + $high}]
            via_at via2 [expr {0.3 - $outer}] [expr {$y + $middle}]
            via_at via2 [expr {$width + $inner + 0.3}] [expr {$y + $middle}]
        }
        area [expr {0.3 - $outer}] [expr {$first + $pitch_y / 2.0}] [expr {0.3 - $outer}] [expr {$first + $pitch_y / 2.0}]
        label $name c m3
    }

    # Tie along the top edge, so that the top dummies have a tie on both sides
    tie_row 0 $width $height $size
    lassign $topmetal left right
    for {set column 0} {$column < $size} {incr column} {
        set x [expr {$column * $pitch_x}]
        rect m6 [expr {$x + $left}] [expr {$height - 0.1}] [expr {$x + $right}] [expr {$height + 1.5}]
    }

    # TopMetal1 bar and the reference's sense point
    # The vss of ref_bias is to join at the middle of the bar, on the array's vertical centre line. The drop from
    # there to each unit's source is what full scale sees.
    lassign $bar low high
    rect m6 $left $low [expr {$width - $pitch_x + $right}] $high
    area [expr {$width / 2.0}] [expr {($low + $high) / 2.0}] [expr {$width / 2.0}] [expr {($low + $high) / 2.0}]
    label vss c m6
}

# MAIN
# Magic carries on after a failed command and then exits 0, so the whole build runs under one catch that exits 1.
if {[catch {
    lassign [read_table $table $size $segments $part_names] grid parts
    file mkdir $folder
    cd $folder
    file delete -force {*}[glob -nocomplain *.mag] unit_array.gds
    draw_unit
    set drains [draw_fraction $parts]
    draw_array $grid $drains
    foreach cell [concat $device_cells unit_sink unit_fraction unit_array] {
        load $cell
        save $cell
    }
    gds write unit_array.gds
    if {![file exists unit_array.gds] || [file size unit_array.gds] < 100000} {
        error "Magic wrote no complete $folder/unit_array.gds"
    }
} message]} {
    fail $message
}
exit 0
