* mendac control logic

.subckt mendac_logic vddd vssd clk rst_n pd load code7 code6 code5 code4 code3 code2 code1 code0 half_scale
+ th1 th2 th3 th4 th5 th6 th7 th8 th9 th10 th11 th12 th13 th14 th15 b0 b1 b2 b3 en_a kick half_a ready

* Sample the inputs
* Levels between the thresholds read as unknown, which d_cosim ignores, so the
* last valid level is held.
ain [%vd(clk vssd) %vd(rst_n vssd) %vd(pd vssd) %vd(load vssd)
+ %vd(code7 vssd) %vd(code6 vssd) %vd(code5 vssd) %vd(code4 vssd)
+ %vd(code3 vssd) %vd(code2 vssd) %vd(code1 vssd) %vd(code0 vssd) %vd(half_scale vssd)]
+ [dclk drst_n dpd dload dcode7 dcode6 dcode5 dcode4 dcode3 dcode2 dcode1 dcode0 dhalf_scale] logic_in
.model logic_in adc_bridge in_low={0.35*vddd} in_high={0.65*vddd} rise_delay=10p fall_delay=10p

* Run the Verilator model
* The shim maps the first port of each vector to its most significant bit.
* Its state is static, so a deck holds one instance of this subcircuit.
acosim [dhalf_scale dcode7 dcode6 dcode5 dcode4 dcode3 dcode2 dcode1 dcode0 dload dpd drst_n dclk]
+ [dhalf_a dready dkick den_a db3 db2 db1 db0
+ dth15 dth14 dth13 dth12 dth11 dth10 dth9 dth8 dth7 dth6 dth5 dth4 dth3 dth2 dth1] ctrl
.model ctrl d_cosim simulation="$ROOT/build/cosim/mendac_ctrl_cosim.so" delay=0.3n

* Drive the outputs
aout [dth1 dth2 dth3 dth4 dth5 dth6 dth7 dth8 dth9 dth10 dth11 dth12 dth13 dth14 dth15
+ db0 db1 db2 db3 den_a dkick dhalf_a dready]
+ [ath1 ath2 ath3 ath4 ath5 ath6 ath7 ath8 ath9 ath10 ath11 ath12 ath13 ath14 ath15
+ ab0 ab1 ab2 ab3 aen_a akick ahalf_a aready] logic_out
.model logic_out dac_bridge out_low=0 out_high={vddd} out_undef={0.5*vddd} t_rise=0.2n t_fall=0.2n

* Buffer the outputs
xth1 ath1 vssd vssd vddd vddd th1 sky130_fd_sc_hd__buf_2
xth2 ath2 vssd vssd vddd vddd th2 sky130_fd_sc_hd__buf_2
xth3 ath3 vssd vssd vddd vddd th3 sky130_fd_sc_hd__buf_2
xth4 ath4 vssd vssd vddd vddd th4 sky130_fd_sc_hd__buf_2
xth5 ath5 vssd vssd vddd vddd th5 sky130_fd_sc_hd__buf_2
xth6 ath6 vssd vssd vddd vddd th6 sky130_fd_sc_hd__buf_2
xth7 ath7 vssd vssd vddd vddd th7 sky130_fd_sc_hd__buf_2
xth8 ath8 vssd vssd vddd vddd th8 sky130_fd_sc_hd__buf_2
xth9 ath9 vssd vssd vddd vddd th9 sky130_fd_sc_hd__buf_2
xth10 ath10 vssd vssd vddd vddd th10 sky130_fd_sc_hd__buf_2
xth11 ath11 vssd vssd vddd vddd th11 sky130_fd_sc_hd__buf_2
xth12 ath12 vssd vssd vddd vddd th12 sky130_fd_sc_hd__buf_2
xth13 ath13 vssd vssd vddd vddd th13 sky130_fd_sc_hd__buf_2
xth14 ath14 vssd vssd vddd vddd th14 sky130_fd_sc_hd__buf_2
xth15 ath15 vssd vssd vddd vddd th15 sky130_fd_sc_hd__buf_2
xb0 ab0 vssd vssd vddd vddd b0 sky130_fd_sc_hd__buf_2
xb1 ab1 vssd vssd vddd vddd b1 sky130_fd_sc_hd__buf_2
xb2 ab2 vssd vssd vddd vddd b2 sky130_fd_sc_hd__buf_2
xb3 ab3 vssd vssd vddd vddd b3 sky130_fd_sc_hd__buf_2
xen_a aen_a vssd vssd vddd vddd en_a sky130_fd_sc_hd__buf_2
xkick akick vssd vssd vddd vddd kick sky130_fd_sc_hd__buf_2
xhalf_a ahalf_a vssd vssd vddd vddd half_a sky130_fd_sc_hd__buf_2
xready aready vssd vssd vddd vddd ready sky130_fd_sc_hd__buf_2

.ends mendac_logic
