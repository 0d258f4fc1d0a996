* mendac operating point from scratch

.include include/frame.inc
.include include/load.inc
.include include/static.inc

.param op_code=255 op_enable=1
vcode code 0 {op_code}
ven ctl_en 0 {op_enable*vddd}
vkick ctl_kick 0 0
* range: 0 for 51.0 uA, 1 for 25.5 uA
.param half=0
vhalf ctl_half 0 {half*vddd}

* solve each case from scratch
* reset reads the circuit again with the new parameters, so every op starts from no solution. ngspice notes gmin
* stepping, source stepping and a transient operating point in the log, where benches/op_post.py counts them.
.control
echo "op case: code 255, awake"
op
let idd_255_ua = -i(vsupa)*1e6
let iout_255_ua = i(vsense)*1e6
print idd_255_ua iout_255_ua

alterparam op_code=0
reset
echo "op case: code 0, awake"
op
let idd_0_ua = -i(vsupa)*1e6
let iout_0_ua = i(vsense)*1e6
print idd_0_ua iout_0_ua

alterparam op_code=255
alterparam op_enable=0
reset
echo "op case: code 255, power-down"
op
let idd_pd255_ua = -i(vsupa)*1e6
let iout_pd255_ua = i(vsense)*1e6
print idd_pd255_ua iout_pd255_ua

alterparam op_code=0
reset
echo "op case: code 0, power-down"
op
let idd_pd0_ua = -i(vsupa)*1e6
let iout_pd0_ua = i(vsense)*1e6
print idd_pd0_ua iout_pd0_ua

echo "op case: end"
.endc
.end
