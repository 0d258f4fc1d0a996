Wake into an LED driver that is on
==================================

Symptom
-------
A wake at code 255 into an LED node that a second 51 uA source already held at its working voltage pulled
charge out of that node as the cells joined out. A third wake added to the wake bench after 50 us of
power-down (``signoff sim signoff/mendac.toml wake``, extracted array, schematic bias, switches and dump clamp,
2026-12-20) gave:

========  ==================  =================  ===============
Corner    LED node held at    Charge pulled      Dip of the node
========  ==================  =================  ===============
tt        833 mV              1.50 pC            227 mV
ss_cold   854 mV              1.35 pC            155 mV
ss_hot    844 mV              1.65 pC            229 mV
ff_hot    810 mV              1.68 pC            299 mV
========  ==================  =================  ===============

Cause
-----
In power-down every cell steers to dump, and with no current the 19 cell lines sink to the dump node's rest
level of about 0.16 V. At the wake en_a rose, every cell whose code bit was set joined out at once, and the
line capacitance, about 1.9 pF at code 255, charged from the LED node.

Fix
---
The bias block makes a steering line, steer, on vdda, and every switch takes it at its input NAND in place of
en_a. steer is high only while en_a is high and kick is low, so every cell steers to dump in power-down and
through the kick. Through the kick the array's current flows into the dump clamp, which is sized like the LED
driver's input, so the lines charge to about the level that out has at the same current before they join
out at the kick's end. Power-down entry still steers to dump at once, because en_a enters the gate directly.

The gate is NAND(kick, en_a), then NAND3(en_a, en_i, that), then a NOR of the result and its copy delayed
through two slow inverters (L = 2 um). The review of the changed plan showed that without the delay a skew of
a few hundred picoseconds between the en_a and kick flops lets a pulse through at a wake or at a pd during the
kick. The skew bench (``benches/skew.sp``) drives the two lines 1 ns apart in both orders at both edges. Before
the delay steer rose to 0.66 V and 1.60 V at ff_hot. With it the peak is 0.9 to 1.4 mV at the four corners
(row steer_glitch, 0.3 V allowed), and steer reaches vdda after the kick (row steer_on).

With the steering line the same third wake pulls 0.012 pC (ss_cold) to 0.037 pC (ff_hot), and the node dips
5 to 19 mV. The output now appears at the kick's end, and the first and second wakes are unchanged within
0.02 us.

The third wake made the wake bench 133 us long and its planted fault cost four sequential runs of 150 s each
in CI, so the case moved to a bench of its own, ``benches/wake_led.sp``. It starts in power-down, whose
operating point is the settled state that the third wake reached after 50 us, with the logic in d_cosim, and
wakes at 2 us. It gives the same figures, 0.012 to 0.036 pC (row wake_led_charge, 0.1 pC allowed), in 6 us of
transient. Two planted faults guard the change: with the switches back on en_a this bench reads 1.47 to 1.86
pC at the four corners, and with the NOR's delay left out the skew bench reads 0.64 to 1.31 V on steer (CI run
of commit 22c369a).

The skew bench was later split in two, because its planted fault again ran four sequential runs of 100 to 125 s
at the end of CI. benches/skew.sp keeps the two pd edges (B and D), where the undelayed line fails, in a 2.5 us
transient, and benches/skew_wake.sp takes the two wake edges (A and C) and the steer_on check, with its own row
steer_wake_glitch. Every edge, skew and limit is the same as before.

Limit
-----
The lines end the kick at the dump clamp's level for the full 51 uA at every code, so they match an LED node
held by a driver near that current. A node held higher loses more. Short probe decks that wake the core from
a settled power-down into a node held by a second source gave, at code 255:

==========================  ==================  =================  ===============
Second source, corner       LED node held at    Charge pulled      Dip of the node
==========================  ==================  =================  ===============
51 uA, ff_hot               810 mV              0.035 pC           16 mV
51 uA, ss_cold              854 mV              0.011 pC           4 mV
102 uA, ff_hot              947 mV              0.130 pC           71 mV
102 uA, ss_cold             970 mV              0.128 pC           50 mV
==========================  ==================  =================  ===============

At code 16 with 102 uA the charge is 0.029 to 0.036 pC. A dump level that follows out would need a feedback
amplifier, with the stability and start-up rows that come with it, and is not built. The datasheet states the
limit.
