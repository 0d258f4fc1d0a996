* LED driver input

vsense out led 0
xload led led 0 0 sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcload led 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
