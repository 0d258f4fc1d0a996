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

Between the corners
-------------------
The op bench binds the four locked corners. To see how much margin plain Newton has, the op bench's decks of
the final netlist (with the steering line) were copied for tt, ss and ff at 0, 27 and 70 C and at 1.71, 1.80
and 1.89 V, with vddd equal to vdda, and run by hand with ngspice under ``stdbuf -oL``, counting the iterations
of each case with ``rusage totiter``. Every case converged by plain Newton, at most 82 iterations, in ngspice's
default mode. In the HSPICE compatibility mode that signoff sets (``ngbehavior=hsa``), 105 of the 108 cases
converged in 21 to 86 iterations, while three awake cases at ff took 105 to 231 iterations and so fell to gmin
stepping: code 255 at 0 C and 1.80 V, code 0 at 27 C and 1.80 V, and code 255 at 70 C and 1.71 V. An earlier
netlist of the steering line, with a plain inverter in place of the delayed NOR, needed gmin stepping at
ss_hot itself. The count moves by tens of iterations with any small change to the netlist (removing the keeper,
the dummies or the delay node's mirror each brought the first case down to 41 to 80), so the margin to the
limit of 100 is not a property of one block. The row holds at the locked corners; the three points between
them are listed in the datasheet.

The half range split the x8 leg and added its steering switches. A first cut sent ss_cold itself to gmin
stepping, and the leg's switch sizes were chosen again from the iteration counts at the four corners in both
ranges (doc/notes/half_range.rst).

Drawn bias block
----------------
With every leaf block extracted, plain Newton ran out of its 100 iterations again in awake cases, and the op
bench's rows missed. The iteration counts come from copies of the op bench's decks with ``rusage totiter`` after
each ``op``. Three attempts were recorded:

==========================================================  ================================================
Netlist                                                     Cases that fell to gmin stepping (of 32)
==========================================================  ================================================
as first drawn (commit 1008d5d)                             4: code 255 awake at ss_hot and at tt and ss_hot
                                                            in the half range, code 0 awake at ss_cold; 185
                                                            to 188 iterations in the three counted, the
                                                            other cases 29 to 59
vbc's clamp weakened (pd_out_tail, see the bias block)      2: both awake codes at ss_cold in the half range,
                                                            187 and 190; the other cases 30 to 66
one switch for the 19 sinks that the half range drops       1: code 0 awake at ss_cold in the half range, 188;
                                                            the other cases 29 to 56
==========================================================  ================================================

The two series switches of those sinks left the node between them floating in the half range while awake, the
one such node of the bias block, so they became one switch whose gate is kick in the full range only (kickf).
That took one case off, and the third netlist is the one drawn. A 1 GOhm resistor from each floating dummy mid
node of the bias block to its gate net, tried in the deck alone, left the count of the last case at 188. The
cases move by tens of iterations with each small change, as before, and no change found so far sets the last
case under 100, so op_plain_newton_half stands in signoff/pending with that point.
