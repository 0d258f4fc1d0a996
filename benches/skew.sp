* mendac steering line under skew between en_a and kick at a pd during the kick, code 255

.include include/frame.inc
.include include/load.inc
.include include/static.inc

vcode code 0 255

* en_a and kick from their buffers, with 1 ns of skew at each pd
* Each wake raises both lines together, and pd comes during its kick. B: kick's clear 1 ns before en_a's.
* D: en_a's clear 1 ns before kick's.
ven ctl_en 0 PWL(0 0 0.5u 0 0.5002u {vddd} 1.001u {vddd} 1.0012u 0 1.5u 0 1.5002u {vddd} 2u {vddd} 2.0002u 0)
vkick ctl_kick 0 PWL(0 0 0.5u 0 0.5002u {vddd} 1u {vddd} 1.0002u 0 1.5u 0 1.5002u {vddd} 2.001u {vddd} 2.0012u 0)
vhalf ctl_half 0 0

.control
option klu method=gear
save v(xdut.steer)
* A pulse on steer lasts a few ns, so the step is held at 1 ns or less to catch its peak.
tran 1n 2.5u
meas tran steer_b max v(xdut.steer) from=0.99u to=1.49u
meas tran steer_d max v(xdut.steer) from=1.99u to=2.5u
let steer_glitch_v = max(steer_b, steer_d)
print steer_b steer_d steer_glitch_v
.endc
.end
