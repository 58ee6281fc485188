source [file join [file dirname [file normalize [info script]]] gds.tcl]

namespace eval rules {
    # Drawing layers of the kit's rule deck (layers_def.drc)
    variable layers {
        activ       1/0
        nsd_block   7/21
        metal1      8/0
        metal2      10/0
        psd         14/0
        ind         27/0
        metal3      30/0
        nwell       31/0
        pwell_block 46/21
        metal4      50/0
        digisub     60/0
        metal5      67/0
        topmetal2   134/0
    }

    # Wide-line spaces from sg13g2_tech_default.json: rule, layer, width it must exceed (um), parallel run it
    # must exceed (um), space (um), and a layer whose shapes never count as wide.
    variable wide_rules {
        {M1.e   metal1    0.3  1.0  0.22 {}}
        {M1.f   metal1    10.0 10.0 0.6  {}}
        {M2.e   metal2    0.39 1.0  0.24 {}}
        {M2.f   metal2    10.0 10.0 0.6  {}}
        {M3.e   metal3    0.39 1.0  0.24 {}}
        {M3.f   metal3    10.0 10.0 0.6  {}}
        {M4.e   metal4    0.39 1.0  0.24 {}}
        {M4.f   metal4    10.0 10.0 0.6  {}}
        {M5.e   metal5    0.39 1.0  0.24 {}}
        {M5.f   metal5    10.0 10.0 0.6  {}}
        {TM2.bR topmetal2 5.0  50.0 5.0  ind}
    }

    variable lu_b_limit 20.0                ;# um
    variable lu_b_tolerance 0.005           ;# um
    variable tile_um 8.0                    ;# edge of the tiles and bins
    variable tile 8000                      ;# the same in database units, set by check
}

proc rules::Fail {caller message} {
    return -level 2 -code error -errorcode [list RULES $caller] "rules::$caller: $message"
}

# Length in um to database units, which must land on the grid
proc rules::Units {length um_per_unit} {
    set units [expr {$length / $um_per_unit}]
    set rounded [expr {entier(round($units))}]
    if {abs($units - $rounded) > 1e-6 * max(1.0, abs($units))} {
        Fail Units "$length um is off the database grid of $um_per_unit um"
    }
    return $rounded
}

# BOOLEAN OPERATIONS
# Regions are lists of rectangles {x1 y1 x2 y2} in database units, and may overlap. Every operation returns
# disjoint rectangles. The work is done tile by tile, so that no sweep sees more than its neighbourhood.
proc rules::merge {rects} {
    Boolean or $rects {}
}

proc rules::and {a b} {
    Boolean and $a $b
}

proc rules::not {a b} {
    Boolean not $a $b
}

proc rules::grow {rects amount} {
    set out {}
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        lappend out [list [expr {$x1 - $amount}] [expr {$y1 - $amount}] \
                         [expr {$x2 + $amount}] [expr {$y2 + $amount}]]
    }
    return $out
}

# Points whose square of half-side amount lies inside the region, as KLayout's sized(-amount)
proc rules::erode {rects amount} {
    if {$amount == 0} {
        return $rects
    }
    if {[llength $rects] == 0} {
        return {}
    }
    lassign [Extent $rects] x1 y1 x2 y2
    set margin [expr {2 * $amount + 1}]
    set frame [list [expr {$x1 - $margin}] [expr {$y1 - $margin}] [expr {$x2 + $margin}] [expr {$y2 + $margin}]]
    set outside [not [list $frame] $rects]
    not $rects [grow $outside $amount]
}

proc rules::Extent {rects} {
    lassign [lindex $rects 0] left bottom right top
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        if {$x1 < $left} {set left $x1}
        if {$y1 < $bottom} {set bottom $y1}
        if {$x2 > $right} {set right $x2}
        if {$y2 > $top} {set top $y2}
    }
    list $left $bottom $right $top
}

proc rules::area {rects} {
    set sum 0
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        incr sum [expr {($x2 - $x1) * ($y2 - $y1)}]
    }
    return $sum
}

