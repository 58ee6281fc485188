Switch bodies tied to the global ground
=======================================

The first steer_pair had no vss pin and tied both switch bodies to node 0, the simulator's global ground. It
simulated correctly, but the netlist would not match a layout, where the body is the substrate tie of the cell.

Fix: steer_pair has a vss port, and dac_core connects it to the one ground net with the other blocks.
