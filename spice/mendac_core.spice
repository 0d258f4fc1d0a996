* mendac analog core
.subckt mendac_core vdda vssa iref out en_a kick half_a th1 th2 th3 th4 th5 th6 th7 th8 th9 th10 th11 th12 th13 th14 th15 b0 b1 b2 b3

xbias vdda vssa iref en_a kick half_a vbp vbc steer mendac_bias
xarray vdda vssa vbp vbc u1 u2 u3 u4 u5 u6 u7 u8 u9 u10 u11 u12 u13 u14 u15 b3l b2l b1l b0l dump mendac_array
xdump dump vssa mendac_dump

* unary switches
xsu1 vdda vssa th1 steer u1 out dump mendac_switch16
xsu2 vdda vssa th2 steer u2 out dump mendac_switch16
xsu3 vdda vssa th3 steer u3 out dump mendac_switch16
xsu4 vdda vssa th4 steer u4 out dump mendac_switch16
xsu5 vdda vssa th5 steer u5 out dump mendac_switch16
xsu6 vdda vssa th6 steer u6 out dump mendac_switch16
xsu7 vdda vssa th7 steer u7 out dump mendac_switch16
xsu8 vdda vssa th8 steer u8 out dump mendac_switch16
xsu9 vdda vssa th9 steer u9 out dump mendac_switch16
xsu10 vdda vssa th10 steer u10 out dump mendac_switch16
xsu11 vdda vssa th11 steer u11 out dump mendac_switch16
xsu12 vdda vssa th12 steer u12 out dump mendac_switch16
xsu13 vdda vssa th13 steer u13 out dump mendac_switch16
xsu14 vdda vssa th14 steer u14 out dump mendac_switch16
xsu15 vdda vssa th15 steer u15 out dump mendac_switch16

* binary switches
xsb3 vdda vssa b3 steer b3l out dump mendac_switch8
xsb2 vdda vssa b2 steer b2l out dump mendac_switch4
xsb1 vdda vssa b1 steer b1l out dump mendac_switch2
xsb0 vdda vssa b0 steer b0l out dump mendac_switch1

* estimated wire loads between the drawn blocks, 0.1 fF/um from the floorplan, until the core is drawn
* cell lines: 100 um from the array's trunks to the switches
* bias lines: 200 um from the bias block to the array's buses
* out and dump: 200 um from the switches to the pin
cwu1 u1 vdda 10f
cwu2 u2 vdda 10f
cwu3 u3 vdda 10f
cwu4 u4 vdda 10f
cwu5 u5 vdda 10f
cwu6 u6 vdda 10f
cwu7 u7 vdda 10f
cwu8 u8 vdda 10f
cwu9 u9 vdda 10f
cwu10 u10 vdda 10f
cwu11 u11 vdda 10f
cwu12 u12 vdda 10f
cwu13 u13 vdda 10f
cwu14 u14 vdda 10f
cwu15 u15 vdda 10f
cwb3 b3l vdda 10f
cwb2 b2l vdda 10f
cwb1 b1l vdda 10f
cwb0 b0l vdda 10f
cwvbp vbp vdda 20f
cwvbc vbc vdda 20f
cwout out vssa 20f
cwdump dump vssa 20f
cwiref iref vssa 20f
* steering line: 200 um from the bias block along the switches
cwsteer steer vssa 20f
.ends
