* mendac bias full scale

* blocks that signoff/bias.toml does not supply
.include ../spice/mendac_array.spice
.include ../spice/mendac_switch.spice
.include ../spice/mendac_dump.spice

.include include/frame.inc
.include include/load.inc
.include include/static.inc

* code 255, awake
vcode code 0 255
ven ctl_en 0 {vddd}
vkick ctl_kick 0 0
* range: 0 for 51.0 uA, 1 for 25.5 uA
.param half=0
vhalf ctl_half 0 {half*vddd}

* solve the point once, in .control alone
.control
op
let ifs_ua = i(vsense)*1e6
print ifs_ua
.endc
.end
