Segment lines ahead of the range hold
=====================================

Run W1 wrote code 255 with the low range at the first edge after reset and stopped the clock. At ff_hot t1 rose to
0.95 V and b3 to 1.11 V for about half a nanosecond, and out reached 57.5 uA. The range_edge deck on the logic of
commit 1c36514 gave the same at ff_hot (run J1): b3 at 1.111 V, 0.842 of dvdd, 0.45 ns after the edge, and out at
58.5 uA.

Cause: the hold was rng xor ack, so it rose only after the range flip-flop had switched, while the code flip-flops
loaded on the same edge drove the decoder. The lines of the new code reached the drivers before the hold did. The
order of two paths from one edge is a race, which each netlist and corner settles its own way.

Fix: the hold is also taken from the range input, (range xor ack) or (rng xor ack). It is asserted as soon as the
new range reaches the input, before the edge, and stays asserted through that edge, because neither range nor ack
moves there. ack alone still releases it, with or without a clock. The last gate of every line is a block that
synthesis keeps apart (segment_hold), so the input's term reaches each line through one AND gate and no remapping of
the decoder can bypass it. The range_edge deck then read at most 0.00115 of dvdd on any line at the four corners,
and out at most 0.033 uA (run J3).

The range input now acts on the segments before the edge that loads it, and a range input changed after it was
loaded holds every segment at dump until it returns. After the edge it must stay until rng has reached the hold,
0.81 ns after the clock pin at the slow corner of the flow (run J6).
