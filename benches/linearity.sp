* mendac static linearity, all 256 codes

.include include/frame.inc
.include include/load.inc
.include include/static.inc

vcode code 0 0
ven ctl_en 0 {vddd}
vkick ctl_kick 0 0
* range: 0 for 51.0 uA, 1 for 25.5 uA
.param half=0
vhalf ctl_half 0 {half*vddd}

* Tighten the tolerances, because the default reltol leaves about 50 nA of error at full scale. KLU cuts
* the sweep time by half against the default solver.
* Plain Newton from scratch ends in a limit cycle on this netlist, so the first code goes straight to gmin
* stepping in large factors, as does any code whose step from the code before fails. A step can need a few
* hundred iterations where it passes through the cycle, so itl2 allows 400 before the code falls back.
.options reltol=1e-5 abstol=1e-13 klu noopiter gminfactor=1000 itl2=400

.control
set wr_singlescale
set wr_vecnames

* continue every code from the code before
* In HSPICE compatibility, as signoff runs ngspice, a .dc sweep solves each point from scratch. The netlist has
* been read in that mode by now, so the flags are cleared for the sweep alone.
unset ngbehavior
source benches/include/compatibility.cmd
dc vcode 0 255 1
wrdata linearity.dat i(vsense)
.endc
.end
