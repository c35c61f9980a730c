* vcbuf: the Vc buffer of Ruftune, vout = 2 vin (DAC 0.500..0.725 V to vc 1.00..1.45 V)

.subckt vcbuf vin vout ibias vdda vssa

*---- bias (not for power-down: with ibias cut, v1 and gso float)
* mib: the ibias diode, 1 uA; mt* are its copies, mb* half copies (0.5 uA)
xmib ibias ibias vdda vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* vbn: the output sink's unit, 2/4 at 0.5 uA
xmb1 vbn ibias vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmbn vbn vbn vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* vcn: mcn1's Vgs over two long triode devices; f1 and f2 sit near ycn
* (0.48..0.65 V over the corners)
xmb2 vcn ibias vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmcn1 vcn vcn ycn vssa sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* w = 0.5: the ss model rejects 0.42/19 (negative pclm)
xmcn2 ycn vcn ycm vssa sky130_fd_pr__nfet_01v8 w=0.5 l=19 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmcn3 ycm vcn vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=19 ad=0.145 as=0.145 pd=1.58 ps=1.58
* vbs: the bias sinks' unit, 5.25/60 (three in series)
xmb3 vbs ibias vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmsb1 vbs vbs sb1 vssa sky130_fd_pr__nfet_01v8 w=5.25 l=20 ad=1.5225 as=1.5225 pd=11.08 ps=11.08
xmsb2 sb1 vbs sb2 vssa sky130_fd_pr__nfet_01v8 w=5.25 l=20 ad=1.5225 as=1.5225 pd=11.08 ps=11.08
xmsb3 sb2 vbs vssa vssa sky130_fd_pr__nfet_01v8 w=5.25 l=20 ad=1.5225 as=1.5225 pd=11.08 ps=11.08
* vtp: the top sources' unit, lvt 45/24 (two in series), fed by a vbs unit
xmnt1 vtp vbs nt1 vssa sky130_fd_pr__nfet_01v8 w=5.25 l=20 ad=1.5225 as=1.5225 pd=11.08 ps=11.08
xmnt2 nt1 vbs nt2 vssa sky130_fd_pr__nfet_01v8 w=5.25 l=20 ad=1.5225 as=1.5225 pd=11.08 ps=11.08
xmnt3 nt2 vbs vssa vssa sky130_fd_pr__nfet_01v8 w=5.25 l=20 ad=1.5225 as=1.5225 pd=11.08 ps=11.08
xmtd1 td1 vtp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=45 l=12 ad=13.05 as=13.05 pd=90.58 ps=90.58
xmtd2 vtp vtp td1 vdda sky130_fd_pr__pfet_01v8_lvt w=45 l=12 ad=13.05 as=13.05 pd=90.58 ps=90.58

*---- start-up
* vtp and vbs drive about 14000 and 4400 um2 of gate from 0.5 uA: alone they
* take 40 us to settle after a supply step, longer than the pseudo-transient
* that finds the whole IP's operating point. While the folding nodes sit high
* (sinks and top sources still off), mkn charges vbs and mkt pulls vtp down.
* In operation f1 is at 0.48..0.65 V: mkn is off, and mkt's leakage (under
* 0.1 uA hot) only trims the top sources' bias. mkt is 0.5/8 rather than
* 0.5/4: the stronger one left the clocked supply-rejection deck at tt with
* no transient operating point.
xmkn vdda f1 vbs vssa sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmkt vtp f1 vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58

