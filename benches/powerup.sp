* mendac logic supply ramp with the enable's flop at transistor level

* supplies through their source resistance, vddd ramping with vdda up and pd high
vsupa supa 0 {vdd}
rsupa supa vdda 1
vsupd supd 0 PWL(0 0 2u 0 12u {vddd})
rsupd supd vddd 1

.include include/dut.inc
.include include/load.inc

* enable and kick flops of the kit, held clear by pd
* While pd is high the logic holds each flop's RESET_B low, so its output follows the clear from the lowest
* vddd at which the cell conducts, whatever state its latch powers up in. D is high, as for a logic that
* would wake, and the clock rests low.
xflop_en 0 vddd 0 0 0 vddd vddd qen sky130_fd_sc_hd__dfrtp_1
xflop_kick 0 vddd 0 0 0 vddd vddd qkick sky130_fd_sc_hd__dfrtp_1
xben qen 0 0 vddd vddd en_a sky130_fd_sc_hd__buf_2
xbkick qkick 0 0 vddd vddd kick sky130_fd_sc_hd__buf_2

* code register, cleared only by rst_n, so every line is taken to power up high
bth1 dth1 0 v=v(vddd)
bth2 dth2 0 v=v(vddd)
bth3 dth3 0 v=v(vddd)
bth4 dth4 0 v=v(vddd)
bth5 dth5 0 v=v(vddd)
bth6 dth6 0 v=v(vddd)
bth7 dth7 0 v=v(vddd)
bth8 dth8 0 v=v(vddd)
bth9 dth9 0 v=v(vddd)
bth10 dth10 0 v=v(vddd)
bth11 dth11 0 v=v(vddd)
bth12 dth12 0 v=v(vddd)
bth13 dth13 0 v=v(vddd)
bth14 dth14 0 v=v(vddd)
bth15 dth15 0 v=v(vddd)
bb0 db0 0 v=v(vddd)
bb1 db1 0 v=v(vddd)
bb2 db2 0 v=v(vddd)
bb3 db3 0 v=v(vddd)
bhalf dhalf 0 v=v(vddd)
xbth1 dth1 0 0 vddd vddd th1 sky130_fd_sc_hd__buf_2
xbth2 dth2 0 0 vddd vddd th2 sky130_fd_sc_hd__buf_2
xbth3 dth3 0 0 vddd vddd th3 sky130_fd_sc_hd__buf_2
xbth4 dth4 0 0 vddd vddd th4 sky130_fd_sc_hd__buf_2
xbth5 dth5 0 0 vddd vddd th5 sky130_fd_sc_hd__buf_2
xbth6 dth6 0 0 vddd vddd th6 sky130_fd_sc_hd__buf_2
xbth7 dth7 0 0 vddd vddd th7 sky130_fd_sc_hd__buf_2
xbth8 dth8 0 0 vddd vddd th8 sky130_fd_sc_hd__buf_2
xbth9 dth9 0 0 vddd vddd th9 sky130_fd_sc_hd__buf_2
xbth10 dth10 0 0 vddd vddd th10 sky130_fd_sc_hd__buf_2
xbth11 dth11 0 0 vddd vddd th11 sky130_fd_sc_hd__buf_2
xbth12 dth12 0 0 vddd vddd th12 sky130_fd_sc_hd__buf_2
xbth13 dth13 0 0 vddd vddd th13 sky130_fd_sc_hd__buf_2
xbth14 dth14 0 0 vddd vddd th14 sky130_fd_sc_hd__buf_2
xbth15 dth15 0 0 vddd vddd th15 sky130_fd_sc_hd__buf_2
xbb0 db0 0 0 vddd vddd b0 sky130_fd_sc_hd__buf_2
xbb1 db1 0 0 vddd vddd b1 sky130_fd_sc_hd__buf_2
xbb2 db2 0 0 vddd vddd b2 sky130_fd_sc_hd__buf_2
xbb3 db3 0 0 vddd vddd b3 sky130_fd_sc_hd__buf_2
xbhalf dhalf 0 0 vddd vddd half_a sky130_fd_sc_hd__buf_2

.control
option klu method=gear
save i(vsupa) i(vsense) v(en_a) v(kick) v(vddd) v(qen)
tran 20n 20u
meas tran en_max_v max v(en_a)
meas tran kick_max_v max v(kick)
meas tran qen_max_v max v(qen)
meas tran i_out_peak max i(vsense)
meas tran i_peak min i(vsupa)
meas tran i_settled avg i(vsupa) from=15u to=20u
let out_peak_na = i_out_peak*1e9
let idd_peak_na = -i_peak*1e9
let idd_settled_na = -i_settled*1e9
print en_max_v kick_max_v qen_max_v out_peak_na idd_peak_na idd_settled_na
.endc
.end
