astutesink datasheet
====================

astutesink is an 8-bit current-steering sink DAC for IHP SG13G2 that sets the excitation current of RTD and bridge
sensors. Its out pin sinks 0 to 1.02 mA in 4 uA steps while it sits anywhere from 0.8 V to 2.7 V, and the full scale
is 102 times the reference current that enters the iref pin (10 uA nominal). The analog core runs on sg13_hv devices
from avdd, the input register and decoder on sg13g2_stdcell from dvdd.

How it works
------------

Every unit source is a low-swing cascode mirror: a bottom device M1 (15 um by 5 um) under a cascode M2 (20 um by 2 um)
that carries 4 uA. The bias generator sets the cascode gate vcn with a diode-connected replica over a triode device,
so that every bottom device sits at about 1.5 VDSat (1.46 at tt), and the reference branch is a 5-finger replica of
the 2-finger unit stack. The array of 18 by 18 units holds 255 active units in a common-centroid assignment, the
spare unit and a ring of dummies.

The four MSBs of the code drive fifteen thermometer segments of 16 units and the four LSBs drive binary segments of
8, 4, 2 and 1 units. Each segment is steered to out or to dump by an NMOS pair whose gates swing from 0 V to vsw, a
rail that sets the segment node just above what the unit stack needs, so the switch adds a third stacked device and
the output resistance of a segment is far above that of its units. A segment that is off sinks its current into dump,
which is tied to avdd, so the reference stack and the array always carry the same current.

At power-up vcn and vsw come up with avdd. A start-up flag holds the reference node at 0 V until vcn has passed about
0.6 V and dvdd is present, so the out current rises to full scale without overshoot in every order of supplies and
reference.

Block diagram
-------------

::

   code[7:0], clk, rst_n
      |
    dac_logic (dvdd) ---- t[15:1], b[3:0] ----> ls_driver x19 (dvdd to vsw)
    input register, 4-to-15 decoder                  | on, onb (0 V to vsw)
                                                     v
    iref --> ref_bias --- vbn, vcn ---> unit_array ---> steer_pair x19 ---> out
                |                       18x18 units     segment nodes   \---> dump
                +-- vsw (switch rail)   + dummy ring    spare unit ----------^

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Type
     - Range
     - Function
   * - avdd
     - supply
     - 3.0 to 3.6 V
     - bias generator, drivers
   * - dvdd
     - supply
     - 1.08 to 1.32 V
     - logic, driver inputs, the follower that sets the segment node level
   * - vss
     - ground
     - 0 V
     - one ground for both domains and the substrate
   * - iref
     - analog input
     - 10 uA into the pin
     - sets the full scale, 102 times the current that enters
   * - out
     - analog output
     - 0.8 to 2.7 V
     - sinks 16 T + B units of 4 uA
   * - dump
     - analog
     - tied to avdd
     - takes the current of the segments that are off and of the spare unit
   * - clk
     - logic input
     - 10 MHz
     - loads the code on its rising edge
   * - rst_n
     - logic input
     - active low, asynchronous
     - clears the register, so every segment goes to dump
   * - code[7:0]
     - logic input
     - code[7] is the MSB
     - T = code[7:4], B = code[3:0]

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Range
   * - avdd
     - 3.0 to 3.6 V
   * - dvdd
     - 1.08 to 1.32 V
   * - Junction temperature
     - -40 to 125 C
   * - Reference current
     - 10 uA, from a source of 10 Mohm or more
   * - out
     - 0.8 to 2.7 V
   * - Clock
     - 10 MHz
   * - Load in the settling figures
     - 1 kohm to avdd and 20 pF to ground

Every figure below was simulated at four corners: tt (3.3 V, 1.2 V, 27 C), ss_cold (3.0 V, 1.08 V, -40 C, slow
passives), ss_hot (3.0 V, 1.08 V, 125 C, slow passives) and ff_hot (3.6 V, 1.32 V, 125 C, fast passives), and where
the table says so with eight mismatch samples at each corner.

RESULTS_PLACEHOLDER
