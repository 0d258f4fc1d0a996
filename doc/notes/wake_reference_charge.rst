Wake: the 1 uA node jumped when the legs turned on
==================================================

Symptom
-------
In the first wake bench at tt (code 255, pd released at 3 us, schematic), the output reached 111 uA during
the kick, stood 149 LSB above its final value when the kick ended, and came within 1 LSB only 5.2 us after the
release. The reference node iref rose by 73 mV at the release and took more than 1 us to recover.

Cause
-----
In power-down the NMOS legs on iref (x8, vbc and kick reference) are opened at their drains, so each sits in
triode with its drain at ground. At the release their drains jump to the clamped lines and the legs saturate.
A moderately inverted device of 2,300 um2 loses about a third of its channel charge in that step, and the
charge lands on iref, whose time constant is C/gm of the 1 uA diode (near 1 us). The first cut had an
overlap dummy of L = 0.15 um, which carries almost no channel charge.

Fix
---
One dummy of the legs' own L (xdmx, xdmy, 0.31 of their area) has its source and drain on pd_a, so its channel
forms exactly when the legs leave triode. The ratio was set in a bias-only transient at tt, ss_cold and ff_hot,
where iref then moved by less than 0.3 mV. The vbc leg was shortened (L = 4 um) because its current needs no
accuracy, and the kick diode grew from 200 to 220 units, because the simple diode runs at a lower density than
the cascoded stack. After the fix the wake bench at tt gives 1.6 us, with 20 LSB of error at the end of the
kick (schematic, ``signoff sim signoff/mendac.toml wake --corner tt``).
