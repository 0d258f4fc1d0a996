* static code drive

* decode the code node into logic levels
* Each level goes through its own buf_2 on vddd, as the register's flops would drive it.
bth1 dth1 0 v=v(code) > 15.5 ? {vddd} : 0
bth2 dth2 0 v=v(code) > 31.5 ? {vddd} : 0
bth3 dth3 0 v=v(code) > 47.5 ? {vddd} : 0
bth4 dth4 0 v=v(code) > 63.5 ? {vddd} : 0
bth5 dth5 0 v=v(code) > 79.5 ? {vddd} : 0
bth6 dth6 0 v=v(code) > 95.5 ? {vddd} : 0
bth7 dth7 0 v=v(code) > 111.5 ? {vddd} : 0
bth8 dth8 0 v=v(code) > 127.5 ? {vddd} : 0
bth9 dth9 0 v=v(code) > 143.5 ? {vddd} : 0
bth10 dth10 0 v=v(code) > 159.5 ? {vddd} : 0
bth11 dth11 0 v=v(code) > 175.5 ? {vddd} : 0
bth12 dth12 0 v=v(code) > 191.5 ? {vddd} : 0
bth13 dth13 0 v=v(code) > 207.5 ? {vddd} : 0
bth14 dth14 0 v=v(code) > 223.5 ? {vddd} : 0
bth15 dth15 0 v=v(code) > 239.5 ? {vddd} : 0
bb0 db0 0 v=(floor((v(code) + 0.25)/1) - 2*floor((v(code) + 0.25)/2))*{vddd}
bb1 db1 0 v=(floor((v(code) + 0.25)/2) - 2*floor((v(code) + 0.25)/4))*{vddd}
bb2 db2 0 v=(floor((v(code) + 0.25)/4) - 2*floor((v(code) + 0.25)/8))*{vddd}
bb3 db3 0 v=(floor((v(code) + 0.25)/8) - 2*floor((v(code) + 0.25)/16))*{vddd}

* buffer the lines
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
xben ctl_en 0 0 vddd vddd en_a sky130_fd_sc_hd__buf_2
xbkick ctl_kick 0 0 vddd vddd kick sky130_fd_sc_hd__buf_2
xbhalf ctl_half 0 0 vddd vddd half_a sky130_fd_sc_hd__buf_2
