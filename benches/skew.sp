* mendac steering line under skew between en_a and kick, code 255

.include include/frame.inc
.include include/load.inc
.include include/static.inc

vcode code 0 255

* en_a and kick from their buffers, with 1 ns of skew at each edge
* A: a wake with kick 1 ns after en_a. B: pd during the kick, with kick's clear 1 ns before en_a's.
* C and D: the same two edges skewed the other way.
ven ctl_en 0 PWL(0 0 1u 0 1.0002u {vddd} 3u {vddd} 3.0002u 0 4u 0 4.0002u {vddd} 4.501u {vddd} 4.5012u 0
+ 6.001u 0 6.0012u {vddd} 6.5u {vddd} 6.5002u 0)
vkick ctl_kick 0 PWL(0 0 1.001u 0 1.0012u {vddd} 2u {vddd} 2.0002u 0 4u 0 4.0002u {vddd} 4.5u {vddd} 4.5002u 0
+ 6u 0 6.0002u {vddd} 6.501u {vddd} 6.5012u 0)

.control
option klu method=gear
save v(xdut.steer)
tran 0.5n 7.5u
meas tran steer_a max v(xdut.steer) from=0.99u to=1.5u
meas tran steer_b max v(xdut.steer) from=4.49u to=5u
meas tran steer_c max v(xdut.steer) from=5.99u to=6.49u
meas tran steer_d max v(xdut.steer) from=6.49u to=7u

* the line itself: high once the kick of wake A has ended
meas tran steer_on_v min v(xdut.steer) from=2.5u to=2.9u
let steer_glitch_v = max(max(steer_a, steer_b), max(steer_c, steer_d))
print steer_a steer_b steer_c steer_d steer_glitch_v steer_on_v
.endc
.end
