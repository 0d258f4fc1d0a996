* mendac static linearity, all 256 codes

.include include/frame.inc
.include include/load.inc
.include include/static.inc

vcode code 0 0
ven ctl_en 0 {vddd}
vkick ctl_kick 0 0

* Tighten the tolerances, because the default reltol leaves about 50 nA of error at full scale. KLU cuts
* the sweep time by half against the default solver.
* Go straight to gmin stepping at every code, in large factors. In HSPICE compatibility, as signoff runs
* ngspice, a .dc sweep solves every point from scratch, where plain Newton fails on this netlist, so each code
* first spent its full iteration limit. The codes then take 0.4 s in place of 1.7 s, with the same currents.
.options reltol=1e-5 abstol=1e-13 klu noopiter gminfactor=1000

.control
set wr_singlescale
set wr_vecnames
dc vcode 0 255 1
wrdata linearity.dat i(vsense)
.endc
.end
