Shield sheets too close once the unit grew
==========================================

With the doubled M1 the unit cell grew from 13.2 um by 22.4 um to 17.2 um by 25.4 um, and the metal3 sheets that
shield the gate lines from the segment tracks grew with it. The first draft of the larger array kept the 0.24 um
space between neighbouring sheets, and `make rules` (the project's own wide-line space check) flagged the space rule
for wide metal3 lines (M3.f), which the larger sheets now fell under.

Cause: the space that a metal3 line needs grows with its width and length, and the old space was only right for the
narrower sheets of the smaller cell.

Fix: each sheet keeps 0.6 um from its neighbours and from the fractional cell's metal3 (layout/geometry.tcl). The
drawn array is DRC and LVS clean in run S8, and `make rules` reported no violation in run C8.
