* mendac wake-up from a settled and a short power-down at code 255

.include include/frame.inc
.include include/load.inc
.include include/cosim.inc

* reset, then code 255 loaded in power-down

* range: 0 for 51.0 uA, 1 for 25.5 uA
.param half=0
.include include/code255.inc

* 10 MHz sine clock, as from a crystal oscillator
* A sine sets no breakpoints, which keeps the run three times shorter than with a pulse source. Between LED
* pulses the host stops the clock, so the first wake comes after 50 us of power-down with no clock edge. The
* stop and the restart fall on a trough.
vclkrun clkrun 0 PWL(0 {vddd} 1075n {vddd} 1076n 0 51475n 0 51476n {vddd})
bclk clks 0 v=v(clkrun) > {vddd/2} ? {vddd/2}*(1 + sin(2*pi*10e6*time)) : 0

* power-down: released at 52 us, then 1 us down from 67 us with the clock running
vpd pds 0 PWL(0 {vddd} 52u {vddd} 52.001u 0 67u 0 67.001u {vddd} 68u {vddd} 68.001u 0)

.control
option klu method=gear
save i(vsense) v(pd) v(en_a) v(kick) v(ready) v(iref) v(vddd)
* The step must stay at 20 ns or less, because at 50 ns the logic misses the sine clock's edges and never
* reaches ready.
tran 20n 78u

* first wake, from a settled power-down
meas tran t_release when v(pd)={vddd/2} fall=1
meas tran t_kick_end when v(kick)={vddd/2} fall=1
meas tran t_ready when v(ready)={vddd/2} rise=1
meas tran ifinal avg i(vsense) from=61.5u to=62u

* settle to 1 LSB of the final current
let lsb = ifinal/255
let error_lsb = (i(vsense) - ifinal)/lsb
let outside = (abs(error_lsb) gt 1)*(time gt t_release)*(time lt 62u)
let t_wake_us = (vecmax(outside*time) - t_release)*1e6

* Every cell steers to dump through the kick, so the kick's residual is read on out once the lines have joined it
let t_kick_read = t_kick_end + 100n
meas tran error_kick_lsb find error_lsb at=t_kick_read
meas tran error_ready_lsb find error_lsb at=t_ready
let t_ready_us = (t_ready - t_release)*1e6
let kick_us = (t_kick_end - t_release)*1e6
let ifinal_ua = ifinal*1e6

* second wake, after 1 us of power-down
meas tran t_release2 when v(pd)={vddd/2} fall=2
meas tran t_ready2 when v(ready)={vddd/2} rise=2
meas tran ifinal2 avg i(vsense) from=77.5u to=78u
let error2_lsb = (i(vsense) - ifinal2)/lsb
let outside2 = (abs(error2_lsb) gt 1)*(time gt t_release2)*(time lt 78u)
let t_wake2_us = (vecmax(outside2*time) - t_release2)*1e6
meas tran error_ready2_lsb find error2_lsb at=t_ready2
let t_ready2_us = (t_ready2 - t_release2)*1e6

* 1 uA node before the release, and the waveform of the first wake for the post script
meas tran iref_before avg v(iref) from=51u to=52u
meas tran iref_settled avg v(iref) from=61.5u to=62u
let iref_down_mv = (iref_before - iref_settled)*1e3
set wr_singlescale
set wr_vecnames
wrdata wake.dat v(iref) v(en_a)
print t_wake_us t_ready_us kick_us error_kick_lsb error_ready_lsb ifinal_ua iref_down_mv
print t_wake2_us t_ready2_us error_ready2_lsb
.endc
.end
