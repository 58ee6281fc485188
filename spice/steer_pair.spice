.subckt steer_pair seg out dump on onb vss units=16 w={units*0.75u} l=1u

* Width follows the segment, 0.75 um for each unit, so every segment node runs at the same current density and
* sits at the same level. At 1 um long the node moves by about 15 mV between out at 1.5 V and dump at avdd. A
* quarter unit would need 0.19 um, below the kit's 0.3 um, so f0 keeps the ratio with a longer device (w and l).
XM1 out on seg vss sg13_hv_nmos w={w} l={l} ng=1 m=1
XM2 dump onb seg vss sg13_hv_nmos w={w} l={l} ng=1 m=1

.ends steer_pair
