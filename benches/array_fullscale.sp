* mendac array full scale

* blocks that signoff/array.toml does not supply
.include ../spice/mendac_bias.spice
.include ../spice/mendac_switch.spice
.include ../spice/mendac_dump.spice

.include include/frame.inc
.include include/load.inc
.include include/static.inc

* code 255, awake
vcode code 0 255
ven ctl_en 0 {vddd}
vkick ctl_kick 0 0
vhalf ctl_half 0 0

* solve the point once, in .control alone
* A .op card in batch mode would be solved again by run and would print every device's parameters.
.control
op
let ifs_ua = i(vsense)*1e6
print ifs_ua
.endc
.end
