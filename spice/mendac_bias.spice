* mendac bias

* matched NMOS unit: the row's source (W/L 1) and its lvt cascode on one strip, mid without a contact
* The reference diode and the x8 leg are nine of these, each an instance with its own mismatch draw.
.subckt mendac_bias_nunit vssa g d
xsrc mid g vssa vssa sky130_fd_pr__nfet_01v8 w=16 l=16 ad=4.64 as=4.64 pd=32.6 ps=32.6
xcas d g mid vssa sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.6 ps=32.6
.ends

* PMOS unit of the vbp stack, the array's unit drawn in the same cell, mid without a contact
.subckt mendac_bias_punit vdda vbp vbc d
xsrc mid vbp vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=9 ad=0.125 as=0.29 pd=1.25 ps=2.58
xcas d vbc mid vdda sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.125 pd=2.58 ps=1.25
.ends

.subckt mendac_bias vdda vssa iref en_a kick half_a vbp vbc steer

* enable input and its keeper
* en_a comes from the logic on vddd. While it sits below the inverter's threshold the keeper holds it at
* vssa, so a logic supply that is absent or still ramping leaves the core powered down. The logic's buffer
* overdrives the keeper (about 15 uA at its peak) when it raises en_a, and the keeper then turns off, so
* neither state draws current.
* The first inverter drives the dummies' channels, so it is wider than the rest.
xien_n pd_i en_a vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xien_p pd_i en_a vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xkeep en_a pd_i vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xipd_n en_i pd_i vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xipd_p en_i pd_i vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26

* kick gated by the enable
* A floating kick with the logic supply absent draws no current here and can't connect the kick diodes.
xkkna kickb kick nkk vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xkknb nkk en_i vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xkkpa kickb kick vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
xkkpb kickb en_i vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
xkki_n kick_i kickb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xkki_p kick_i kickb vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26

* range gated by the enable
* half_i steers four of the x8 leg's units to vdda and halves the kick sinks. It is gated by the raw enable, as
* kickg is, so a floating half_a draws nothing in power-down, and it has settled before en_i closes the legs.
xhgna halfg half_a nhg vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xhgnb nhg en_a vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xhgpa halfg half_a vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
xhgpb halfg en_a vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
xhi_n half_i halfg vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xhi_p half_i halfg vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26

* kick of the sinks that the half range drops, kick_i and halfg
xkfna nkfb kick_i nkfn vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xkfnb nkfn halfg vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xkfpa nkfb kick_i vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
xkfpb nkfb halfg vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
xkfi_n kickf nkfb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xkfi_p kickf nkfb vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26

* steering line, high only while en_a is high and kick is low
* Every cell steers to dump while steer is low, so through the kick the cell lines charge to the dump clamp's
* level before they join out. kick is gated by the raw enable, so a floating kick draws nothing while the keeper
* holds en_a low. At a wake en_a and kick rise together, and kickg has fallen long before en_i, which waits on
* the dummies' channels, can raise steer. At pd during the kick en_a forces steerb high before kick's fall can
* pass kickg.
xsgna kickg kick nsg vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xsgnb nsg en_a vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xsgpa kickg kick vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
xsgpb kickg en_a vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
xstna steerb en_a nst1 vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xstnb nst1 en_i nst2 vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xstnc nst2 kickg vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xstpa steerb en_a vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
xstpb steerb en_i vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
xstpc steerb kickg vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
* rising edge delayed
* steer rises only once steerb has stayed low through two slow inverters, so a pulse of skew between the en_a
* and kick flops can't reach the switches, while a fall of steer passes at once.
xsdan steerd1 steerb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsdap steerd1 steerb vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsdbn steerd2 steerd1 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsdbp steerd2 steerd1 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42

