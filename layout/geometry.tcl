set size 18                ;# units in a row and in a column, dummy ring included

# DEVICES
# w is the width of one finger, as the generator takes it, so M1 is unit_sink's 21u/7u in two fingers.
set m1_size {w 10.5 l 7 nf 2}
set m2_size {w 10 l 2 nf 2}

# UNIT CELL, UM
# The unit is 17.2 um by 25.4 um, origin at its lower left. M1 sits above the substrate tie and M2 above M1, both
# centred on one vertical line.
set pitch_x 17.2
set pitch_y 25.4
set centre 8.6
set m1_y 7.1               ;# origin of the generated M1
set m2_y 18.7              ;# origin of the generated M2
set source_offset 7.38     ;# M1 outer diffusions, the unit's source, either side of the centre
set vbn_line {12.45 12.75} ;# metal2, kept clear of M1's drain
set vcn_line {24.15 24.55} ;# metal2
set stub_y 21.25           ;# drain stub, metal5
set riser_x 11.6           ;# drain riser from metal3 to metal5
set track_first 0.6        ;# segment tracks on metal4
set track_pitch 0.6
set tracks 11
set margin 0.06            ;# metal beyond every via area
set shield {0.3 16.9}      ;# metal3 sheet on vss under the segment tracks, 0.6 um from its neighbours
set shield_top 25.05
set shield_space 0.24      ;# to other metal3, for the wide-line rule

# FRACTIONAL CELL, UM
# The first part of the table takes the left column and the other two share the right column, one above the other,
# each M1 drain on the inner side. The right column's lower device has no gate contact of its own, since its poly
# joins that of the device above.
set fraction_gap 0.4       ;# from the centre to each column's inner diffusion contact
set fraction_stack 0.4     ;# between the diffusions of the right column
set fraction_space 0.6     ;# shield to the cell's metal3, for runs over 10 um
set fraction_drain_y {21.25 20.25 22.25} ;# drain stub of each part, metal5
set fraction_riser 7.6     ;# the first part's drain riser, clear of the tracks

# Rows of the fractional cell's M1s from their finger widths: each origin, the right column's upper device bottom
# and lower device top, and the top of each column's source strap down to the tie. The layout script draws them and
# the vss drop reads the straps.
proc fraction_rows {left upper lower} {
    global m1_y m1_size fraction_stack
    set unit [dict get $m1_size w]
    set y_left [expr {$m1_y + ($unit - $left) / 2.0}]
    set y_upper [expr {$m1_y + ($unit - $upper) / 2.0}]
    set upper_bottom [expr {$y_upper - $upper / 2.0 - 0.095}]
    set lower_top [expr {$upper_bottom - $fraction_stack}]
    set y_lower [expr {$lower_top - $lower / 2.0}]
    dict create y_left $y_left y_upper $y_upper y_lower $y_lower upper_bottom $upper_bottom lower_top $lower_top \
        left_top [expr {$y_left - $left / 2.0 + 0.08}] right_top [expr {$y_lower - $lower / 2.0 + 0.07 + 0.105}]
}

# VSS MESH, UM
set tie_metal {0.2 0.8}    ;# metal1 over the substrate tie
set row_metal {0.1 0.9}    ;# metal5 row
set stack {7.2 12.0}       ;# via1 to via4 and TopVia1 between the tie and the TopMetal1 column, clear of the tracks
set stack_cut {0.35 0.65}  ;# via1 to via4
set top_cut {0.15 0.85}    ;# TopVia1
set topmetal {1.0 16.2}    ;# TopMetal1 column
set bar {-12.0 0.5}        ;# TopMetal1 bar under the array