proc rules::Boolean {operation a b} {
    variable tile
    set keys [dict create]
    foreach side {0 1} rects [list $a $b] {
        foreach rect $rects {
            lassign $rect x1 y1 x2 y2
            if {$x1 >= $x2 || $y1 >= $y2} {
                continue
            }
            set i1 [expr {$x1 / $tile}]
            set i2 [expr {($x2 - 1) / $tile}]
            set j1 [expr {$y1 / $tile}]
            set j2 [expr {($y2 - 1) / $tile}]
            if {$i1 == $i2 && $j1 == $j2} {
                lappend bins($side,$i1,$j1) $rect
                dict set keys $i1,$j1 1
                continue
            }
            for {set i $i1} {$i <= $i2} {incr i} {
                set left [expr {max($x1, $i * $tile)}]
                set right [expr {min($x2, ($i + 1) * $tile)}]
                for {set j $j1} {$j <= $j2} {incr j} {
                    lappend bins($side,$i,$j) [list $left [expr {max($y1, $j * $tile)}] \
                                                   $right [expr {min($y2, ($j + 1) * $tile)}]]
                    dict set keys $i,$j 1
                }
            }
        }
    }

    set out {}
    foreach key [dict keys $keys] {
        set first [expr {[info exists bins(0,$key)] ? $bins(0,$key) : {}}]
        set second [expr {[info exists bins(1,$key)] ? $bins(1,$key) : {}}]
        switch -- $operation {
            or {
                if {[llength $first] + [llength $second] == 1} {
                    lappend out {*}$first {*}$second
                    continue
                }
            }
            and {
                if {[llength $first] == 0 || [llength $second] == 0} {
                    continue
                }
            }
            not {
                if {[llength $first] == 0} {
                    continue
                }
                if {[llength $first] == 1 && [llength $second] == 0} {
                    lappend out {*}$first
                    continue
                }
            }
        }
        lappend out {*}[Sweep $operation $first $second]
    }
    Coalesce $out
}

# Joins rectangles that continue each other exactly, first along y, then along x
proc rules::Coalesce {rects} {
    foreach {low high key} {1 3 {0 2} 0 2 {1 3}} {
        set groups [dict create]
        foreach rect $rects {
            dict lappend groups "[lindex $rect [lindex $key 0]] [lindex $rect [lindex $key 1]]" $rect
        }
        set rects {}
        dict for {- group} $groups {
            set current {}
            foreach rect [lsort -integer -index $low $group] {
                if {[llength $current] && [lindex $current $high] == [lindex $rect $low]} {
                    lset current $high [lindex $rect $high]
                } else {
                    if {[llength $current]} {
                        lappend rects $current
                    }
                    set current $rect
                }
            }
            lappend rects $current
        }
    }
    return $rects
}

# One tile: walk up through the distinct y values and combine the coverage of both sides along x.
proc rules::Sweep {operation a b} {
    set starts [dict create]
    set ys {}
    foreach side {0 1} rects [list $a $b] {
        foreach rect $rects {
            lassign $rect x1 y1 x2 y2
            dict lappend starts $y1 [list $x1 $x2 $y2 $side]
            lappend ys $y1 $y2
        }
    }
    set ys [lsort -integer -unique $ys]

    set active {}
    set open [dict create]
    set out {}
    foreach y $ys {
        set kept {}
        foreach item $active {
            if {[lindex $item 2] > $y} {
                lappend kept $item
            }
        }
        set active $kept
        if {[dict exists $starts $y]} {
            lappend active {*}[dict get $starts $y]
        }

        # intervals of this slab
        set events {}
        foreach item $active {
            lassign $item x1 x2 - side
            lappend events [list $x1 $side 1] [list $x2 $side -1]
        }
        set events [lsort -integer -index 0 $events]
        set intervals {}
        set count(0) 0
        set count(1) 0
        set inside 0
        set total [llength $events]
        set k 0
        while {$k < $total} {
            set x [lindex $events $k 0]
            while {$k < $total && [lindex $events $k 0] == $x} {
                lassign [lindex $events $k] - side step
                incr count($side) $step
                incr k
            }
            switch -- $operation {
                or {set now [expr {$count(0) > 0 || $count(1) > 0}]}
                and {set now [expr {$count(0) > 0 && $count(1) > 0}]}
                not {set now [expr {$count(0) > 0 && $count(1) == 0}]}
            }
            if {$now != $inside} {
                lappend intervals $x
                set inside $now
            }
        }

        # strips that continue, end or start here
        set next [dict create]
        foreach {left right} $intervals {
            set key "$left $right"
            dict set next $key [expr {[dict exists $open $key] ? [dict get $open $key] : $y}]
        }
        dict for {key start} $open {
            if {![dict exists $next $key]} {
                lassign $key left right
                lappend out [list $left $start $right $y]
            }
        }
        set open $next
    }
    return $out
}