* NOR drives the 19 switch inputs, about 0.1 pF with their wires
xsona steer steerb vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsonb steer steerd2 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsopa nso steerb vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsopb steer steerd2 nso vdda sky130_fd_pr__pfet_01v8 w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* reference diode, the 1 uA node
* W/L 1 puts VGS near 0.62 V at 1 uA, so iref stays within 0.5% of 1.00 uA; 256 um2 for a 0.37% ratio sigma
* The lvt device on top shares the gate and holds the diode's drain at 0.15 to 0.18 V. Each unit of the x8 leg
* carries the same pair, so its source's drain sits there too whatever vbp does (0.47 V at ss_cold, 0.77 V at
* ff_hot).
xmr vssa iref iref mendac_bias_nunit

* x8 leg into the vbp stack, two halves of four units, opened at their drains in power-down
* In the half range the second half is steered to vdda, not opened, so both halves leave triode at every wake and
* give the 1 uA node the charge that its dummies cancel. The lvt cascodes hold both halves' sources still, so the
* few mV across the second half's extra switch never reach the mirror. Every switch here is 2 um: the first half's
* at 1 um, with the pair's on-resistance, sent plain Newton from scratch to gmin stepping at ss_cold.
* The row, from one end: dummy, a b b a, reference, a b b a, dummy. Both halves and the reference share the
* centroid, and a half sits at offsets 1 and 4, the other at 2 and 3, so a quadratic gradient parts them least.
* The end dummies are the unit with every node on vssa but its mid, which the drawing leaves floating too.
xmd1 vssa vssa vssa mendac_bias_nunit
xma1 vssa iref n8ca mendac_bias_nunit
xma2 vssa iref n8ca mendac_bias_nunit
xma3 vssa iref n8ca mendac_bias_nunit
xma4 vssa iref n8ca mendac_bias_nunit
xsw8a vbp en_i n8ca vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmb1 vssa iref n8cb mendac_bias_nunit
xmb2 vssa iref n8cb mendac_bias_nunit
xmb3 vssa iref n8cb mendac_bias_nunit
xmb4 vssa iref n8cb mendac_bias_nunit
xmd2 vssa vssa vssa mendac_bias_nunit
xsw8b n8s en_i n8cb vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsh8f vbp halfg n8s vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsh8h vdda half_i n8s vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* charge-cancelling dummies of the switched legs
* At wake the legs leave triode and lose about a third of their channel charge to the 1 uA node, while a
* dummy's channel forms as its source and drain fall. Each dummy follows its own legs: xdmx and xdmy the x8 leg
* and the kick reference on pd_i, xdmc the vbc leg on vbcgb, which stays low through a power-down shorter than
* the vbc delay, as the vbc leg stays on. The total was set after a settled power-down and xdmc's share after 1 us
* of power-down, in the wake bench over the four corners.
xdmx pd_i iref pd_i vssa sky130_fd_pr__nfet_01v8 w=16 l=16 ad=4.64 as=4.64 pd=32.6 ps=32.6 m=2 mult=2
xdmy pd_i iref pd_i vssa sky130_fd_pr__nfet_01v8 w=11.5 l=16 ad=3.34 as=3.34 pd=23.58 ps=23.58
xdmc vbcgb iref vbcgb vssa sky130_fd_pr__nfet_01v8 w=3.5 l=16 ad=1.02 as=1.02 pd=7.58 ps=7.58

