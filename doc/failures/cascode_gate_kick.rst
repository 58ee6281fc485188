Switching segments kicked the cascode gate line
===============================================

The first whole-circuit run of the codes bench at tt (`signoff sim signoff/astutesink.toml codes --corner tt`) missed
its row by far: 4.45 LSB at code 223, against 1 LSB. Code
255 read 994 uA right after code 0 and 1007 uA at the end of the run, and the ramp showed the same sag for about
1 us after each jump of its quarter-ramps.

Cause: the switch gates swung from 0 V to avdd. A segment steered to dump left its seg node at about 2.1 V (the gate
at avdd less one Vgs), and a segment steered to out took the output voltage (1.46 V with out at 1.5 V). A copy of the codes deck that also saved vcn and vbn showed what happened. When every
segment changed over, the 0.65 V step on the seg nodes coupled through the gate-drain capacitance of the 256 cascode
devices into vcn, which fell by 66 mV. vcn is held only by the diode-connected M5 at 4 uA, so it recovered with a time
constant near 0.6 us, and meanwhile every M1 lost a quarter of its drain voltage. vbn moved by 1.2 mV only.

In a scratch deck of ref_bias and the array with the segment nodes stepped by 0.65 V, making M5 and its branch 20
times stronger still left 0.3 % of full scale 70 ns after the step, for about 260 uW more from avdd, so the cause was
taken away instead.

Fix: the switch gates now swing from 0 V to a rail vsw that ref_bias generates with a replica of the switch at the
current density of a 64 uA segment, stacked on a diode. vsw was 1.63 V (ff_hot) to 1.98 V (ss_cold) in the scratch deck that sized it. An on switch
then works as a second cascode, so its seg node sits at about 0.8 V whether the segment goes to out or to dump, and
the step on the seg nodes of a 16-unit segment falls from 0.65 V to about 0.05 V. The driver's output stage became two
inverters on vsw. Because neither gate can rise above vsw, the seg node stays below about 1.2 V during a handover, so
an overlap of the two switches drives only a small charge backwards into out (the overlap_charge row). The codes bench read 0.39 LSB at tt afterwards, and the
compliance bench 0.02 LSB instead of 0.11 LSB (both `signoff sim ... --corner tt`).