# EDGES
# Boundary edges of disjoint rectangles whose outside faces up (top) or down (bottom), each as {y x1 x2} and
# joined along its line, so a run is never cut at a tile edge.
proc rules::Edges {rects side} {
    variable tile
    if {$side eq "top"} {
        set own 3
        set other 1
    } else {
        set own 1
        set other 3
    }
    foreach rect $rects {
        set y [lindex $rect $other]
        lassign $rect x1 - x2
        for {set i [expr {$x1 / $tile}]} {$i <= ($x2 - 1) / $tile} {incr i} {
            lappend neighbours($y,$i) [list $x1 $x2]
        }
    }

    set lines [dict create]
    foreach rect $rects {
        set y [lindex $rect $own]
        lassign $rect x1 - x2
        set covers {}
        for {set i [expr {$x1 / $tile}]} {$i <= ($x2 - 1) / $tile} {incr i} {
            if {[info exists neighbours($y,$i)]} {
                lappend covers {*}$neighbours($y,$i)
            }
        }
        foreach {left right} [Subtract $x1 $x2 $covers] {
            dict lappend lines $y [list $left $right]
        }
    }

    set edges {}
    dict for {y pieces} $lines {
        set current {}
        foreach piece [lsort -integer -index 0 $pieces] {
            lassign $piece left right
            if {[llength $current] && [lindex $current 2] >= $left} {
                lset current 2 [expr {max($right, [lindex $current 2])}]
            } else {
                if {[llength $current]} {
                    lappend edges $current
                }
                set current [list $y $left $right]
            }
        }
        lappend edges $current
    }
    return $edges
}

# Parts of the interval from low to high that no cover {x1 x2} reaches, as a flat list of bounds
proc rules::Subtract {low high covers} {
    set out {}
    set position $low
    foreach cover [lsort -integer -index 0 $covers] {
        lassign $cover x1 x2
        if {$x2 <= $position || $x1 >= $high} {
            continue
        }
        if {$x1 > $position} {
            lappend out $position $x1
        }
        set position [expr {max($position, $x2)}]
        if {$position >= $high} {
            break
        }
    }
    if {$position < $high} {
        lappend out $position $high
    }
    return $out
}

# Bins of a list of items by their boxes, for look-ups near a place
proc rules::Index {arrayName boxes} {
    upvar 1 $arrayName bins
    variable tile
    set number 0
    foreach box $boxes {
        lassign $box x1 y1 x2 y2
        for {set i [expr {$x1 / $tile}]} {$i <= $x2 / $tile} {incr i} {
            for {set j [expr {$y1 / $tile}]} {$j <= $y2 / $tile} {incr j} {
                lappend bins($i,$j) $number
            }
        }
        incr number
    }
}

proc rules::Near {arrayName x1 y1 x2 y2} {
    upvar 1 $arrayName bins
    variable tile
    set found [dict create]
    for {set i [expr {int(floor($x1 / double($tile)))}]} {$i <= int(floor($x2 / double($tile)))} {incr i} {
        for {set j [expr {int(floor($y1 / double($tile)))}]} {$j <= int(floor($y2 / double($tile)))} {incr j} {
            if {[info exists bins($i,$j)]} {
                foreach number $bins($i,$j) {
                    dict set found $number 1
                }
            }
        }
    }
    dict keys $found
}

# WIDE-LINE SPACE
# The check runs four times, with the layout turned so that the space under test always lies above the wide
# edge. Frames map {x1 y1 x2 y2} forward and back.
proc rules::Turn {frame rects} {
    set out {}
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        switch -- $frame {
            up {lappend out $rect}
            down {lappend out [list $x1 [expr {-$y2}] $x2 [expr {-$y1}]]}
            right {lappend out [list $y1 $x1 $y2 $x2]}
            left {lappend out [list $y1 [expr {-$x2}] $y2 [expr {-$x1}]]}
            left_back {lappend out [list [expr {-$y2}] $x1 [expr {-$y1}] $x2]}
        }
    }
    return $out
}