* vbp stack, 40 units and their cascodes, 5 rows of 8 inside a ring of 30 dummies
* Each unit is an instance with its own mid node and mismatch draw, as in the array, because LVS merges only
* parallel devices. A dummy is the unit with every node on vdda but its mid, as the array's ring is.
xs1 vdda vbp vbc vbp mendac_bias_punit
xs2 vdda vbp vbc vbp mendac_bias_punit
xs3 vdda vbp vbc vbp mendac_bias_punit
xs4 vdda vbp vbc vbp mendac_bias_punit
xs5 vdda vbp vbc vbp mendac_bias_punit
xs6 vdda vbp vbc vbp mendac_bias_punit
xs7 vdda vbp vbc vbp mendac_bias_punit
xs8 vdda vbp vbc vbp mendac_bias_punit
xs9 vdda vbp vbc vbp mendac_bias_punit
xs10 vdda vbp vbc vbp mendac_bias_punit
xs11 vdda vbp vbc vbp mendac_bias_punit
xs12 vdda vbp vbc vbp mendac_bias_punit
xs13 vdda vbp vbc vbp mendac_bias_punit
xs14 vdda vbp vbc vbp mendac_bias_punit
xs15 vdda vbp vbc vbp mendac_bias_punit
xs16 vdda vbp vbc vbp mendac_bias_punit
xs17 vdda vbp vbc vbp mendac_bias_punit
xs18 vdda vbp vbc vbp mendac_bias_punit
xs19 vdda vbp vbc vbp mendac_bias_punit
xs20 vdda vbp vbc vbp mendac_bias_punit
xs21 vdda vbp vbc vbp mendac_bias_punit
xs22 vdda vbp vbc vbp mendac_bias_punit
xs23 vdda vbp vbc vbp mendac_bias_punit
xs24 vdda vbp vbc vbp mendac_bias_punit
xs25 vdda vbp vbc vbp mendac_bias_punit
xs26 vdda vbp vbc vbp mendac_bias_punit
xs27 vdda vbp vbc vbp mendac_bias_punit
xs28 vdda vbp vbc vbp mendac_bias_punit
xs29 vdda vbp vbc vbp mendac_bias_punit
xs30 vdda vbp vbc vbp mendac_bias_punit
xs31 vdda vbp vbc vbp mendac_bias_punit
xs32 vdda vbp vbc vbp mendac_bias_punit
xs33 vdda vbp vbc vbp mendac_bias_punit
xs34 vdda vbp vbc vbp mendac_bias_punit
xs35 vdda vbp vbc vbp mendac_bias_punit
xs36 vdda vbp vbc vbp mendac_bias_punit
xs37 vdda vbp vbc vbp mendac_bias_punit
xs38 vdda vbp vbc vbp mendac_bias_punit
xs39 vdda vbp vbc vbp mendac_bias_punit
xs40 vdda vbp vbc vbp mendac_bias_punit
xsd1 vdda vdda vdda vdda mendac_bias_punit
xsd2 vdda vdda vdda vdda mendac_bias_punit
xsd3 vdda vdda vdda vdda mendac_bias_punit
xsd4 vdda vdda vdda vdda mendac_bias_punit
xsd5 vdda vdda vdda vdda mendac_bias_punit
xsd6 vdda vdda vdda vdda mendac_bias_punit
xsd7 vdda vdda vdda vdda mendac_bias_punit
xsd8 vdda vdda vdda vdda mendac_bias_punit
xsd9 vdda vdda vdda vdda mendac_bias_punit
xsd10 vdda vdda vdda vdda mendac_bias_punit
xsd11 vdda vdda vdda vdda mendac_bias_punit
xsd12 vdda vdda vdda vdda mendac_bias_punit
xsd13 vdda vdda vdda vdda mendac_bias_punit
xsd14 vdda vdda vdda vdda mendac_bias_punit
xsd15 vdda vdda vdda vdda mendac_bias_punit
xsd16 vdda vdda vdda vdda mendac_bias_punit
xsd17 vdda vdda vdda vdda mendac_bias_punit
xsd18 vdda vdda vdda vdda mendac_bias_punit
xsd19 vdda vdda vdda vdda mendac_bias_punit
xsd20 vdda vdda vdda vdda mendac_bias_punit
xsd21 vdda vdda vdda vdda mendac_bias_punit
xsd22 vdda vdda vdda vdda mendac_bias_punit
xsd23 vdda vdda vdda vdda mendac_bias_punit
xsd24 vdda vdda vdda vdda mendac_bias_punit
xsd25 vdda vdda vdda vdda mendac_bias_punit
xsd26 vdda vdda vdda vdda mendac_bias_punit
xsd27 vdda vdda vdda vdda mendac_bias_punit
xsd28 vdda vdda vdda vdda mendac_bias_punit
xsd29 vdda vdda vdda vdda mendac_bias_punit
xsd30 vdda vdda vdda vdda mendac_bias_punit

