* pivot: the vc DAC's pivot, 0.485 V from vref, held at p while the span current sinks there.
*
* A divider of vref, ra of 28 units and rb of 19, sets vth = 19/47 vref: 0.4852 V
* at the resistors, 0.4849 V with vref's 1 kohm source at 0.55 uA. Its units
* are long and wide for the ratio's matching; their shape need not be the
* string's, as only their ratio counts. An OTA with a PMOS pair forces p to vth
* through mn, which sinks the span current (0.7..1.1 uA over -20..85 C). The
* OTA's offset is the pivot's error, so its pair is large (two 40/8 a side),
* and the loads sit at mn's Vgs so that both drains are at one voltage.
* Miller compensation from p to g: mn is the second stage. Supply current
* 1.6 uA (tail, its bias and mb), 0.55 uA from vref.
*
* Bodies: NMOS on vssa, PMOS on vdda except the pair (on its tail, own n-well).
* Junctions: 0.29 um of diffusion each side (ad = as = 0.29 w, pd = ps = 2 (w + 0.29)).
.subckt pivot p vref vdda vssa

*---- divider
xra1 vref ra1 vssa sky130_fd_pr__res_high_po w=1.41 l=200
xra2 ra1 ra2 vssa sky130_fd_pr__res_high_po w=1.41 l=200
xra3 ra2 ra3 vssa sky130_fd_pr__res_high_po w=1.41 l=200
xra4 ra3 ra4 vssa sky130_fd_pr__res_high_po w=1.41 l=200
xra5 ra4 ra5 vssa sky130_fd_pr__res_high_po w=1.41 l=200
xra6 ra5 ra6 vssa sky130_fd_pr__res_high_po w=1.41 l=200
xra7 ra6 ra7 vssa sky130_fd_pr__res_high_po w=1.41 l=200
xra8 ra7 ra8 vssa sky130_fd_pr__res_high_po w=1.41 l=200
xra9 ra8 ra9 vssa sky130_fd_pr__res_high_po w=1.41 l=200
xra10 ra9 ra10 vssa sky130_fd_pr__res_high_po w=1.41 l=200
xra11 ra10 ra11 vssa sky130_fd_pr__res_high_po w=1.41 l=200
xra12 ra11 ra12 vssa sky130_fd_pr__res_high_po w=1.41 l=200
xra13 ra12 ra13 vssa sky130_fd_pr__res_high_po w=1.41 l=200
xra14 ra13 ra14 vssa sky130_fd_pr__res_high_po w=1.41 l=200
xra15 ra14 ra15 vssa sky130_fd_pr__res_high_po w=1.41 l=200
xra16 ra15 ra16 vssa sky130_fd_pr__res_high_po w=1.41 l=200
xra17 ra16 ra17 vssa sky130_fd_pr__res_high_po w=1.41 l=200
xra18 ra17 ra18 vssa sky130_fd_pr__res_high_po w=1.41 l=200
xra19 ra18 ra19 vssa sky130_fd_pr__res_high_po w=1.41 l=200
xra20 ra19 ra20 vssa sky130_fd_pr__res_high_po w=1.41 l=200
xra21 ra20 ra21 vssa sky130_fd_pr__res_high_po w=1.41 l=200
xra22 ra21 ra22 vssa sky130_fd_pr__res_high_po w=1.41 l=200
xra23 ra22 ra23 vssa sky130_fd_pr__res_high_po w=1.41 l=200
xra24 ra23 ra24 vssa sky130_fd_pr__res_high_po w=1.41 l=200
xra25 ra24 ra25 vssa sky130_fd_pr__res_high_po w=1.41 l=200
xra26 ra25 ra26 vssa sky130_fd_pr__res_high_po w=1.41 l=200
xra27 ra26 ra27 vssa sky130_fd_pr__res_high_po w=1.41 l=200
xra28 ra27 vth vssa sky130_fd_pr__res_high_po w=1.41 l=200
xrb1 vth rb1 vssa sky130_fd_pr__res_high_po w=1.41 l=200
xrb2 rb1 rb2 vssa sky130_fd_pr__res_high_po w=1.41 l=200
xrb3 rb2 rb3 vssa sky130_fd_pr__res_high_po w=1.41 l=200
xrb4 rb3 rb4 vssa sky130_fd_pr__res_high_po w=1.41 l=200
xrb5 rb4 rb5 vssa sky130_fd_pr__res_high_po w=1.41 l=200
xrb6 rb5 rb6 vssa sky130_fd_pr__res_high_po w=1.41 l=200
xrb7 rb6 rb7 vssa sky130_fd_pr__res_high_po w=1.41 l=200
xrb8 rb7 rb8 vssa sky130_fd_pr__res_high_po w=1.41 l=200
xrb9 rb8 rb9 vssa sky130_fd_pr__res_high_po w=1.41 l=200
xrb10 rb9 rb10 vssa sky130_fd_pr__res_high_po w=1.41 l=200
xrb11 rb10 rb11 vssa sky130_fd_pr__res_high_po w=1.41 l=200
xrb12 rb11 rb12 vssa sky130_fd_pr__res_high_po w=1.41 l=200
xrb13 rb12 rb13 vssa sky130_fd_pr__res_high_po w=1.41 l=200
xrb14 rb13 rb14 vssa sky130_fd_pr__res_high_po w=1.41 l=200
xrb15 rb14 rb15 vssa sky130_fd_pr__res_high_po w=1.41 l=200
xrb16 rb15 rb16 vssa sky130_fd_pr__res_high_po w=1.41 l=200
xrb17 rb16 rb17 vssa sky130_fd_pr__res_high_po w=1.41 l=200
xrb18 rb17 rb18 vssa sky130_fd_pr__res_high_po w=1.41 l=200
xrb19 rb18 vssa vssa sky130_fd_pr__res_high_po w=1.41 l=200
cw_vth vth vssa 10f $ wire estimate: 50 um of met1 to the pair

