Settling run stalled on a logic node at sf, -40 C
=================================================

The first crossings run stopped the settling bench at sf, -40 C, avdd 3.0 V, dvdd 1.08 V with "Timestep too small" at
4.40 us, the clock edge that takes the code from 255 back to 0, on the inverter node after decoder output t8 inside
dac_logic. A 2 ns step limit moved the stall to the same edge at avdd 3.6 V, while a 1 ns limit, a looser absolute
current tolerance or 2 fF on each logic net each let both runs finish with the same settling times (133 ns).

Cause: the synthesised logic netlist had no wire load at all, so its inner nodes held only the gate capacitance of the
next cell, and at the slow-NMOS cold corner the switching inverter left ngspice without a step that converged.

Fix: the converter from the synthesised Verilog adds 2 fF for the local route of every net of dac_logic, and
astutesink loads each decoder line with 10 fF for its route to the drivers. The settling bench then finished at both
supplies at sf, -40 C, at fs, -40 C, and at ss_cold (133 to 135 ns, `signoff sim` of the crossings and main
configurations).
