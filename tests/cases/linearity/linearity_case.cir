linearity post test curve
vcode code 0 0
* 2 nA offset, 200 nA steps, step 96 is 50 nA long and step 160 is 30 nA short
bdac 0 sense i = 2n + 200n*v(code) + 50n*u(v(code)-95.5) - 30n*u(v(code)-159.5)
vsense sense 0 0
* Tighten reltol because the default of 1e-3 lets Newton stop with a stale
* B-source value when a step changes by less than 0.1 % of the current
.options reltol=1e-7 abstol=1e-15
.dc vcode 0 255 1
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata linearity.dat i(vsense)
.endc
.end
