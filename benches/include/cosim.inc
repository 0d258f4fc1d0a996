* logic in d_cosim and its pins

.include logic.inc

xlogic vddd 0 clk rst_n pd load code7 code6 code5 code4 code3 code2 code1 code0 half_scale
+ th1 th2 th3 th4 th5 th6 th7 th8 th9 th10 th11 th12 th13 th14 th15 b0 b1 b2 b3 en_a kick half_a ready mendac_logic

* pin source resistance and load
* Every pin but the clock has 1 kOhm of source resistance and 50 fF of pin load, which gives each edge a
* real slope. The clock pin has no capacitor. It feeds only the logic model, which has no input capacitance, and the
* sine clock keeps a finite edge of its own, while a capacitor there sets the time step at every cycle.
rcode0 codes0 code0 1k
ccode0 code0 0 50f
rcode1 codes1 code1 1k
ccode1 code1 0 50f
rcode2 codes2 code2 1k
ccode2 code2 0 50f
rcode3 codes3 code3 1k
ccode3 code3 0 50f
rcode4 codes4 code4 1k
ccode4 code4 0 50f
rcode5 codes5 code5 1k
ccode5 code5 0 50f
rcode6 codes6 code6 1k
ccode6 code6 0 50f
rcode7 codes7 code7 1k
ccode7 code7 0 50f
rclk clks clk 1k
rrst rsts rst_n 1k
crst rst_n 0 50f
rpd pds pd 1k
cpd pd 0 50f
rload loads load 1k
cload load 0 50f
rhalf halfs half_scale 1k
chalf half_scale 0 50f
cready ready 0 50f
