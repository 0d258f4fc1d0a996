* mendac power-down entry and current of vdda

.include include/frame.inc
.include include/load.inc
.include include/cosim.inc

* reset and code 255

* range: 0 for 51.0 uA, 1 for 25.5 uA
.param half=0
.include include/code255.inc

* 10 MHz sine clock
vclk clks 0 SIN({vddd/2} {vddd/2} 10meg)

* wake at 1 us, power-down at 5 us
vpd pds 0 PWL(0 {vddd} 1u {vddd} 1.001u 0 5u 0 5.001u {vddd})

.control
option klu method=gear
save i(vsupa) i(vsense) v(pd) v(vdda) v(vddd) v(xdut.xarray.xu0_0_mid) v(xdut.xarray.xu15_15_mid)
* The step must stay at 20 ns or less, because at 50 ns the logic misses the sine clock's edges and never
* reaches ready.
tran 20n 30u
meas tran t_pd when v(pd)={vddd/2} rise=1
meas tran i_active avg i(vsupa) from=4.5u to=5u

* out tail after pd rises, 0.1 LSB
let outside = (abs(i(vsense)) gt 20n)*(time gt t_pd)
let t_out_off_us = (vecmax(outside*time) - t_pd)*1e6
if t_out_off_us < 0
  let t_out_off_us = 0
end
meas tran q_out integ i(vsense) from=t_pd to=30u
let q_out_pc = q_out*1e12

* unit mid nodes against vdda, from the first wake on
let early = time lt 1u
let over_first = v(xdut.xarray.xu0_0_mid) - v(vdda) - early
let over_last = v(xdut.xarray.xu15_15_mid) - v(vdda) - early
let mid_over_mv = max(vecmax(over_first), vecmax(over_last))*1e3

* settled power-down current, and what leaves through out
* The cell lines discharge through the dump diode with a tail that falls as 1/t, so the window starts 20 us
* after pd, where the tail is a few nA.
meas tran i_down avg i(vsupa) from=25u to=30u
meas tran i_out_down avg i(vsense) from=25u to=30u
let iactive_ua = -i_active*1e6
let ipd_na = -i_down*1e9
let iout_pd_na = i_out_down*1e9
print iactive_ua ipd_na iout_pd_na t_out_off_us q_out_pc mid_over_mv
.endc
.end
