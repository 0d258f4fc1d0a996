Operating point from scratch
============================

Symptom
-------
Plain Newton could not solve the macro's operating point from scratch. The op bench (``benches/op.sp``), which
solves codes 255 and 0 awake and in power-down, each after a ``reset``, showed at tt that both awake points fell
to dynamic gmin stepping, while both power-down points converged. A chip-level simulation that holds the macro
meets the same point, and without gmin stepping ngspice falls back to a transient operating point.

Cause
-----
The limit cycle sits in the kick reference chain of ``mendac_bias``: the 16/16 mirror xmnk on the 1 uA node,
its lvt cascode xmck, the enable switch xswk and the PMOS diode xmpkr. The chain was tried in copies of the
tt deck, at code 255, with these results:

=================================================  ==========================
Kick reference chain                               Operating point
=================================================  ==========================
as drawn (lvt cascode 16/1)                        dynamic gmin stepping
cascode of standard threshold (16/1)               dynamic gmin stepping
enable switch under the mirror, lvt cascode kept   dynamic gmin stepping
ideal 1 uA sink in place of mirror and cascode     plain Newton (a test only)
no cascode, switch on the mirror's drain           plain Newton
=================================================  ==========================

Fix
---
The cascode is gone, and the enable switch sits on the mirror's drain. The op bench then solves every case by
plain Newton at tt, ss_cold, ss_hot and ff_hot (``signoff sim signoff/mendac.toml op``, extracted array,
schematic bias, switches and dump clamp, 2026-12-20), and its row op_plain_newton holds that at every corner.

The mirror's drain now sits near 0.9 V, at the PMOS diode, instead of at the cascode's 0.17 V, so the kick
reference carries about 7% more current at tt (vdda current at code 255 from 64.435 to 64.507 uA). The
kick sinks follow it. Through the same wake bench at the four corners the error at the end of the kick moved
from -6.9 to +18.8 LSB to -0.6 to +25.9 LSB, and the wake went to 1.59 us (tt), 2.49 us (ss_cold), 1.84 us
(ss_hot) and 2.26 us (ff_hot), with the error when ready rises -0.46 to +0.21 LSB. Fewer sinks were tried
with the split dummy of ``doc/notes/short_power_down.rst`` in place: 35 in place of 37 move the kick's end to
-12.1 LSB (ss_cold) and +13.7 LSB (ss_hot) but lengthen the wake at ss_cold, the worst corner, from 2.44 to
2.56 us, so the 37 sinks stay.
