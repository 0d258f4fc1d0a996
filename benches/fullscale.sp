* mendac full-scale current

.include include/frame.inc
.include include/load.inc
.include include/static.inc

vcode code 0 255
ven ctl_en 0 {vddd}
vkick ctl_kick 0 0
* range: 0 for 51.0 uA, 1 for 25.5 uA
.param half=0
vhalf ctl_half 0 {half*vddd}

* solve the point once, in .control alone
* A .op card in batch mode would be solved again by run and would print every device's parameters.
.control
op
let ifs_ua = i(vsense)*1e6
print ifs_ua
.endc
.end
