* mendac analog core
.subckt mendac_core vdda vssa iref out pd_a kick th1 th2 th3 th4 th5 th6 th7 th8 th9 th10 th11 th12 th13 th14 th15 b0 b1 b2 b3

xbias vdda vssa iref pd_a kick vbp vbc mendac_bias
xarray vdda vbp vbc u1 u2 u3 u4 u5 u6 u7 u8 u9 u10 u11 u12 u13 u14 u15 b3l b2l b1l b0l dump mendac_array
xdump dump vssa mendac_dump

* unary switches
xsu1 vdda vssa th1 u1 out dump mendac_switch weight=16
xsu2 vdda vssa th2 u2 out dump mendac_switch weight=16
xsu3 vdda vssa th3 u3 out dump mendac_switch weight=16
xsu4 vdda vssa th4 u4 out dump mendac_switch weight=16
xsu5 vdda vssa th5 u5 out dump mendac_switch weight=16
xsu6 vdda vssa th6 u6 out dump mendac_switch weight=16
xsu7 vdda vssa th7 u7 out dump mendac_switch weight=16
xsu8 vdda vssa th8 u8 out dump mendac_switch weight=16
xsu9 vdda vssa th9 u9 out dump mendac_switch weight=16
xsu10 vdda vssa th10 u10 out dump mendac_switch weight=16
xsu11 vdda vssa th11 u11 out dump mendac_switch weight=16
xsu12 vdda vssa th12 u12 out dump mendac_switch weight=16
xsu13 vdda vssa th13 u13 out dump mendac_switch weight=16
xsu14 vdda vssa th14 u14 out dump mendac_switch weight=16
xsu15 vdda vssa th15 u15 out dump mendac_switch weight=16

* binary switches
xsb3 vdda vssa b3 b3l out dump mendac_switch weight=8
xsb2 vdda vssa b2 b2l out dump mendac_switch weight=4
xsb1 vdda vssa b1 b1l out dump mendac_switch weight=2
xsb0 vdda vssa b0 b0l out dump mendac_switch weight=1

* estimated wire loads, 0.1 fF/um from the floorplan
* cell lines: 16 rows of 70 um plus a 100 um trunk
* bias lines: 16 rows each way through the array, 2.2 mm
* out and dump: 200 um from the switches to the pin
cwu1 u1 vdda 120f
cwu2 u2 vdda 120f
cwu3 u3 vdda 120f
cwu4 u4 vdda 120f
cwu5 u5 vdda 120f
cwu6 u6 vdda 120f
cwu7 u7 vdda 120f
cwu8 u8 vdda 120f
cwu9 u9 vdda 120f
cwu10 u10 vdda 120f
cwu11 u11 vdda 120f
cwu12 u12 vdda 120f
cwu13 u13 vdda 120f
cwu14 u14 vdda 120f
cwu15 u15 vdda 120f
cwb3 b3l vdda 120f
cwb2 b2l vdda 120f
cwb1 b1l vdda 120f
cwb0 b0l vdda 120f
cwvbp vbp vdda 220f
cwvbc vbc vdda 220f
cwout out vssa 20f
cwdump dump vssa 20f
cwiref iref vssa 20f
.ends
