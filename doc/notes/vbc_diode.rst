vbc diode too weak for its current
==================================

The first vbc diode (pfet_01v8, W = 0.42 um, L = 8 um) needs more than 1.8 V of VSG for 2 uA, so its leg
pulled vbc to 46 mV and left 0.64 V across every unit source (an operating point of the core at tt in a scratch deck of the
committed netlists, schematic). The unit still
worked, but the headroom for the cascode and switch at out = 1.0 V was gone at ss_cold.

The diode was sized from a sweep of VSG at the leg current instead, to W/L = 2/3 at 4 uA, which leaves
0.30 to 0.35 V across the unit source at tt, ss_cold and ff_hot in the same scratch deck.
