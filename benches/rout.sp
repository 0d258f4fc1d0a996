* mendac output resistance at code 255

.include include/frame.inc
.include include/load.inc
.include include/static.inc

vcode code 0 255
ven ctl_en 0 {vddd}
vkick ctl_kick 0 0
* range: 0 for 51.0 uA, 1 for 25.5 uA
.param half=0
vhalf ctl_half 0 {half*vddd}

* force the LED load's node, so that vsense still reads the DAC current alone
vforce led 0 0.6

.control
dc vforce 0.2 1.0 0.8
let iout = i(vsense)
let ilow = iout[0]
let ihigh = iout[1]
let lsb = (ilow + ihigh)/2/255
let delta_lsb = (ilow - ihigh)/lsb
let rout_mohm = 0.8/(ilow - ihigh)/1e6
let ilow_ua = ilow*1e6
print ilow_ua delta_lsb rout_mohm
.endc
.end
