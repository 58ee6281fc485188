set size 18                ;# units in a row and in a column, dummy ring included

# UNIT CELL, UM
# The unit is 13.2 um by 22.4 um, origin at its lower left. M1 sits above the substrate tie and M2 above M1, both
# centred on one vertical line.
set pitch_x 13.2
set pitch_y 22.4
set centre 6.6
set m1_y 5.6               ;# origin of the generated M1
set m2_y 15.7              ;# origin of the generated M2
set source_offset 5.38     ;# M1 outer diffusions, the unit's source, either side of the centre
set vbn_line {9.45 9.75}   ;# metal2, kept clear of M2's drain
set vcn_line {21.15 21.55} ;# metal2
set stub_y 18.25           ;# drain stub, metal5
set riser_x 9.6            ;# drain riser from metal3 to metal5
set track_first 0.6        ;# segment tracks on metal4
set track_pitch 0.6
set tracks 9
set margin 0.06            ;# metal beyond every via area
set shield {0.12 13.08}    ;# metal3 sheet on vss under the segment tracks
set shield_top 22.1
set shield_space 0.24      ;# to other metal3, for the wide-line rule

# VSS MESH, UM
set tie_metal {0.2 0.8}    ;# metal1 over the substrate tie
set row_metal {0.1 0.9}    ;# metal5 row
set stack {6.2 11.0}       ;# via1 to via4 and TopVia1 between the tie and the TopMetal1 column
set stack_cut {0.35 0.65}  ;# via1 to via4
set top_cut {0.15 0.85}    ;# TopVia1
set topmetal {1.0 12.2}    ;# TopMetal1 column
set bar {-12.0 0.5}        ;# TopMetal1 bar under the array
