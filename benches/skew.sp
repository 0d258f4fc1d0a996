* mendac steering line under skew between en_a and kick, code 255

.include include/frame.inc
.include include/load.inc
.include include/static.inc

vcode code 0 255

* en_a and kick from their buffers, with 1 ns of skew at each edge
* A: a wake with kick 1 ns after en_a. B: pd during the kick, with kick's clear 1 ns before en_a's.
* C and D: the same two edges skewed the other way.
ven ctl_en 0 PWL(0 0 0.5u 0 0.5002u {vddd} 1.5u {vddd} 1.5002u 0 2u 0 2.0002u {vddd} 2.501u {vddd} 2.5012u 0
+ 3.001u 0 3.0012u {vddd} 3.5u {vddd} 3.5002u 0)
vkick ctl_kick 0 PWL(0 0 0.501u 0 0.5012u {vddd} 1u {vddd} 1.0002u 0 2u 0 2.0002u {vddd} 2.5u {vddd} 2.5002u 0
+ 3u 0 3.0002u {vddd} 3.501u {vddd} 3.5012u 0)
vhalf ctl_half 0 0

.control
option klu method=gear
save v(xdut.steer)
* A pulse on steer lasts a few ns, so the step is held at 1 ns or less to catch its peak.
tran 1n 4u
meas tran steer_a max v(xdut.steer) from=0.49u to=0.99u
meas tran steer_b max v(xdut.steer) from=2.49u to=2.99u
meas tran steer_c max v(xdut.steer) from=2.99u to=3.49u
meas tran steer_d max v(xdut.steer) from=3.49u to=4u

* the line itself: high once the kick of wake A has ended
meas tran steer_on_v min v(xdut.steer) from=1.2u to=1.45u
let steer_glitch_v = max(max(steer_a, steer_b), max(steer_c, steer_d))
print steer_a steer_b steer_c steer_d steer_glitch_v steer_on_v
.endc
.end
