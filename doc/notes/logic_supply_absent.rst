Logic supply absent
===================

Symptom
-------
The first cut's core was powered down by pd_a, an active-high line from a buf_2 on vddd. With vddd at 0 V and
vdda up, as when vdda comes up first or the logic domain is switched off, pd_a reads 0 V, so vbp and vbc are
biased and the core draws its full 64 uA from vdda while the rest of the chip believes it powered down.

Cause
-----
A power-down that must be driven high fails open when its driver has no supply.

Fix
---
The logic now drives en_a, high while the macro is awake, and pd and rst_n clear it asynchronously. In
mendac_bias, en_a drives a vdda inverter (pd_i), which also gates a keeper, an NMOS of W 0.42 um and L 4 um from
en_a to vssa. While en_a sits below the inverter's threshold the keeper holds it at vssa. The logic's buffer
overdrives the keeper when it raises en_a, and the keeper then turns off, so it draws no current in either
state. kick passes a NAND with the enable, so a floating kick neither draws current nor connects the kick
diodes, and each switch takes en_a into its input NAND, whose series NMOS is off while en_a is low. A floating
cell line then draws nothing either. The logic's flops and Verilator start at 0, which is now the
powered-down state.

Before the design work the change went through a review (doc/design_review.rst, rows R28 to R32), which
checked the keeper against buf_2 at split supplies and asked for a case in which the enable's flop powers up
high (benches/powerup.sp).

The sequencing bench (benches/sequencing.sp) brings vdda up with vddd at 0 V, ramps vddd 10 us later with pd
high, wakes, switches the logic domain off while the macro is awake, then cycles vdda with pd high and wakes
once more. ``signoff sim signoff/mendac.toml sequencing powerup --corner tt,ss_cold,ss_hot,ff_hot`` on
2026-12-20 (schematic bias and switches, extracted array) gave:

=================================================  ================
Figure                                             Over the corners
=================================================  ================
vdda current, vddd at 0 V, pd high                 12.5 to 15.9 nA
vdda current, vddd switched off while awake        4.9 to 6.8 nA
en_a, highest while vddd ramps with pd high        0.07 to 0.35 mV
vdda current while vddd ramps, peak                13 to 19 nA
vdda current while vdda ramps with pd high, peak   3.8 to 4.9 uA
vdda current after that ramp, settled              8.8 to 12.9 nA
Wake after the vdda ramp, to 1 LSB                 1.35 to 2.42 us
Output, peak while vddd ramps with every flop high 0.03 nA
=================================================  ================

The other order, vddd up before vdda with pd low, reaches READY before vdda is up and gives that vdda no kick,
so pd must stay high until both supplies are in range. The datasheet states this rule.
