* mendac testbench frame

* supplies through their source resistance
vsupa supa 0 {vdd}
rsupa supa vdda 1
vsupd supd 0 {vddd}
rsupd supd vddd 1

.include dut.inc
