* mendac wake-up from power-down at code 255

.include include/frame.inc
.include include/load.inc
.include include/cosim.inc

* reset, then code 255 loaded in power-down
.include include/code255.inc

* 10 MHz sine clock, as from a crystal oscillator
* A sine sets no breakpoints, which keeps the run three times shorter than with a pulse source.
vclk clks 0 SIN({vddd/2} {vddd/2} 10meg)

* release power-down at 2 us
vpd pds 0 PWL(0 {vddd} 2u {vddd} 2.001u 0)

.control
option klu method=gear
tran 20n 10u
meas tran t_release when v(pd)={vddd/2} fall=1
meas tran t_kick_end when v(kick)={vddd/2} fall=1
meas tran t_ready when v(ready)={vddd/2} rise=1
meas tran ifinal avg i(vsense) from=9.5u to=10u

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
print t_wake_us t_ready_us kick_us error_kick_lsb error_ready_lsb ifinal_ua
.endc
.end