# Spaces above a wide edge and below a facing metal edge, closer than space over a run longer than run.
# As in the kit's deck, the space is taken from the edge of the wide part even where narrow metal (a contact
# pad of exactly the width, say) sticks out of it, and metal between the two edges shields nothing.
proc rules::SpaceAbove {metal wide space run} {
    set tops [Edges $wide top]
    set bottoms [Edges $metal bottom]
    set boxes {}
    foreach edge $bottoms {
        lassign $edge y x1 x2
        lappend boxes [list $x1 $y $x2 $y]
    }
    Index bins $boxes

    set gaps {}
    foreach edge $tops {
        lassign $edge bottom low high
        foreach number [Near bins $low [expr {$bottom + 1}] $high [expr {$bottom + $space - 1}]] {
            lassign [lindex $bottoms $number] top x1 x2
            set gap [expr {$top - $bottom}]
            set left [expr {max($low, $x1)}]
            set right [expr {min($high, $x2)}]
            if {$gap > 0 && $gap < $space && $right - $left > $run} {
                lappend gaps [list $left $bottom $right $top]
            }
        }
    }
    return $gaps
}

# Spaces narrower than space over a run longer than run between a wide line and any metal, both in database
# units, as {x1 y1 x2 y2 gap length} with the place of the space. Both lines of a wide pair report the same
# space, which is kept once.
# The kit's deck runs a shielded separation of the metal against its own wide part. There the edges of a
# second wide line, or of the same polygon across a notch, shield the space from the first, so the deck
# misses those spaces. We judge every facing pair and so flag everything the deck flags, and those as well.
proc rules::wide_space {metal wide space run} {
    set found [dict create]
    if {[llength $metal] == 0 || [llength $wide] == 0} {
        return {}
    }
    foreach frame {up down right left} {
        set back [expr {$frame eq "left" ? "left_back" : $frame}]
        foreach gap [SpaceAbove [Turn $frame $metal] [Turn $frame $wide] $space $run] {
            lassign $gap x1 y1 x2 y2
            set place [lindex [Turn $back [list $gap]] 0]
            dict set found $place [list {*}$place [expr {$y2 - $y1}] [expr {$x2 - $x1}]]
        }
    }
    dict values $found
}

# LATCH-UP
# Groups of rectangles that share a stretch of edge or overlap
proc rules::Areas {rects} {
    set count [llength $rects]
    for {set k 0} {$k < $count} {incr k} {
        set parent($k) $k
    }
    Index bins $rects
    set number 0
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        foreach other [Near bins $x1 $y1 $x2 $y2] {
            if {$other <= $number} {
                continue
            }
            lassign [lindex $rects $other] u1 v1 u2 v2
            set overlap_x [expr {min($x2, $u2) - max($x1, $u1)}]
            set overlap_y [expr {min($y2, $v2) - max($y1, $v1)}]
            if {($overlap_x > 0 && $overlap_y >= 0) || ($overlap_x >= 0 && $overlap_y > 0)} {
                set a [Root parent $number]
                set b [Root parent $other]
                if {$a != $b} {
                    set parent($a) $b
                }
            }
        }
        incr number
    }
    set groups [dict create]
    for {set k 0} {$k < $count} {incr k} {
        dict lappend groups [Root parent $k] $k
    }
    dict values $groups
}

proc rules::Root {arrayName k} {
    upvar 1 $arrayName parent
    while {$parent($k) != $k} {
        set parent($k) $parent($parent($k))
        set k $parent($k)
    }
    return $k
}

proc rules::Distance {x y rect} {
    lassign $rect x1 y1 x2 y2
    set dx [expr {$x < $x1 ? $x1 - $x : ($x > $x2 ? $x - $x2 : 0)}]
    set dy [expr {$y < $y1 ? $y1 - $y : ($y > $y2 ? $y - $y2 : 0)}]
    expr {hypot($dx, $dy)}
}

# Nearest tie to a point, searched outward ring by ring of bins until no farther bin can hold a nearer one
proc rules::Nearest {arrayName ties limits x y} {
    upvar 1 $arrayName bins
    variable tile
    lassign $limits i_low j_low i_high j_high
    set i0 [expr {int(floor($x / double($tile)))}]
    set j0 [expr {int(floor($y / double($tile)))}]
    set last [expr {max($i0 - $i_low, $i_high - $i0, $j0 - $j_low, $j_high - $j0)}]
    set best Inf
    for {set ring 0} {$ring <= $last} {incr ring} {
        for {set i [expr {$i0 - $ring}]} {$i <= $i0 + $ring} {incr i} {
            set step [expr {abs($i - $i0) == $ring ? 1 : 2 * $ring}]
            for {set j [expr {$j0 - $ring}]} {$j <= $j0 + $ring} {incr j $step} {
                if {[info exists bins($i,$j)]} {
                    foreach number $bins($i,$j) {
                        set distance [Distance $x $y [lindex $ties $number]]
                        if {$distance < $best} {
                            set best $distance
                        }
                    }
                }
            }
        }
        set reach [expr {min($x - ($i0 - $ring) * $tile, ($i0 + $ring + 1) * $tile - $x,
                             $y - ($j0 - $ring) * $tile, ($j0 + $ring + 1) * $tile - $y)}]
        if {$best <= $reach} {
            break
        }
    }
    return $best
}

