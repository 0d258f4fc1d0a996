Wake after a settled power-down
===============================

Symptom
-------
The wake bench used to release pd 2 us after time zero. Started instead after 50 us of power-down with the clock
stopped (restarted 0.5 us before the release), the same design took longer to come within 1 LSB and raised
ready with the output still outside it at ff_hot. ``signoff sim signoff/mendac.toml wake --corner
tt,ff_hot,ss_hot,ss_cold`` on 2026-12-20 (schematic bias and switches, extracted array, KICK_CYCLES 10,
SETTLE_CYCLES 20, ready 3.11 to 3.12 us after pd falls) gave:

========  ==========  ====================  =============  =========================
Corner    t_wake      Error when ready      Error at the   1 uA node 0.2 us after
                      rises                 end of kick    the release
========  ==========  ====================  =============  =========================
tt        2.82 us     +0.77 LSB             +6.3 LSB       +3.0 mV
ff_hot    3.51 us     +1.42 LSB             +14.2 LSB      +4.0 mV
ss_hot    2.48 us     +0.48 LSB             +23.1 LSB      +2.0 mV
ss_cold   1.49 us     +0.26 LSB             -3.3 LSB       +2.1 mV
========  ==========  ====================  =============  =========================

Cause
-----
Two microseconds after time zero the power-down had not settled: the 1 uA node still sat about 1.6 mV under its
final value, and that offset cancelled part of the charge that the legs return to the node when they leave
triode at the wake. From a settled power-down the node gains that charge in full, jumps 2 to 4 mV, and recovers
on its own time constant, C of the node over gm of the 1 uA diode, about 1.2 us. At about 5.6 LSB a mV the tail
outlasts the 2 us that the budget gave it.

Fix
---
The charge-cancelling dummy (xdmy in mendac_bias) was resized in the wake bench from the settled power-down, to
the width that minimises the worst wake over the four corners, not the step at one corner, because the step
moves by about 0.5 mV for every 1% of dummy area at every corner:

===========  =======  ========  ========  =========
xdmy width   tt       ff_hot    ss_hot    ss_cold
===========  =======  ========  ========  =========
13.3 um      2.84 us  3.49 us   2.48 us   1.48 us
14.5 um      1.59 us  2.82 us   1.90 us   2.07 us
15 um        1.36 us  2.43 us   1.76 us   2.40 us
16 um        2.29 us  1.73 us   3.27 us   2.99 us
===========  =======  ========  ========  =========

These are t_wake from the same bench with the fail-safe enable (doc/notes/logic_supply_absent.rst) in place.
The width is now 15 um, and SETTLE_CYCLES went from 20 to 24, so ready rises 3.51 to 3.52 us after pd falls in
the bench, with the output -0.39 to +0.35 LSB from its final value. ready rises (1 + KICK_CYCLES +
SETTLE_CYCLES) clock periods plus the time from pd falling to the next clock edge after pd falls, so between
3.5 and 3.6 us at 10 MHz. The bench releases pd 4 ns before an edge, which gives the earliest ready and so the
largest error when it rises.

The wake and function benches now start their first wake after 50 us of power-down with the clock stopped, and
the wake bench prints the 1 uA node's step after the release (benches/wake_post.py). An own row holds the error
when ready rises within +-1 LSB at every corner (wake_ready_error).
