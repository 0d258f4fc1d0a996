* transistor half of the model bench

* supplies through their source resistance
vsupa supa 0 {vdd}
rsupa supa vdda 1
vsupd supd 0 {vddd}
rsupd supd vddd 1

* reference: 1 uA with 10 MOhm to 0.60 V
vrefn refn 0 0.6
iref0 refn iref 1u
rref refn iref 10meg

xdut vdda 0 iref out en_a kick half_a th1 th2 th3 th4 th5 th6 th7 th8 th9 th10 th11 th12 th13 th14 th15 b0 b1 b2 b3
+ mendac_core_probe

* code, line select and mode
vcode code 0 0
vsel sel 0 0
vmode mode 0 0
ven ctl_en 0 {vddd}
vkick ctl_kick 0 0
vhalf ctl_half 0 0

* Force out to vref while the cell currents and the output conductance are taken. The 100 TOhm that stays
* when the force is off leaks under 10 fA into the LED node.
vforce force 0 {vref}
rforce force led 1e14