* vbc leg, 4 uA, short so that it adds little charge to the 1 uA node
xmnc nc iref vssa vssa sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.6 ps=32.6
xswc vbc vbcg nc vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* long diode in strong inversion, so vdda - vbc covers the cascode's VSG plus about 0.35 V for the unit
xmpc vbc vbc vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58

* kick reference, 1 uA, so that the kick sinks hang from a node of their own
* No cascode here: with an lvt cascode on iref, plain Newton from scratch fell into a limit cycle in this chain.
xmnk nk0 iref vssa vssa sky130_fd_pr__nfet_01v8 w=16 l=16 ad=4.64 as=4.64 pd=32.6 ps=32.6
xswk nkp en_i nk0 vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpkr nkp nkp vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpkm nks nkp vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnkd nks nks vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclkp nkp en_i vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xclks nks pd_i vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* vbp kick: 5.5 x 40 units at the unit's W/L, switched in at gate and drain
* The half unit makes up for the simple diode, which runs at a lower density than the cascoded stack.
xmpka kd kd vdda vdda sky130_fd_pr__pfet_01v8 w=0.89 l=8 ad=0.26 as=0.26 pd=2.36 ps=2.36 m=220 mult=220
xtkpn kd kick_i vbp vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtkpp kd kickb vbp vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* weak clamp, so it never fights the gate before kd is cut from vbp
xclkd kd kick_i vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
* 37 sinks, set in the wake bench at the four corners, leave -1 LSB (ss_cold) to +20 LSB (ss_hot) at the kick end
* The half range keeps 18 of them, so the whole kick diode aims at the units' 100 nA.
xmnks nkv nks vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=18 mult=18
xswkv vbp kick_i nkv vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnkf nkf nks vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=19 mult=19
* The other 19 take one switch whose gate is kick in the full range only. Two switches in series left the node
* between them floating in the half range while awake, where plain Newton from scratch then ran out of iterations.
xswkf vbp kickf nkf vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* vbc kick: 5 x the vbc diode
xmpkc kc kc vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=5 mult=5
xtkcn kc kick_i vbc vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtkcp kc kickb vbc vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclkc kc kick_i vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmnkc nkc nks vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=20 mult=20
xswkc vbc kick_i nkc vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* power-down clamps
* vbc's clamp waits for the delay below, while a wake releases both lines at once. It is weak (W/L 0.84), so its
* edge is slow: at W/L 6.7 vbc rose in about 50 ns and coupled 22 nA into out through the cell lines 1.6 us after pd.
xclbp vbp en_i vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclbc vbc vbcg vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* vbc release delay for the power-down entry
* vbc, with a fifth of vbp's load, would reach vdda first and cut the cascodes while the sources still conduct,
* which pumps the unit mid nodes above vdda. A 1/8 mirror of the reference discharges the 64 um2 MIM from vdda,
* so vbc's clamp and leg follow pd_i 1.3 to 1.8 us late, long after vbp is clamped. A wake resets the node at once.
xdlp ndl pd_i vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
xdls ndl pd_i ndm vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdln ndm iref vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcdl ndl vssa sky130_fd_pr__cap_mim_m3_1 w=8 l=8

* vbcg, low to clamp vbc and open its leg, two inverters after the delay node
xdan ndlb ndl vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdap ndlb ndl vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
xdbn vbcg ndlb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdbp vbcg ndlb vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26

* vbcgb, the inverse of vbcg, for the vbc leg's dummy
* ndl falls slowly, so ndlb rises over about 200 ns before vbcg falls. A third inverter gives the dummy a sharp
* edge that comes after vbcg's, so a power-down that ends on that ramp can't fire the dummy without the leg.
xdcn vbcgb vbcg vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdcp vbcgb vbcg vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26

* line decoupling
xcbp vbp vdda sky130_fd_pr__cap_mim_m3_1 w=40 l=40
xcbc vbc vdda sky130_fd_pr__cap_mim_m3_1 w=25 l=25
.ends
