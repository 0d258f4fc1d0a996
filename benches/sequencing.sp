* mendac supply sequencing with the logic in d_cosim

* supplies through their source resistance
* vdda comes up first with the logic supply absent, vddd follows 10 us later with pd high, the logic domain is
* switched off while the macro is awake, and vdda is switched off and on again with pd high before a last wake.
vsupa supa 0 PWL(0 0 2u {vdd} 60u {vdd} 61u 0 65u 0 67u {vdd})
rsupa supa vdda 1
vsupd supd 0 PWL(0 0 12u 0 17u {vddd} 30u {vddd} 31u 0 55u 0 58u {vddd})
rsupd supd vddd 1

.include include/dut.inc
.include include/load.inc
.include include/cosim.inc

* 10 MHz sine clock, running throughout
vclk clks 0 SIN({vddd/2} {vddd/2} 10meg)

* reset at the start and when the logic domain returns, then code 255
vrst rsts 0 PWL(0 0 300n 0 301n {vddd} 55u {vddd} 55.001u 0 57.5u 0 57.501u {vddd})
vcode7 codes7 0 {vddd}
vcode6 codes6 0 {vddd}
vcode5 codes5 0 {vddd}
vcode4 codes4 0 {vddd}
vcode3 codes3 0 {vddd}
vcode2 codes2 0 {vddd}
vcode1 codes1 0 {vddd}
vcode0 codes0 0 {vddd}
vhalfs halfs 0 0
vload loads 0 PWL(0 0 400n 0 401n {vddd} 500n {vddd} 501n 0 57.8u 0 57.801u {vddd} 57.9u {vddd} 57.901u 0)

* pd: high until a wake at 25 us, high again at 55 us, and a last wake at 80 us
vpd pds 0 PWL(0 {vddd} 25u {vddd} 25.001u 0 55u 0 55.001u {vddd} 80u {vddd} 80.001u 0)

.control
option klu method=gear
save i(vsupa) i(vsense) v(en_a) v(kick) v(ready) v(pd) v(vddd)
* The step must stay at 20 ns or less, because at 50 ns the logic misses the sine clock's edges and never
* reaches ready.
tran 20n 95u
let lsb = 200n

* vddd absent: never up with pd high, and switched off while awake
meas tran i_noddd_down avg i(vsupa) from=9u to=12u
meas tran i_noddd_awake avg i(vsupa) from=50u to=55u
let ipd_noddd_down_na = -i_noddd_down*1e9
let ipd_noddd_awake_na = -i_noddd_awake*1e9
let ipd_noddd_na = max(ipd_noddd_down_na, ipd_noddd_awake_na)
meas tran en_noddd_max_v max v(en_a) from=2u to=12u
meas tran en_gated_max_v max v(en_a) from=40u to=55u

* vddd ramping with pd high
meas tran en_ramp_max_v max v(en_a) from=12u to=25u
meas tran kick_ramp_max_v max v(kick) from=12u to=25u
meas tran i_ramp_peak min i(vsupa) from=12u to=25u
meas tran i_ramp_settled avg i(vsupa) from=20u to=25u
let idda_logic_ramp_peak_ua = -i_ramp_peak*1e6
let idda_logic_ramp_settled_na = -i_ramp_settled*1e9

* first wake, and the output current before the logic domain is switched off
meas tran t_ready1 when v(ready)=0.9 rise=1 td=25u
meas tran i_awake avg i(vsense) from=29.5u to=30u
let t_ready1_us = (t_ready1 - 25u)*1e6
let iawake_ua = i_awake*1e6

* vdda ramping with pd high
meas tran i_vdda_ramp_peak min i(vsupa) from=65u to=80u
meas tran i_vdda_settled avg i(vsupa) from=75u to=80u
let idda_ramp_peak_ua = -i_vdda_ramp_peak*1e6
let idda_ramp_settled_na = -i_vdda_settled*1e9

* last wake at code 255
meas tran ifinal avg i(vsense) from=94.5u to=95u
meas tran t_release when v(pd)=0.9 fall=1 td=79u
meas tran t_ready when v(ready)=0.9 rise=1 td=80u
let error_lsb = (i(vsense) - ifinal)/lsb
let outside = (abs(error_lsb) gt 1)*(time gt t_release)
let t_wake_us = (vecmax(outside*time) - t_release)*1e6
meas tran error_ready_lsb find error_lsb at=t_ready
let t_ready_us = (t_ready - t_release)*1e6
let ifinal_ua = ifinal*1e6

print ipd_noddd_na ipd_noddd_down_na ipd_noddd_awake_na en_noddd_max_v en_gated_max_v
print en_ramp_max_v kick_ramp_max_v idda_logic_ramp_peak_ua idda_logic_ramp_settled_na t_ready1_us iawake_ua
print idda_ramp_peak_ua idda_ramp_settled_na t_wake_us t_ready_us error_ready_lsb ifinal_ua
.endc
.end
