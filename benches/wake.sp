* mendac wake-up from a settled power-down at code 255

.include include/frame.inc
.include include/load.inc
.include include/cosim.inc

* reset, then code 255 loaded in power-down
.include include/code255.inc

* 10 MHz sine clock, as from a crystal oscillator, stopped at a trough from 1.075 us to 51.475 us
* A sine sets no breakpoints, which keeps the run three times shorter than with a pulse source. Between LED
* pulses the host stops the clock, so the wake comes after 50 us of power-down with no clock edge.
vclkrun clkrun 0 PWL(0 {vddd} 1075n {vddd} 1076n 0 51475n 0 51476n {vddd})
bclk clks 0 v=v(clkrun) > {vddd/2} ? {vddd/2}*(1 + sin(2*pi*10e6*time)) : 0

* release power-down at 52 us
vpd pds 0 PWL(0 {vddd} 52u {vddd} 52.001u 0)

.control
option klu method=gear
save i(vsense) v(pd) v(en_a) v(kick) v(ready) v(iref) v(vddd)
tran 20n 62u
meas tran t_release when v(pd)={vddd/2} fall=1
meas tran t_kick_end when v(kick)={vddd/2} fall=1
meas tran t_ready when v(ready)={vddd/2} rise=1
meas tran ifinal avg i(vsense) from=61.5u to=62u

* settle to 1 LSB of the final current
let lsb = ifinal/255
let error_lsb = (i(vsense) - ifinal)/lsb
let outside = (abs(error_lsb) gt 1)*(time gt t_release)
let t_wake_us = (vecmax(outside*time) - t_release)*1e6

meas tran error_kick_lsb find error_lsb at=t_kick_end
meas tran error_ready_lsb find error_lsb at=t_ready
let t_ready_us = (t_ready - t_release)*1e6
let kick_us = (t_kick_end - t_release)*1e6
let ifinal_ua = ifinal*1e6

* 1 uA node before the release, and the waveform for the post script
meas tran iref_before avg v(iref) from=51u to=52u
meas tran iref_settled avg v(iref) from=61.5u to=62u
let iref_down_mv = (iref_before - iref_settled)*1e3
set wr_singlescale
set wr_vecnames
wrdata wake.dat v(iref) v(en_a)
print t_wake_us t_ready_us kick_us error_kick_lsb error_ready_lsb ifinal_ua iref_down_mv
.endc
.end
