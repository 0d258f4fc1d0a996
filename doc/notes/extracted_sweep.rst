Linearity sweep of the extracted array
======================================

The first linearity sweep on the extracted array took 7 min 16 s at tt against about 1 min for the first cut
(``signoff sim signoff/mendac.toml linearity --corner tt --samples 0``). Its log showed gmin stepping at every
one of the 256 codes. signoff runs ngspice in HSPICE compatibility (``ngbehavior=hsa`` in its .spiceinit), and
in that mode a .dc sweep solves every point from scratch instead of starting from the point before. Plain
Newton from scratch converged on the first cut's netlists, but no longer on the new ones: the same deck run
with that .spiceinit needed gmin stepping at every code, and without it only at the first. Putting back one
block at a time from the first cut showed no single cause. With a vbp detector in the power-down entry the tt
samples failed while the ss_cold ones converged, and after the detector was replaced by a delay, the NAND in the
switches and the mismatch draws still decided it from case to case.

The deck now sets ``noopiter gminfactor=1000``, so every code goes straight to gmin stepping in steps of a
factor 1000. On seven codes of tt sample 1 the currents agree with those of the default settings to 1e-10 LSB,
and a code takes 0.4 to 1.2 s in place of 1.7 s. A sample then takes about 5 min.
The sweeps now step from each code to the next and fall back to this gmin stepping only where a step fails
(sweep_convergence.rst).

The drawing first had no substrate contact, so Magic gave the substrate under the trunks and buses a node of
its own, untied_substrate, which only 25 wiring capacitors reached. The array now has a p-tap ring on a new port,
vssa, 0.5 um outside the drawing, which ties that node to the macro's ground.
