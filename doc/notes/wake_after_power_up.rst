Wake soon after power-up
========================

Symptom
-------
The datasheet said that a wake after vdda came up with pd held high meets the wake figures. A wake released
soon after a fast supply ramp does not. In probe decks copied from the sequencing bench, vdda and vddd ramp from
0 V to their corner's level in 1 us with pd high and the reference (1.00 uA at 0.60 V from 10 MOhm) on from the
start, code 255 is written after the ramp, and pd is released a set time after the ramp ends. Every leaf block
is extracted and the logic runs in d_cosim (run H of the datasheet, `signoff sim` in a copy of the work tree of
commit c5827af, 2026-12-21):

==============================================  =========  =============  ================  ===================
Case                                            Corner     Wake to 1 LSB  Error when ready  iref above rest at
                                                                          rises             release
==============================================  =========  =============  ================  ===================
pd released 0.25 us after the ramp              tt         5.27 us        +4.63 LSB         21.7 mV
pd released 0.25 us after the ramp              ss_cold    5.01 us        +3.92 LSB         20.9 mV
pd released 0.25 us after the ramp              ss_hot     5.77 us        +6.18 LSB         25.1 mV
pd released 0.25 us after the ramp              ff_hot     5.71 us        +6.10 LSB         23.4 mV
pd released 1.15 us after the ramp              tt         4.27 us        +1.90 LSB         8.8 mV
sequencing bench, 13 us after a 2 us vdda ramp  tt         1.55 us        -0.20 LSB
sequencing bench, as above                      ss_cold    2.84 us        -0.53 LSB
sequencing bench, as above                      ss_hot     1.80 us        -0.56 LSB
sequencing bench, as above                      ff_hot     2.26 us        +0.19 LSB
==============================================  =========  =============  ================  ===================

A reference whose current rises with vdda (0 to 1 uA and 0 to 0.60 V over the same 1 us ramp) with pd released
1.15 us after the ramp leaves the output at zero when ready rises at tt, and still more than 1 LSB off 10 us
after pd falls, because the 1 uA node charges from the reference alone.

Cause
-----
While pd is high, pd_i and vbcgb rise with vdda, and the charge-cancelling dummies xdmx, xdmy and xdmc, whose
gates sit on the 1 uA node, couple that rise into iref. iref peaks 92.5 to 108.5 mV above its rest during the
ramp and relaxes with the node's own time constant of about 1 us, as the two release times at tt show. A wake in
that time starts the legs and the kick from a high iref, and the error when ready rises grows with that offset.
On the schematic (`signoff sim --schematic`) at tt the 0.25 us case gives 5.12 us and +4.17 LSB, with iref
95.7 mV above its rest at its peak. With the three dummies removed from a copy of the schematic, iref stays
within 0.02 mV of its rest through the ramp, but the same wake takes 4.96 us and ready rises 5.61 LSB high,
because the dummies cancel the legs' channel charge at every wake.

Fix
---
No change to the circuit: a wake from a power-down between LED pulses is settled, and the wake after a short
power-down has its own row. The datasheet's Supplies section now asks for pd to be held high for at least
13 us after both supplies are in range before the first wake, as the sequencing bench does, and for the
reference to stay on through the power-down before a wake. The shortest hold that meets the wake figures was
not searched.
