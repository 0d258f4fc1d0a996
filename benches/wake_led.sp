* mendac wake at code 255 into an LED node that a second source holds at its working voltage

.include include/frame.inc
.include include/load.inc
.include include/cosim.inc

* reset, then code 255 loaded in power-down

* range: 0 for 51.0 uA, 1 for 25.5 uA
.param half=0
.include include/code255.inc

* 10 MHz sine clock, as from a crystal oscillator
vclk clks 0 SIN({vddd/2} {vddd/2} 10meg)

* power-down from the start, so the cell lines sit at their settled level, released at 2 us
vpd pds 0 PWL(0 {vddd} 2u {vddd} 2.001u 0)

* second LED driver source on the LED node: 51 uA with 10 MOhm, like the reference
iled 0 led 51u
rled led 0 10meg

.control
option klu method=gear
save i(vsense) v(led) v(pd) v(vddd)
* The step must stay at 20 ns or less, because at 50 ns the logic misses the sine clock's edges and never
* reaches ready.
tran 20n 6u
meas tran t_release when v(pd)={vddd/2} fall=1
meas tran led_held avg v(led) from=1.5u to=2u
meas tran led_low min v(led) from=2u to=6u
let led_held_mv = led_held*1e3
let led_dip_mv = (led_held - led_low)*1e3

* charge pulled from the node: the current that flows back from it into out
let pulled = -i(vsense)*(i(vsense) lt 0)*(time gt t_release)
meas tran q_pulled integ pulled from=2u to=6u
let q_pulled_pc = q_pulled*1e12
print led_held_mv led_dip_mv q_pulled_pc
.endc
.end
