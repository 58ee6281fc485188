set table array/assignment.txt
set folder build/layout
source [file join [file dirname [info script]] geometry.tcl]

# Finger widths are half of the schematic's w, because the generator takes w for each finger.
set m1_parameters {w 7.5 l 5 nf 2}
set m2_parameters {w 10 l 2 nf 2}

set segments {t15 t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 b3 b2 b1 b0 dump}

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
proc read_table {table size segments} {
    if {[catch {open $table r} channel]} {
        fail "cannot read $table: $channel"
    }
    set grid {}
    while {[gets $channel line] >= 0} {
        if {[string trim $line] ne ""} {
            lappend grid [regexp -all -inline {\S+} $line]
        }
    }
    close $channel
    if {[llength $grid] != $size} {
        fail "$table has [llength $grid] rows, expected $size"
    }
    set known [concat dm sp [lrange $segments 0 end-1]]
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
    return $grid
}

proc order {segments first second} {
    expr {[lsearch -exact $segments $first] - [lsearch -exact $segments $second]}
}

# UNIT CELL
# Gate contacts are on top only and joined on metal1, so the bottom of M1 stays free for its source. The generator
# names its cells at random, so each is renamed and placed again by its own origin.
proc draw_device {name instance parameters x y} {
    box values 0 0 0 0
    magic::gencell sg13g2::sg13_hv_nmos $instance {*}$parameters guard 0 topc 1 botc 0 conn_gates 1 viagate 0
    set generated [lsearch -all -inline -not -regexp [cellname list children unit_sink] {^unit_sink_m[12]$}]
    if {[llength $generated] != 1} {
        fail "the device generator left [llength $generated] new cells for $instance"
    }
    cellname rename [lindex $generated 0] $name
    select cell $instance
    delete
    getcell $name child 0 0 parent [um $x] [um $y]
    identify $instance
}

proc draw_unit {} {
    global pitch_x pitch_y centre m1_y m2_y source_offset vbn_line vcn_line stub_y riser_x track_first topmetal
    global m1_parameters m2_parameters shield shield_top shield_space stack_cut margin
    load unit_sink -silent
    draw_device unit_sink_m1 M1 $m1_parameters $centre $m1_y
    draw_device unit_sink_m2 M2 $m2_parameters $centre $m2_y
    set c $centre

    # Offsets from the device origins below are those of the generator's drawing at these two sizes, so a change
    # of w, l or nf needs them measured again.
    tie_row 0 $pitch_x 0 1
    rect m6 [lindex $topmetal 0] 0 [lindex $topmetal 1] $pitch_y

    # M1 source down to the tie
    foreach side {-1 1} {
        set inner [expr {$c + $side * ($source_offset - 0.15)}]
        set outer [expr {$c + $side * ($source_offset + 0.15)}]
        rect m1 [expr {min($inner, $outer)}] 0.5 [expr {max($inner, $outer)}] [expr {$m1_y - 3.67}]
    }

    # Gate lines
    rect m1 [expr {$c - 5.38}] [expr {$m1_y + 3.795}] [expr {$c + 5.38}] [expr {[lindex $vbn_line 1] + 0.05}]
    rect m2 0 [lindex $vbn_line 0] $pitch_x [lindex $vbn_line 1]
    rect m1 [expr {$c - 2.38}] [expr {$m2_y + 5.045}] [expr {$c + 2.38}] [expr {[lindex $vcn_line 1] + 0.05}]
    rect m2 0 [lindex $vcn_line 0] $pitch_x [lindex $vcn_line 1]

    # Mid node, the middle diffusions of M1 and M2
    via_at via2 $c [expr {$m1_y + 3.15}]
    via_at via2 $c [expr {$m2_y - 4.35}]
    rect m3 [expr {$c - 0.21}] [expr {$m1_y + 2.94}] [expr {$c + 0.21}] [expr {$m2_y - 4.14}]

    # Drain stub, M2 outer diffusions up to metal5
    via_at via2 [expr {$c - 2.38}] $stub_y
    via_at via2 [expr {$c + 2.38}] $stub_y
    rect m3 [expr {$c - 2.59}] [expr {$stub_y - 0.21}] [expr {$riser_x + 0.21}] [expr {$stub_y + 0.21}]
    via_at via3 $riser_x $stub_y
    via_at via4 $riser_x $stub_y
    rect m5 [expr {$track_first - 0.3}] [expr {$stub_y - 0.25}] [expr {$riser_x + 0.25}] [expr {$stub_y + 0.25}]

    # Shield under the segment tracks
    # The fringe of a track reaches gates and gate lines several um away, so the sheet spans the unit and stops
    # only around the mid node, the drain stub and its riser. It joins vss at the tie's stack alone, which leaves
    # it out of the path of the units' current.
    lassign $shield left right
    set bottom [expr {[lindex $stack_cut 0] - $margin}]
    set mid_left [expr {$c - 0.21 - $shield_space}]
    set mid_right [expr {$c + 0.21 + $shield_space}]
    set mid_low [expr {$m1_y + 2.94 - $shield_space}]
    set mid_high [expr {$m2_y - 4.14 + $shield_space}]
    set stub_left [expr {$c - 2.59 - $shield_space}]
    set stub_right [expr {$riser_x + 0.21 + $shield_space}]
    set stub_low [expr {$stub_y - 0.21 - $shield_space}]
    set stub_high [expr {$stub_y + 0.21 + $shield_space}]
    rect m3 $left $bottom $right $mid_low
    rect m3 $left $mid_low $mid_left $mid_high
    rect m3 $mid_right $mid_low $right $mid_high
    rect m3 $left $mid_high $right $stub_low
    rect m3 $left $stub_low $stub_left $stub_high
    rect m3 $stub_right $stub_low $right $stub_high
    rect m3 $left $stub_high $right $shield_top
}