# Worst distance from any point of each N+ area to the nearest tie, as {x y distance} per area, in database
# units. The kit's deck flags only an N+ area that does not touch the ties sized by 20 um (in octagon steps)
# at all, so a long strip whose near end is tied passes there. We measure every point, Euclidean.
# Branch and bound over boxes: a box is bounded below by its worst corner or centre, and above by the
# farthest corner from the best single tie, because distance to a rectangle is convex. Boxes are split until
# the bounds meet within the tolerance or the box can change neither the worst figure nor the verdict. An
# area whose upper bound passes the limit is a violation, so one within the tolerance of the limit is flagged.
proc rules::lu_b {nplus ties limit tolerance} {
    variable tile
    set ties [Coalesce [merge $ties]]
    set nplus [Coalesce [merge $nplus]]
    set result [dict create areas 0 worst 0.0 worst_at {} violations {}]
    if {[llength $nplus] == 0} {
        return $result
    }
    set groups [Areas $nplus]
    dict set result areas [llength $groups]
    if {[llength $ties] == 0} {
        foreach group $groups {
            lassign [lindex $nplus [lindex $group 0]] x1 y1
            dict lappend result violations [list $x1 $y1 Inf]
        }
        dict set result worst Inf
        dict set result worst_at [lrange [lindex $nplus 0] 0 1]
        return $result
    }
    Index bins $ties
    lassign [Extent $ties] x1 y1 x2 y2
    set limits [list [expr {$x1 / $tile}] [expr {$y1 / $tile}] [expr {$x2 / $tile}] [expr {$y2 / $tile}]]

    set worst -1.0
    set worst_at {}
    foreach group $groups {
        set best -1.0
        set best_at {}
        set ceiling 0.0
        set stack {}
        foreach number $group {
            lappend stack [lindex $nplus $number]
        }
        while {[llength $stack]} {
            lassign [lindex $stack end] x1 y1 x2 y2
            set stack [lrange $stack 0 end-1]

            # bounds of this box
            set cx [expr {($x1 + $x2) / 2.0}]
            set cy [expr {($y1 + $y2) / 2.0}]
            set half [expr {hypot($x2 - $x1, $y2 - $y1) / 2.0}]
            set centre [Nearest bins $ties $limits $cx $cy]
            set reach [expr {$centre + $half}]
            set corners [list $x1 $y1 $x2 $y1 $x1 $y2 $x2 $y2]
            set low $centre
            set low_at [list $cx $cy]
            foreach {x y} $corners {
                set nearest($x,$y) Inf
            }
            set high $reach
            foreach number [Near bins [expr {$x1 - $reach}] [expr {$y1 - $reach}] \
                                [expr {$x2 + $reach}] [expr {$y2 + $reach}]] {
                set tie [lindex $ties $number]
                set farthest 0.0
                foreach {x y} $corners {
                    set distance [Distance $x $y $tie]
                    if {$distance < $nearest($x,$y)} {
                        set nearest($x,$y) $distance
                    }
                    if {$distance > $farthest} {
                        set farthest $distance
                    }
                }
                if {$farthest < $high} {
                    set high $farthest
                }
            }
            foreach {x y} $corners {
                if {$nearest($x,$y) > $low} {
                    set low $nearest($x,$y)
                    set low_at [list $x $y]
                }
            }
            array unset nearest

            if {$low > $best} {
                set best $low
                set best_at $low_at
            }
            if {$high <= $best + $tolerance
                || ($high <= max($worst, $best) + $tolerance && ($high <= $limit || $best > $limit))} {
                set ceiling [expr {max($ceiling, $high)}]
                continue
            }

            # split across the long side, or in four when near square
            set width [expr {$x2 - $x1}]
            set height [expr {$y2 - $y1}]
            if {$width > 2 * $height} {
                set xm [expr {$x1 + $width / 2.0}]
                lappend stack [list $x1 $y1 $xm $y2] [list $xm $y1 $x2 $y2]
            } elseif {$height > 2 * $width} {
                set ym [expr {$y1 + $height / 2.0}]
                lappend stack [list $x1 $y1 $x2 $ym] [list $x1 $ym $x2 $y2]
            } else {
                set xm [expr {$x1 + $width / 2.0}]
                set ym [expr {$y1 + $height / 2.0}]
                lappend stack [list $x1 $y1 $xm $ym] [list $xm $y1 $x2 $ym] \
                    [list $x1 $ym $xm $y2] [list $xm $ym $x2 $y2]
            }
        }
        if {$ceiling > $limit} {
            dict lappend result violations [list {*}$best_at $best]
        }
        if {$best > $worst} {
            set worst $best
            set worst_at $best_at
        }
    }
    dict set result worst $worst
    dict set result worst_at $worst_at
    return $result
}

