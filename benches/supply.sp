* mendac supply current at code 255

.include include/frame.inc
.include include/load.inc
.include include/static.inc

vcode code 0 255
ven ctl_en 0 {vddd}
vkick ctl_kick 0 0
vhalf ctl_half 0 0

.control
op
let idd_ua = -i(vsupa)*1e6
let iddd_ua = -i(vsupd)*1e6
print idd_ua iddd_ua
.endc
.end