# ARRAY
proc draw_array {grid} {
    global size pitch_x pitch_y centre m1_y m2_y vbn_line vcn_line stub_y riser_x
    global track_first track_pitch tracks topmetal bar segments
    load unit_array -silent
    set width [expr {$size * $pitch_x}]
    set height [expr {$size * $pitch_y}]

    # Units, in the netlist's names, table row 0 at the top
    for {set row 0} {$row < $size} {incr row} {
        for {set column 0} {$column < $size} {incr column} {
            set x [expr {$column * $pitch_x}]
            set y [expr {($size - 1 - $row) * $pitch_y}]
            getcell unit_sink child 0 0 parent [um $x] [um $y]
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
            set token [string map {sp dump} [lindex $grid $row $column]]
            if {$token ni $held} {
                lappend held $token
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

    # Hookup of each unit
    # Live units take their gates from the row lines and land their stub on their segment's track. Dummies tie
    # M1's gate to its source, M2's gate to its drain, and the drain stub to the metal5 row of vss.
    for {set row 0} {$row < $size} {incr row} {
        for {set column 0} {$column < $size} {incr column} {
            set x [expr {$column * $pitch_x}]
            set y [expr {($size - 1 - $row) * $pitch_y}]
            set c [expr {$x + $centre}]
            set token [string map {sp dump} [lindex $grid $row $column]]
            if {$token eq "dm"} {
                rect m1 [expr {$c + 5.23}] [expr {$y + $m1_y + 3.5}] [expr {$c + 5.53}] [expr {$y + $m1_y + 3.955}]
                rect m1 [expr {$c + 2.23}] [expr {$y + $m2_y + 4.75}] [expr {$c + 2.53}] [expr {$y + $m2_y + 5.205}]
                rect m5 [expr {$x + $riser_x - 0.25}] [expr {$y + 0.5}] [expr {$x + $riser_x + 0.25}] [expr {$y + $stub_y}]
                continue
            }
            lassign [span $vbn_line $y] low high
            via via1 [expr {$c - 3.2}] [expr {$low + 0.05}] [expr {$c - 2.2}] [expr {$high - 0.05}]
            via via1 [expr {$c + 2.2}] [expr {$low + 0.05}] [expr {$c + 3.2}] [expr {$high - 0.05}]
            lassign [span $vcn_line $y] low high
            via via1 [expr {$c - 1.0}] [expr {$low + 0.05}] [expr {$c + 1.0}] [expr {$high - 0.05}]
            via_at via4 [dict get $track_of $column $token] [expr {$y + $stub_y}]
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
    set grid [read_table $table $size $segments]
    file mkdir $folder
    cd $folder
    file delete -force unit_sink_m1.mag unit_sink_m2.mag unit_sink.mag unit_array.mag unit_array.gds
    draw_unit
    draw_array $grid
    foreach cell {unit_sink_m1 unit_sink_m2 unit_sink unit_array} {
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
