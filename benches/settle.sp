* mendac full-scale step settling through the register

.include include/frame.inc
.include include/load.inc
.include include/cosim.inc

* 10 MHz sine clock
vclk clks 0 SIN({vddd/2} {vddd/2} 10meg)

* reset, code 0, wake at 0.5 us, then code 255 set mid-cycle at 4.95 us
vrst rsts 0 PWL(0 0 300n 0 301n {vddd})
vcode7 codes7 0 PWL(0 0 4950n 0 4951n {vddd})
vcode6 codes6 0 PWL(0 0 4950n 0 4951n {vddd})
vcode5 codes5 0 PWL(0 0 4950n 0 4951n {vddd})
vcode4 codes4 0 PWL(0 0 4950n 0 4951n {vddd})
vcode3 codes3 0 PWL(0 0 4950n 0 4951n {vddd})
vcode2 codes2 0 PWL(0 0 4950n 0 4951n {vddd})
vcode1 codes1 0 PWL(0 0 4950n 0 4951n {vddd})
vcode0 codes0 0 PWL(0 0 4950n 0 4951n {vddd})
vhalfs halfs 0 0
vload loads 0 PWL(0 0 400n 0 401n {vddd} 500n {vddd} 501n 0 4950n 0 4951n {vddd} 5050n {vddd} 5051n 0)
vpd pds 0 PWL(0 {vddd} 0.5u {vddd} 0.501u 0)

.control
option klu method=gear
* The step must stay at 20 ns or less, because at 50 ns the logic misses the sine clock's edges and never
* reaches ready.
tran 2n 6.5u
meas tran t_edge when v(clk)={0.65*vddd} rise=1 td=4.96u
meas tran ifinal avg i(vsense) from=6.2u to=6.5u

* settle to half an LSB of the final current
let lsb = ifinal/255
let error_lsb = (i(vsense) - ifinal)/lsb
let outside = (abs(error_lsb) gt 0.5)*(time gt t_edge)
let t_settle_ns = (vecmax(outside*time) - t_edge)*1e9
let ifinal_ua = ifinal*1e6

* excursion of vbp after the step, which sets the tail
meas tran vbp_final avg v(xdut.vbp) from=6.2u to=6.5u
let vbp_step_mv = vecmax(abs(v(xdut.vbp) - vbp_final)*(time gt t_edge))*1e3
print t_settle_ns ifinal_ua vbp_step_mv
.endc
.end
