* mendac bias line load

.include include/frame.inc
.include include/load.inc
.include include/static.inc

vcode code 0 255
ven ctl_en 0 {vddd}
vkick ctl_kick 0 0
vhalf ctl_half 0 0

* probe each line with a small-signal current
* The load seen through the unit cascodes grows toward low frequency, so each line is swept from 1 kHz to
* 10 MHz and the largest imag(Y)/omega is taken.
iprobep 0 xdut.vbp dc 0 ac 1
iprobec 0 xdut.vbc dc 0 ac 0

.control
ac dec 10 1k 10meg
let cvbp_off_pf = vecmax(imag(1/v(xdut.vbp))/(2*pi*real(frequency)))*1e12
alter iprobep ac = 0
alter iprobec ac = 1
ac dec 10 1k 10meg
let cvbc_off_pf = vecmax(imag(1/v(xdut.vbc))/(2*pi*real(frequency)))*1e12

op
let kick_high = v(vddd)
alter vkick dc = kick_high
alter iprobep ac = 1
alter iprobec ac = 0
ac dec 10 1k 10meg
let cvbp_on_pf = vecmax(imag(1/v(xdut.vbp))/(2*pi*real(frequency)))*1e12
alter iprobep ac = 0
alter iprobec ac = 1
ac dec 10 1k 10meg
let cvbc_on_pf = vecmax(imag(1/v(xdut.vbc))/(2*pi*real(frequency)))*1e12

* gather the four plots' figures
let cvbp_off_pf = ac1.cvbp_off_pf
let cvbc_off_pf = ac2.cvbc_off_pf
let cvbp_on_pf = ac3.cvbp_on_pf
let cvbc_on_pf = ac4.cvbc_on_pf
let every = vector(4)
let every[0] = cvbp_off_pf
let every[1] = cvbc_off_pf
let every[2] = cvbp_on_pf
let every[3] = cvbc_on_pf
let cmax_pf = vecmax(every)
print cvbp_off_pf cvbc_off_pf cvbp_on_pf cvbc_on_pf cmax_pf
.endc
.end
