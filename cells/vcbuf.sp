* vcbuf: the Vc buffer of Ruftune, vout = 2 vin (DAC 0.500..0.725 V to vc 1.00..1.45 V)
*
* Its input offset is a pivot error that no calibration removes once the
* temperature moves, so the first stage is sized for matching. A folded
* cascode with its mirror at the bottom (NMOS, the better-matched type) and
* bias-fed PMOS sources on top: only the small mirror sits in the signal
* path, every other load device is as large as its matching needs.
* Compensation goes from vout into the folding node f2 (through the cascode,
* no right-half-plane zero); the gain divider has a lead capacitor across its
* top leg to cancel the pole of m1's gate capacitance at fb.
* Bodies: NMOS on vssa; PMOS on vdda, except the input pair (own n-well on cs).
* Junctions: ad = as = 0.29 w, pd = ps = 2 (w + 0.29). Not for power-down.

.subckt vcbuf vin vout ibias vdda vssa

*---- bias
* mib: the ibias diode, 1 uA; mb* and mt* are its copies (Vdsat about 0.1 V)
xmib ibias ibias vdda vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* vbn: the output sink's unit, 2/4
xmb1 vbn ibias vdda vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmbn vbn vbn vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* vcn: a cascode replica at the cascodes' current density over a long
* triode device; f1 and f2 sit near ycn (0.45..0.63 V over the corners)
xmb2 vcn ibias vdda vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmcn1 vcn vcn ycn vssa sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* w = 0.5: the ss model rejects 0.42/19 (negative pclm)
xmcn2 ycn vcn vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=19 ad=0.145 as=0.145 pd=1.58 ps=1.58
* vbs: the bias sinks' unit, 5.25/60 (three in series)
xmb3 vbs ibias vdda vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmsb1 vbs vbs sb1 vssa sky130_fd_pr__nfet_01v8 w=5.25 l=20 ad=1.5225 as=1.5225 pd=11.08 ps=11.08
xmsb2 sb1 vbs sb2 vssa sky130_fd_pr__nfet_01v8 w=5.25 l=20 ad=1.5225 as=1.5225 pd=11.08 ps=11.08
xmsb3 sb2 vbs vssa vssa sky130_fd_pr__nfet_01v8 w=5.25 l=20 ad=1.5225 as=1.5225 pd=11.08 ps=11.08
* vtp: the top sources' unit, lvt 15/60 (three in series), fed by a vbs unit
xmnt1 vtp vbs nt1 vssa sky130_fd_pr__nfet_01v8 w=5.25 l=20 ad=1.5225 as=1.5225 pd=11.08 ps=11.08
xmnt2 nt1 vbs nt2 vssa sky130_fd_pr__nfet_01v8 w=5.25 l=20 ad=1.5225 as=1.5225 pd=11.08 ps=11.08
xmnt3 nt2 vbs vssa vssa sky130_fd_pr__nfet_01v8 w=5.25 l=20 ad=1.5225 as=1.5225 pd=11.08 ps=11.08
xmtd1 td1 vtp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=15 l=20 ad=4.35 as=4.35 pd=30.58 ps=30.58
xmtd2 td2 vtp td1 vdda sky130_fd_pr__pfet_01v8_lvt w=15 l=20 ad=4.35 as=4.35 pd=30.58 ps=30.58
xmtd3 vtp vtp td2 vdda sky130_fd_pr__pfet_01v8_lvt w=15 l=20 ad=4.35 as=4.35 pd=30.58 ps=30.58