*---- tail: about 0.3 uA from vdda through rt, 4.2 Mohm of long high_po
xmtd vtp vtp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrt1 vtp rt1 vssa sky130_fd_pr__res_high_po w=0.35 l=500
xrt2 rt1 rt2 vssa sky130_fd_pr__res_high_po w=0.35 l=500
xrt3 rt2 rt3 vssa sky130_fd_pr__res_high_po w=0.35 l=500
xrt4 rt3 rt4 vssa sky130_fd_pr__res_high_po w=0.35 l=500
xrt5 rt4 rt5 vssa sky130_fd_pr__res_high_po w=0.35 l=500
xrt6 rt5 rt6 vssa sky130_fd_pr__res_high_po w=0.35 l=500
xrt7 rt6 rt7 vssa sky130_fd_pr__res_high_po w=0.35 l=500
xrt8 rt7 vssa vssa sky130_fd_pr__res_high_po w=0.35 l=500
xmt cs vtp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

*---- pair: p non-inverting, weak inversion at 0.15 uA a side
xmx1 dx p cs cs sky130_fd_pr__pfet_01v8_lvt w=40 l=8 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmx2 dx p cs cs sky130_fd_pr__pfet_01v8_lvt w=40 l=8 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmy1 g vth cs cs sky130_fd_pr__pfet_01v8_lvt w=40 l=8 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmy2 g vth cs cs sky130_fd_pr__pfet_01v8_lvt w=40 l=8 ad=11.6 as=11.6 pd=80.58 ps=80.58
* loads: 0.45 Mohm under each source cuts their gm threefold, and with it the
* weight of their mismatch against the pair's (2 mV of offset without); lvt
* and wide, so that dx stays well below the tail at ff, 85 C
xnl1 dx dx sl vssa sky130_fd_pr__nfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnl2 g dx sr vssa sky130_fd_pr__nfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrdl1 sl dl1 vssa sky130_fd_pr__res_high_po w=0.35 l=148
xrdl2 dl1 dl2 vssa sky130_fd_pr__res_high_po w=0.35 l=148
xrdl3 dl2 vssa vssa sky130_fd_pr__res_high_po w=0.35 l=148
xrdr1 sr dr1 vssa sky130_fd_pr__res_high_po w=0.35 l=148
xrdr2 dr1 dr2 vssa sky130_fd_pr__res_high_po w=0.35 l=148
xrdr3 dr2 vssa vssa sky130_fd_pr__res_high_po w=0.35 l=148

*---- second stage: mn sinks the span current at p
* mb adds 1 uA to mn's current: its gm, and with it the second pole, doubles,
* which the 5 pF on p needs (it takes the switch tree's kick). mn is wide so
* that g sits near dx.
xmb p vtp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=7 l=8 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmn p g vssa vssa sky130_fd_pr__nfet_01v8_lvt w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
* Cc 2 pF: the loop crosses near 0.35 MHz, below the loads' pole (0.45 us)
xcc g p sky130_fd_pr__cap_mim_m3_1 w=31 l=31
* 5 pF on p: the switch tree's charge at a code step moves p by 1 mV, not 3
xcp p vssa sky130_fd_pr__cap_mim_m3_1 w=50 l=50
cw_p p vssa 20f $ wire estimate: 100 um of met1 to the string
.ends pivot
