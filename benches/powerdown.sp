* mendac power-down current of vdda

.include include/frame.inc
.include include/load.inc
.include include/cosim.inc

* reset and code 255
.include include/code255.inc

* 10 MHz sine clock
vclk clks 0 SIN({vddd/2} {vddd/2} 10meg)

* wake at 1 us, power-down at 5 us
vpd pds 0 PWL(0 {vddd} 1u {vddd} 1.001u 0 5u 0 5.001u {vddd})

.control
option klu method=gear
tran 20n 12u
meas tran i_active avg i(vsupa) from=4.5u to=5u
meas tran i_down avg i(vsupa) from=10u to=12u
let iactive_ua = -i_active*1e6
let ipd_na = -i_down*1e9
print iactive_ua ipd_na
.endc
.end
