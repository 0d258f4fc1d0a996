Kick: wide fingers in the drawn bias block
==========================================

Symptom
-------
The first drawing of the bias block's control half folded the vbp kick diode (220 copies of W = 0.89 um,
L = 8 um in the schematic) into ten fingers of 19.58 um, and each kick sink (copies of W = 1 um, L = 0.5 um)
into five fingers of 3.6 to 4.0 um. LVS matched, because it merges parallel devices by total width. In a
work-tree `signoff run signoff/mendac.toml` of commit e040984 on 2026-12-21, with every block extracted, the
output stood 149 LSB (tt) to 182 LSB (ss_hot) above its final value when the kick ended, against -6 to +19 LSB
on the schematic, the wake took 2.47 to 2.97 us against 1.63 to 2.43 us, and vbp's load with the kick diode on
rose to 29.8 pF at ss_cold against the 30 pF limit. The wake rows still held, so only the printed kick error
and the load showed it.

Cause
-----
A narrow finger loses a larger share of its width at its edges, in current and in gate charge, so the drawn
diode carried more current at one VGS and more gate area than the 220 narrow copies that the sinks were set
against. The sinks' own mirror from xmnkd (W = 1 um) no longer had the ratio of its finger count either.

Fix
---
layout/bias_control.py draws the schematic's devices: the kick diode as 220 fingers of 0.89 um in 22 strips of
ten with an n-tap strip across the middle, and every sink as W = 1 um fingers, 18, 19 and 20 of them. A sizes
match in LVS is not enough for a mirror: draw the finger that the netlist names. After the fix the kick error at
ff_hot was 17.3 LSB and the wake 2.24 us, and vbp's load 27.6 pF at ss_cold (`signoff sim` of the wake and
biasload benches on a copy of the work tree); run E of the datasheet gives every corner.
