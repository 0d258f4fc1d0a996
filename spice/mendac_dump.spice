* mendac dump clamp
.subckt mendac_dump dump vssa

* sized like the LED driver's input, so dump sits near out and the units see one drain voltage
xmd dump dump vssa vssa sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
.ends