*---- first stage: folded cascode, mirror at the bottom
* tail: 5 copies of mib, 5 uA
xmt1 cs ibias vdda vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmt2 cs ibias vdda vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmt3 cs ibias vdda vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmt4 cs ibias vdda vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmt5 cs ibias vdda vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* input pair: 200/5, 1000 um2 each, weak inversion (gm 43 uS at 2.5 uA).
* Its offset is a pivot error that no calibration removes, and it is most of
* vcbuf's: 0.49 mV sigma by the kit's Avt; the whole cell's sigma over the
* ten-draw run at tt is 0.49 mV (vcbuf_offset).
* m1 (gate fb) is the inverting input.
* Bulk on nw, not on cs. The DAC string drives vin through 0.1..1.5 Mohm
* (rising with the code); with the bulk on cs the whole gate capacitance
* tied vin to cs, which follows fb, and the loop lost about 20 degrees near
* its crossover. On nw only Cgs does. The body effect also lifts cs by about
* 0.2 V, which keeps m2 saturated at ff, 85 C (0.13 V across it there with
* the bulk on cs).
xm1 f1 fb cs nw sky130_fd_pr__pfet_01v8_lvt w=200 l=5 nf=8 ad=58 as=58 pd=400.58 ps=400.58
xm2 f2 vin cs nw sky130_fd_pr__pfet_01v8_lvt w=200 l=5 nf=8 ad=58 as=58 pd=400.58 ps=400.58
* nw: the pair's own n-well, at vdda through 2 Mohm and held by 6.6 pF of
* gate: AC ground at the loop's crossover, and the supply reaches it only
* below about 7 kHz. A bulk on vdda itself put the supply onto vin through
* the gates (vc following vdda at 100 kHz). mw, a diode, lifts nw to within
* a threshold of vdda at power-up, and xrw takes it the rest of the way with
* a time constant of about 22 us (nw's 11 pF, the pair's gates included);
* in operation mw carries no current.
xrw vdda nw vssa sky130_fd_pr__res_xhigh_po w=0.35 l=350
xmw nw nw vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcw1 vssa nw vssa vssa sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.6 ps=40.6
xcw2 vssa nw vssa vssa sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.6 ps=40.6
cnw_nw nw vssa 0.5p $ estimate: the pair's n-well, about 3500 um2 to substrate
* top sources: 6 units each, 270/24 (two in series), 4.1 uA: bias-fed, so
* their size costs no pole. W/L 11 keeps them saturated in the 0.32 V that
* mpo's Vsg leaves at ff, 85 C, 1.98 V; at W/L 1.5 they ran in triode there,
* the loop gain fell by about 24 dB and vc rose 16..60 mV above 2 vin.
xmp1a p1a vtp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=270 l=12 nf=6 ad=78.3 as=78.3 pd=540.58 ps=540.58
xmp1b ml vtp p1a vdda sky130_fd_pr__pfet_01v8_lvt w=270 l=12 nf=6 ad=78.3 as=78.3 pd=540.58 ps=540.58
xmp2a p2a vtp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=270 l=12 nf=6 ad=78.3 as=78.3 pd=540.58 ps=540.58
xmp2b v1 vtp p2a vdda sky130_fd_pr__pfet_01v8_lvt w=270 l=12 nf=6 ad=78.3 as=78.3 pd=540.58 ps=540.58
* cascodes at 4.1 uA. mc2 carries the compensation current: 40/1, weak
* inversion, gm about 98 uS keeps the loop through Cc damped at 5 pF.
* mc1 only feeds the mirror: 10/1 keeps the mirror node ml light.
xmc1 ml vcn f1 vssa sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmc2 v1 vcn f2 vssa sky130_fd_pr__nfet_01v8 w=40 l=1 nf=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
* mirror: 2/20 at 2.4 uA, its gate on ml. Its quiescent current is the most
* the first stage can pull out of Cc besides half the tail, so it sets the
* downward slew (recovery from a code above the range); less current
* lowers its offset share (0.17 mV) but slows that recovery past 2 us.
xmn1 f1 ml vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn2 f2 ml vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
* bias sinks: 6 units each, 31.5/60 (three in series), 4.2 uA
xms1a f1 vbs s1a vssa sky130_fd_pr__nfet_01v8 w=31.5 l=20 ad=9.135 as=9.135 pd=63.58 ps=63.58
xms1b s1a vbs s1b vssa sky130_fd_pr__nfet_01v8 w=31.5 l=20 ad=9.135 as=9.135 pd=63.58 ps=63.58
xms1c s1b vbs vssa vssa sky130_fd_pr__nfet_01v8 w=31.5 l=20 ad=9.135 as=9.135 pd=63.58 ps=63.58
xms2a f2 vbs s2a vssa sky130_fd_pr__nfet_01v8 w=31.5 l=20 ad=9.135 as=9.135 pd=63.58 ps=63.58
xms2b s2a vbs s2b vssa sky130_fd_pr__nfet_01v8 w=31.5 l=20 ad=9.135 as=9.135 pd=63.58 ps=63.58
xms2c s2b vbs vssa vssa sky130_fd_pr__nfet_01v8 w=31.5 l=20 ad=9.135 as=9.135 pd=63.58 ps=63.58
cw_v1 v1 vssa 10f $ wire estimate: 50 um of met1 to the output devices' gates
cw_ml ml vssa 10f $ wire estimate: 50 um of met1 across the mirror

