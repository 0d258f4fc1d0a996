* cell currents and output conductance, transistors

.control
set wr_singlescale
set wr_vecnames

* continue every point from the one before, as in linearity.sp
unset ngbehavior
source benches/include/compatibility.cmd

* take the cell currents, one line at a time, at out = vref
alter rforce = 1e-3
alter vmode dc = 1
dc vsel 0 19 1
wrdata onehot.dat i(vsense) i(v.xdut.vspare)

* take the output conductance at code 255
alter vmode dc = 0
alter vcode dc = 255
dc vforce 0.2 1.0 0.8
wrdata gout.dat i(vsense)
.endc