# WHOLE LAYOUT
# Derived layers follow the kit's deck. N+ active is Activ outside pSD and nSD:block, a tie is Activ under pSD,
# and both count only in PWell, which is everywhere outside NWell, PWell:block and the 1 nm rim of DigiSub.
proc rules::check {path {top ""}} {
    variable layers
    variable wide_rules
    variable lu_b_limit
    variable lu_b_tolerance
    variable tile_um
    variable tile

    set library [gds::read $path]
    if {$top eq ""} {
        set top [gds::top_cell $library]
    }
    set scale [dict get $library um_per_unit]
    set tile [Units $tile_um $scale]
    set flat [gds::flatten $library $top [dict values $layers]]
    set shapes [dict create]
    dict for {name key} $layers {
        set $name [dict get $flat $key]
        dict set shapes $name [llength [dict get $flat $key]]
    }

    # derived layers
    set rim [not $digisub [erode $digisub [expr {max(1, entier(round(0.001 / $scale)))}]]]
    set no_pwell [concat $nwell $pwell_block $rim]
    set nplus [not $activ [concat $psd $nsd_block $no_pwell]]
    set ties [not [and $activ $psd] $no_pwell]

    set latchup [lu_b $nplus $ties [Units $lu_b_limit $scale] [expr {$lu_b_tolerance / $scale}]]
    set worst [dict get $latchup worst]
    if {$worst ne "Inf"} {
        set worst [expr {$worst * $scale}]
    }
    set violations {}
    foreach violation [dict get $latchup violations] {
        lassign $violation x y distance
        if {$distance ne "Inf"} {
            set distance [expr {$distance * $scale}]
        }
        lappend violations [list $lu_b_limit [expr {$x * $scale}] [expr {$y * $scale}] $distance]
    }
    set worst_at {}
    foreach coordinate [dict get $latchup worst_at] {
        lappend worst_at [expr {$coordinate * $scale}]
    }
    set result [dict create top $top shapes $shapes nplus_areas [dict get $latchup areas] \
                    tie_areas [llength [Areas [merge $ties]]] lu_b_worst $worst lu_b_worst_at $worst_at \
                    lu_b_violations $violations]

    # Each layer is eroded in steps of rising width, which gives the same region as one erosion and is
    # much faster for the 10 um rules.
    set spaces {}
    set rules_of [dict create]
    foreach rule [lsort -real -index 2 $wide_rules] {
        dict lappend rules_of [lindex $rule 1] $rule
    }
    dict for {layer rules} $rules_of {
        set metal [merge [set $layer]]
        set not_wide [lindex $rules 0 5]
        set core [expr {$not_wide eq "" ? $metal : [not $metal [set $not_wide]]}]
        set eroded 0
        foreach rule $rules {
            lassign $rule name - width run space
            set half [Units [expr {$width / 2.0}] $scale]
            set core [erode $core [expr {$half - $eroded}]]
            set eroded $half
            set wide [merge [grow $core $half]]
            set found [wide_space $metal $wide [Units $space $scale] [Units $run $scale]]
            foreach violation $found {
                lassign $violation x1 y1 x2 y2 gap length
                lappend spaces [list $name $layer [expr {$x1 * $scale}] [expr {$y1 * $scale}] \
                                    [expr {$x2 * $scale}] [expr {$y2 * $scale}] [expr {$gap * $scale}] \
                                    $space [expr {$length * $scale}]]
            }
        }
    }
    dict set result wide_space_violations $spaces
    return $result
}
