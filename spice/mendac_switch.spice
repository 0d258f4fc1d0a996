* mendac steering switch
.subckt mendac_switch vdda vssa d steer line out dump weight=1

* input NAND, so the cell steers to dump while steer is low and the register keeps its code
* Every PMOS here is 0.35 um long, because at 0.15 um each leaks 18 nA at ff_hot in power-down. With steer low
* the series NMOS is off, so a floating line draws nothing while the logic supply is absent.
xin_na dn d ns vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xin_nb ns steer vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xin_pa dn d vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
xin_pb dn steer vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
xbu_n dp dn vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbu_p dp dn vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26

* low-crossing gate drivers
* strong pull-down and a long, weak pull-up, so both gates are low together for a moment and the line never
* loses its path while the current changes sides
xgo_n gout dp vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xgo_p gout dp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.6 ad=0.12 as=0.12 pd=1.42 ps=1.42
xgd_n gdump dn vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xgd_p gdump dn vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.6 ad=0.12 as=0.12 pd=1.42 ps=1.42

* steering pair
* lvt, 0.42 um of width a unit: about 10 mV of drop at one current density for every cell
xsout out gout line vdda sky130_fd_pr__pfet_01v8_lvt w={0.42*weight} l=0.35 ad={0.12*weight} as={0.12*weight} pd={0.84*weight+0.58} ps={0.84*weight+0.58}
xsdump dump gdump line vdda sky130_fd_pr__pfet_01v8_lvt w={0.42*weight} l=0.35 ad={0.12*weight} as={0.12*weight} pd={0.84*weight+0.58} ps={0.84*weight+0.58}
.ends
