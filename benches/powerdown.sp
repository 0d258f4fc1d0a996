* mendac power-down current of vdda

.include include/frame.inc
.include include/load.inc
.include include/cosim.inc

* 10 MHz sine clock
vclk clks 0 SIN({vddd/2} {vddd/2} 10meg)

* reset, code 255, wake at 1 us, power-down at 5 us
vrst rsts 0 PWL(0 0 300n 0 301n {vddd})
vcode7 codes7 0 {vddd}
vcode6 codes6 0 {vddd}
vcode5 codes5 0 {vddd}
vcode4 codes4 0 {vddd}
vcode3 codes3 0 {vddd}
vcode2 codes2 0 {vddd}
vcode1 codes1 0 {vddd}
vcode0 codes0 0 {vddd}
vload loads 0 PWL(0 0 400n 0 401n {vddd} 500n {vddd} 501n 0)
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