*---- second stage
* mpo: 80/1, 14..19 uA: holds vout = 1.45 V with 0.17 V of Vsd at 1.62 V
xmpo vout v1 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
* mso: 9/4, 3.9 uA at rest. Its gate follows v1 through 2 pF, so it pulls
* hard while mpo lets go: a 60 pF load slews down at the divider's and
* its own current.
xmso vout gso vssa vssa sky130_fd_pr__nfet_01v8 w=9 l=4 ad=2.61 as=2.61 pd=18.58 ps=18.58
xcab1 v1 gso sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
xcab2 v1 gso sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
* gso's DC level is vbn, through three long NMOS in triode (0.7..2.6 Mohm
* over the corners, 1.5..6 us with the 2 pF): long against a search step's
* slew, short enough to settle from a start within 10 us.
xmab1 gso vdda ab1 vssa sky130_fd_pr__nfet_01v8 w=0.5 l=19 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmab2 ab1 vdda ab2 vssa sky130_fd_pr__nfet_01v8 w=0.5 l=19 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmab3 ab2 vdda vbn vssa sky130_fd_pr__nfet_01v8 w=0.5 l=19 ad=0.145 as=0.145 pd=1.58 ps=1.58

*---- compensation: 5.2 pF of MIM from vout into f2 (loop crossover 0.51..0.81 MHz
* with 100 kohm at vin and 5..60 pF on vout, 0.37 MHz in the IP at ss_hot)
xcc1 f2 vout sky130_fd_pr__cap_mim_m3_1 w=36.06 l=36.06
xcc2 f2 vout sky130_fd_pr__cap_mim_m3_1 w=36.06 l=36.06

*---- gain divider: 7 + 7 units of 5.94/128 (about 7.1 kohm, 760 um2 each).
* 99 kohm in all: with mso it is the buffer's pull-down, and its 25 kohm at
* fb keeps the lead network's doublet (below) near 0.15 us.
* xcl: 4 pF across the top leg, from t1 so that every feedback path runs
* through xrt1, where the loop bench breaks the loop. It cancels the pole of
* m1's gate at fb and adds lead near the crossover against the pole that
* m2's gate makes with the source resistance at vin.
xrt1 vout t1 vssa sky130_fd_pr__res_high_po w=5.94 l=128
xrt2 t1 t2 vssa sky130_fd_pr__res_high_po w=5.94 l=128
xrt3 t2 t3 vssa sky130_fd_pr__res_high_po w=5.94 l=128
xrt4 t3 t4 vssa sky130_fd_pr__res_high_po w=5.94 l=128
xrt5 t4 t5 vssa sky130_fd_pr__res_high_po w=5.94 l=128
xrt6 t5 t6 vssa sky130_fd_pr__res_high_po w=5.94 l=128
xrt7 t6 fb vssa sky130_fd_pr__res_high_po w=5.94 l=128
xrb1 fb b1 vssa sky130_fd_pr__res_high_po w=5.94 l=128
xrb2 b1 b2 vssa sky130_fd_pr__res_high_po w=5.94 l=128
xrb3 b2 b3 vssa sky130_fd_pr__res_high_po w=5.94 l=128
xrb4 b3 b4 vssa sky130_fd_pr__res_high_po w=5.94 l=128
xrb5 b4 b5 vssa sky130_fd_pr__res_high_po w=5.94 l=128
xrb6 b5 b6 vssa sky130_fd_pr__res_high_po w=5.94 l=128
xrb7 b6 vssa vssa sky130_fd_pr__res_high_po w=5.94 l=128
xcl fb t1 sky130_fd_pr__cap_mim_m3_1 w=44.72 l=44.72
cw_fb fb vssa 5f $ wire estimate: 25 um of met1 from the divider to m1
cw_out vout vssa 20f $ wire estimate: 100 um of met2 to the cell's edge
.ends vcbuf
