* code 255 on every code pin and the range on half_scale, loaded by one strobe after reset

vrst rsts 0 PWL(0 0 300n 0 301n {vddd})
vcode7 codes7 0 {vddd}
vcode6 codes6 0 {vddd}
vcode5 codes5 0 {vddd}
vcode4 codes4 0 {vddd}
vcode3 codes3 0 {vddd}
vcode2 codes2 0 {vddd}
vcode1 codes1 0 {vddd}
vcode0 codes0 0 {vddd}
vhalfs halfs 0 {half*vddd}
vload loads 0 PWL(0 0 400n 0 401n {vddd} 500n {vddd} 501n 0)