*---- first stage
* tail: 4 copies of mib, 4 uA
xmt1 cs ibias vdda vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmt2 cs ibias vdda vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmt3 cs ibias vdda vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmt4 cs ibias vdda vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* input pair: 240/5, 1200 um2 each (0.44 mV sigma for the pair), weak
* inversion at 2 uA, gm 33..38 uS. Its 2.8 pF of gate is what limits it: the
* DAC drives vin through 100 kohm or more, and larger devices cost loop phase
* and settling there. m1 (gate fb) is the inverting input.
xm1 f1 fb cs cs sky130_fd_pr__pfet_01v8_lvt w=240 l=5 nf=8 ad=69.6 as=69.6 pd=480.58 ps=480.58
xm2 f2 vin cs cs sky130_fd_pr__pfet_01v8_lvt w=240 l=5 nf=8 ad=69.6 as=69.6 pd=480.58 ps=480.58
cnw_cs cs vssa 0.5p $ estimate: the pair's n-well, about 4000 um2 to substrate
* top sources: 4 units each, 60/60 (three in series, 3600 um2): bias-fed,
* so their size costs no pole; 0.16 mV of offset
xmp1a p1a vtp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=60 l=20 ad=17.4 as=17.4 pd=120.58 ps=120.58
xmp1b p1b vtp p1a vdda sky130_fd_pr__pfet_01v8_lvt w=60 l=20 ad=17.4 as=17.4 pd=120.58 ps=120.58
xmp1c ml vtp p1b vdda sky130_fd_pr__pfet_01v8_lvt w=60 l=20 ad=17.4 as=17.4 pd=120.58 ps=120.58
xmp2a p2a vtp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=60 l=20 ad=17.4 as=17.4 pd=120.58 ps=120.58
xmp2b p2b vtp p2a vdda sky130_fd_pr__pfet_01v8_lvt w=60 l=20 ad=17.4 as=17.4 pd=120.58 ps=120.58
xmp2c v1 vtp p2b vdda sky130_fd_pr__pfet_01v8_lvt w=60 l=20 ad=17.4 as=17.4 pd=120.58 ps=120.58
* cascodes at 4 uA. mc2 carries the compensation current: 40/1, weak
* inversion, gm about 95 uS keeps the loop through Cc damped at 5 pF.
* mc1 only feeds the mirror: 10/1 keeps the mirror node ml light.
xmc1 ml vcn f1 vssa sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmc2 v1 vcn f2 vssa sky130_fd_pr__nfet_01v8 w=40 l=1 nf=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
* mirror: 2/20 at about 0.9 uA, its gate on ml. Small and at a low gm
* (6 uS): 0.12 mV of offset with its pole near 2 MHz.
xmn1 f1 ml vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn2 f2 ml vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
* bias sinks: 5 units each, 26.25/60 (three in series): the rest of the
* folded current (about 5.3 uA); 0.12 mV of offset
xms1a f1 vbs s1a vssa sky130_fd_pr__nfet_01v8 w=26.25 l=20 ad=7.6125 as=7.6125 pd=53.08 ps=53.08
xms1b s1a vbs s1b vssa sky130_fd_pr__nfet_01v8 w=26.25 l=20 ad=7.6125 as=7.6125 pd=53.08 ps=53.08
xms1c s1b vbs vssa vssa sky130_fd_pr__nfet_01v8 w=26.25 l=20 ad=7.6125 as=7.6125 pd=53.08 ps=53.08
xms2a f2 vbs s2a vssa sky130_fd_pr__nfet_01v8 w=26.25 l=20 ad=7.6125 as=7.6125 pd=53.08 ps=53.08
xms2b s2a vbs s2b vssa sky130_fd_pr__nfet_01v8 w=26.25 l=20 ad=7.6125 as=7.6125 pd=53.08 ps=53.08
xms2c s2b vbs vssa vssa sky130_fd_pr__nfet_01v8 w=26.25 l=20 ad=7.6125 as=7.6125 pd=53.08 ps=53.08
cw_v1 v1 vssa 10f $ wire estimate: 50 um of met1 to the output device's gate
cw_ml ml vssa 10f $ wire estimate: 50 um of met1 across the mirror

*---- second stage
* mpo: 80/1, 15..20 uA: holds vout = 1.45 V with 0.17 V of Vsd at 1.62 V
xmpo vout v1 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
* mso: 8 units, about 10 uA; with the divider's 5..7.4 uA it slews 60 pF down
* at 0.25..0.29 V/us
xmso vout vbn vssa vssa sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58

*---- compensation: 4.4 pF of MIM from vout into f2 (loop crossover 0.45..0.7 MHz)
xcc1 f2 vout sky130_fd_pr__cap_mim_m3_1 w=33.02 l=33.02
xcc2 f2 vout sky130_fd_pr__cap_mim_m3_1 w=33.02 l=33.02

*---- gain divider: 7 + 7 units of 4.2/181 (about 14.1 kohm, 760 um2 each,
* 0.08 mV of offset). Its 99 kohm at fb leaves 49 kohm against m1's gate.
* xcl: 1.4 pF across the top leg (from t1, so that every feedback path runs
* through xrt1, where the loop bench breaks the loop) cancels that pole.
xrt1 vout t1 vssa sky130_fd_pr__res_high_po w=4.2 l=181
xrt2 t1 t2 vssa sky130_fd_pr__res_high_po w=4.2 l=181
xrt3 t2 t3 vssa sky130_fd_pr__res_high_po w=4.2 l=181
xrt4 t3 t4 vssa sky130_fd_pr__res_high_po w=4.2 l=181
xrt5 t4 t5 vssa sky130_fd_pr__res_high_po w=4.2 l=181
xrt6 t5 t6 vssa sky130_fd_pr__res_high_po w=4.2 l=181
xrt7 t6 fb vssa sky130_fd_pr__res_high_po w=4.2 l=181
xrb1 fb b1 vssa sky130_fd_pr__res_high_po w=4.2 l=181
xrb2 b1 b2 vssa sky130_fd_pr__res_high_po w=4.2 l=181
xrb3 b2 b3 vssa sky130_fd_pr__res_high_po w=4.2 l=181
xrb4 b3 b4 vssa sky130_fd_pr__res_high_po w=4.2 l=181
xrb5 b4 b5 vssa sky130_fd_pr__res_high_po w=4.2 l=181
xrb6 b5 b6 vssa sky130_fd_pr__res_high_po w=4.2 l=181
xrb7 b6 vssa vssa sky130_fd_pr__res_high_po w=4.2 l=181
xcl fb t1 sky130_fd_pr__cap_mim_m3_1 w=26.31 l=26.31
cw_fb fb vssa 5f $ wire estimate: 25 um of met1 from the divider to m1
cw_out vout vssa 20f $ wire estimate: 100 um of met2 to the cell's edge
.ends vcbuf
