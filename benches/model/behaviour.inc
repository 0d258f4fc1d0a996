* model half of the model bench

vsupa vdda 0 {vdd}
vsupd vddd 0 {vddd}

ndut vdda 0 out en_a half_a th1 th2 th3 th4 th5 th6 th7 th8 th9 th10 th11 th12 th13 th14 th15 b0 b1 b2 b3 mendac_model

vcode code 0 0
vsel sel 0 0
vmode mode 0 0
ven ctl_en 0 {vddd}
vkick ctl_kick 0 0
vhalf ctl_half 0 0

vforce force 0 {vref}
rforce force led 1e14

.options reltol=1e-5 abstol=1e-13

* Hand vddd to the control section as a vector, so that alter can raise half_a at every corner's logic supply
.csparam logic_high = {vddd}

.control
set wr_singlescale
set wr_vecnames

* give back the cell currents, one line at a time, at out = vref
alter rforce = 1e-3
alter vmode dc = 1
dc vsel 0 19 1
wrdata model_onehot.dat i(vsense)

* sweep every code into the LED load
alter rforce = 1e14
alter vmode dc = 0
dc vcode 0 255 1
wrdata model_sweep.dat i(vsense)

* give back the half range's cell currents
alter vhalf dc = logic_high
alter rforce = 1e-3
alter vmode dc = 1
dc vsel 0 19 1
wrdata model_half_onehot.dat i(vsense)
.endc
