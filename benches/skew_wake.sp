* mendac steering line under skew between en_a and kick at a wake, code 255

.include include/frame.inc
.include include/load.inc
.include include/static.inc

vcode code 0 255

* en_a and kick from their buffers, with 1 ns of skew at each wake
* A: kick 1 ns after en_a, a whole kick, then pd. C: en_a 1 ns after kick.
ven ctl_en 0 PWL(0 0 0.5u 0 0.5002u {vddd} 1.5u {vddd} 1.5002u 0 2.001u 0 2.0012u {vddd})
vkick ctl_kick 0 PWL(0 0 0.501u 0 0.5012u {vddd} 1u {vddd} 1.0002u 0 2u 0 2.0002u {vddd})
vhalf ctl_half 0 0

.control
option klu method=gear
save v(xdut.steer)
* A pulse on steer lasts a few ns, so the step is held at 1 ns or less to catch its peak.
tran 1n 2.5u
meas tran steer_a max v(xdut.steer) from=0.49u to=0.99u
meas tran steer_c max v(xdut.steer) from=1.99u to=2.5u

* the line itself: high once the kick of wake A has ended
meas tran steer_on_v min v(xdut.steer) from=1.2u to=1.45u
let steer_glitch_v = max(steer_a, steer_c)
print steer_a steer_c steer_glitch_v steer_on_v
.endc
.end
