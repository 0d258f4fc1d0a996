* mendac switch drop

* blocks that signoff/switch.toml does not supply
.include ../spice/mendac_dump.spice

* supplies through their source resistance
vsupa supa 0 {vdd}
rsupa supa vdda 1
vsupd supd 0 {vddd}
rsupd supd vddd 1

* d and steer high, as the register and the bias block drive them
rd vddd d 1k
rsteer vddd steer 1k

* each line fed with its cell's current, 200 nA a unit, and the cell's output resistance
i16 vdda line16 3.2u
r16 vdda line16 625meg
i8 vdda line8 1.6u
r8 vdda line8 1250meg
i4 vdda line4 0.8u
r4 vdda line4 2500meg
i2 vdda line2 0.4u
r2 vdda line2 5g
i1 vdda line1 0.2u
r1 vdda line1 10g

xs16 vdda 0 d steer line16 out dump mendac_switch16
xs8 vdda 0 d steer line8 out dump mendac_switch8
xs4 vdda 0 d steer line4 out dump mendac_switch4
xs2 vdda 0 d steer line2 out dump mendac_switch2
xs1 vdda 0 d steer line1 out dump mendac_switch1

* LED driver input on out, the dump clamp on dump
.include include/load.inc
xdump dump 0 mendac_dump

* solve the point once, in .control alone
.control
op
let drop16_mv = (v(line16) - v(out))*1e3
let drop8_mv = (v(line8) - v(out))*1e3
let drop4_mv = (v(line4) - v(out))*1e3
let drop2_mv = (v(line2) - v(out))*1e3
let drop1_mv = (v(line1) - v(out))*1e3
print drop16_mv drop8_mv drop4_mv drop2_mv drop1_mv
.endc
.end
