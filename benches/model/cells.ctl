* cell currents and output conductance, transistors

* Hand vddd to the control section as a vector, so that alter can raise half_a at every corner's logic supply
.csparam logic_high = {vddd}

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

* switch to the half range
alter vhalf dc = logic_high

* take the half range's cell currents
alter vmode dc = 1
dc vsel 0 19 1
wrdata half_onehot.dat i(vsense) i(v.xdut.vspare)

* take the half range's output conductance
alter vmode dc = 0
dc vforce 0.2 1.0 0.8
wrdata half_gout.dat i(vsense)
.endc
