dvdd fed from avdd while it is unpowered
========================================

With avdd and the reference up and dvdd unpowered behind 1 Mohm and 2 nF (a regulator that is off, beside the logic's
decoupling), dvdd climbed at about 6 mV/us and reached 0.36 V 50 us after avdd at tt, still rising (run F4, the
startup deck's dvdd_unpowered order on the ref_bias of commit 7fd7445). The startup bench drove dvdd from a source at
0 V, so it could not see this.

Cause: M8 copied the bias mirror's input, which carries the keep-alive and the start current as soon as avdd is up.
That current went into vsw and through the switch replica MS into sref. With dvdd absent the start-up flag holds the
gate line at 0 V, so M9 sank nothing, and the LV follower MF, whose gate vcn was already near 0.9 V, conducted from
sref backwards into its drain, dvdd.

Fix: M8 now copies vbn through its own mirror (the note on the follower starved by the keep-alive), so it carries
nothing while the gate line is held, and no current from avdd reaches vsw or sref before dvdd is present and the flag
has let the gate line go. In the same deck dvdd stays below 0.11 mV at every corner (runs F4 and F5), and the row
dvdd_backfeed bounds it at 0.1 V at every corner.

That alone broke the start-up. The switch rail then rose with the gate line instead of ahead of it, so every segment
node sat at 0 V while the units started to conduct, each unit's M1 came up in triode, and its channel charge went back
onto the gate line once the switches opened. At ss_cold vbn overshot by 9 mV and the out current peaked at 1.126
times final, over the 1.1 of startup_peak (run F4). The rail now has a start current of its own: MKB, under a weak
comparator on vbn (MV1 against the long PMOS MV2), feeds M8's mirror while the gate line is below about a third of the
low range's level, and MKS, whose gate is dvdd, lets it flow only with dvdd present. vsw stands at 1.77 V before the
first unit conducts at ss_cold, vq falls at 6.4 us, and the out current rises with no overshoot (peak 1.000 at tt and
ss_cold, start-up 13.2 and 13.1 us, run F5). Once vbn is up, MKB is off and the rail carries only its copy of vbn.
