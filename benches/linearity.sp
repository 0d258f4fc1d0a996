* mendac static linearity, all 256 codes

.include include/frame.inc
.include include/load.inc
.include include/static.inc

vcode code 0 0
vpd ctl_pd 0 0
vkick ctl_kick 0 0

* Tighten the tolerances, because the default reltol leaves about 50 nA of error at full scale. KLU cuts
* the sweep time by half against the default solver.
.options reltol=1e-5 abstol=1e-13 klu

.control
set wr_singlescale
set wr_vecnames
dc vcode 0 255 1
wrdata linearity.dat i(vsense)
.endc
.end
