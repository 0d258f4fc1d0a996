* mendac core and its reference

.include ../../spice/mendac_core.spice

* reference: 1 uA with 10 MOhm to 0.60 V
vrefn refn 0 0.6
iref0 refn iref 1u
rref refn iref 10meg

xdut vdda 0 iref out en_a kick half_a th1 th2 th3 th4 th5 th6 th7 th8 th9 th10 th11 th12 th13 th14 th15 b0 b1 b2 b3
+ mendac_core
