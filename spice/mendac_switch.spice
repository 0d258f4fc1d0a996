* mendac steering switches: one drawn cell for each weight, with its driver

* driver of every switch cell, drawn once and placed in each
.subckt mendac_swdrive vdda vssa d steer gout gdump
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
.ends

* The steering pairs: lvt, 0.42 um of width a unit of the cell's weight, so every cell runs at one current
* density and drops about 25 mV at tt, under 60 mV at ss_cold. Sizes are written out, because LVS can't take a
* weight parameter.

* weight 16: one unary cell, 3.2 uA
.subckt mendac_switch16 vdda vssa d steer line out dump
xdrv vdda vssa d steer gout gdump mendac_swdrive
xsout out gout line vdda sky130_fd_pr__pfet_01v8_lvt w=6.72 l=0.35 ad=1.92 as=1.92 pd=14.02 ps=14.02
xsdump dump gdump line vdda sky130_fd_pr__pfet_01v8_lvt w=6.72 l=0.35 ad=1.92 as=1.92 pd=14.02 ps=14.02
.ends

* weight 8: b3, 1.6 uA
.subckt mendac_switch8 vdda vssa d steer line out dump
xdrv vdda vssa d steer gout gdump mendac_swdrive
xsout out gout line vdda sky130_fd_pr__pfet_01v8_lvt w=3.36 l=0.35 ad=0.96 as=0.96 pd=7.3 ps=7.3
xsdump dump gdump line vdda sky130_fd_pr__pfet_01v8_lvt w=3.36 l=0.35 ad=0.96 as=0.96 pd=7.3 ps=7.3
.ends

* weight 4: b2, 0.8 uA
.subckt mendac_switch4 vdda vssa d steer line out dump
xdrv vdda vssa d steer gout gdump mendac_swdrive
xsout out gout line vdda sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.48 as=0.48 pd=3.94 ps=3.94
xsdump dump gdump line vdda sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.48 as=0.48 pd=3.94 ps=3.94
.ends

* weight 2: b1, 0.4 uA
.subckt mendac_switch2 vdda vssa d steer line out dump
xdrv vdda vssa d steer gout gdump mendac_swdrive
xsout out gout line vdda sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
xsdump dump gdump line vdda sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends

* weight 1: b0, 0.2 uA, the lvt's least width
.subckt mendac_switch1 vdda vssa d steer line out dump
xdrv vdda vssa d steer gout gdump mendac_swdrive
xsout out gout line vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsdump dump gdump line vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends
