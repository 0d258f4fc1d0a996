Wake after a short power-down
=============================

Symptom
-------
After 15 us awake at code 255, a power-down of 1 us with the clock running and a second wake raised ready with
the output too low. The wake bench's second wake (``signoff sim signoff/mendac.toml wake``, extracted array,
schematic bias, switches and dump clamp, kick reference without its cascode, 2026-12-20) gave:

========  ========================  ==================
Corner    Error when ready rises    Wake to 1 LSB
========  ========================  ==================
tt        -0.73 LSB                 3.16 us
ss_cold   -0.83 LSB                 3.30 us
ss_hot    -1.14 LSB                 3.67 us
ff_hot    -0.71 LSB                 3.06 us
========  ========================  ==================

Cause
-----
The vbc leg opens only when the delayed enable vbcg falls, 1.3 to 1.8 us into a power-down. A shorter
power-down leaves that leg on, so at the wake it returns no channel charge to the 1 uA node. The one
charge-cancelling dummy sat on pd_i and took the vbc leg's share back all the same, so the node dipped and
pulled the output down for about 1.2 us after the release.

Fix
---
Each dummy now follows its own legs. xdmx and xdmy stay on pd_i for the x8 leg and the kick reference, and a
new dummy xdmc, with its source and drain on ndlb, the inverse of vbcg, serves the vbc leg, so it forms its
channel only when the vbc leg was opened. The total stays at the area set after a settled power-down
(doc/notes/settled_wake.rst), and xdmc's share was set from the second wake at the four corners:

============  =====================================  =====================================
xdmc width    Error when ready rises, second wake    Wake to 1 LSB, second wake
============  =====================================  =====================================
2 um          -0.60 (ss_hot), -0.22 (ff_hot) LSB     2.73 (ss_hot), 1.76 (ff_hot) us
3.5 um        -0.22 to +0.13 LSB at four corners     1.69 to 2.14 us at four corners
4 um          -0.09 to +0.25 LSB at four corners     1.22 to 2.32 us at four corners
6 um          +0.41 (ss_hot), +0.70 (ff_hot) LSB     2.65 (ss_hot), 3.09 (ff_hot) us
============  =====================================  =====================================

At 3.5 um (56 um2 against 696 um2 on pd_i) the worst error and the worst wake of the second wake are both the
smallest, and the first wake, from 50 us of power-down, is unchanged: 1.60 to 2.44 us, with the error when
ready rises -0.44 to +0.22 LSB. The row wake_short_ready_error holds the second wake's error within 1 LSB at
every corner.
