* vcbuf: the Vc buffer of Ruftune. vout = 2 vin: the DAC's 0.500..0.725 V
* becomes the rcells' common gate voltage vc, 1.00..1.45 V.
*
* Two-stage Miller op-amp in a non-inverting gain of 2:
* - first stage: pfet_01v8_lvt input pair (its own n-well on the tail node,
*   so that no body effect eats the headroom at 0.725 V in, 1.62 V supply),
*   folded into NMOS cascodes over a PMOS mirror. The fold puts the first
*   stage's output v1 near vdda - Vsg, where the PMOS output gate sits; a
*   plain NMOS mirror load would sit near vssa + Vgs.
* - second stage: common-source PMOS mpo with an NMOS sink mso.
* - Miller capacitor from vout into the folding node f2 (the source of the
*   cascode mc2): the compensating current reaches v1 through the cascode, so
*   there is no right-half-plane zero and the second pole sits near
*   Cc gm2 / (C1 CL) rather than gm2 / CL. This holds the loop from 5 to 60 pF
*   of load with a crossover of 0.9..1.5 MHz over the corners.
* - gain 2 from a matched res_high_po divider, 7 + 7 equal units
*   (interleaved in layout, as one common-centroid row).
*
* vin is a gate: no DC load on the DAC string (100 kohm switch tree).
* ibias: gate-drain of the diode mib, sunk by bias (1.0 uA nominal), at
* vdda - 0.53..0.71 V.
*
* Figures (benches/vcbuf_loop.sp, schematic, ibias 1.0 uA, tt / ss_hot /
* ss_cold / ff_cold): loop phase margin at least 64.1 / 67.7 / 71.5 / 59.6
* deg over 5, 25, 60 pF and vin 0.5, 0.725 V; settling to 0.9 mV within 1.3 us of the
* largest step (0.225 V at vc; 0.82 us at 25 pF) and 0.29 us of 1 LSB; supply
* current 32 / 32 / 33 / 33 uA at the top of the range (output stage 19.5 uA,
* divider 3.5 uA, ibias 1 uA included), 40 uA allowed.
* DC loop gain 51..66 dB: vout = 2 vin + 1.4..2.1 mV (systematic offset and
* gain error, inside the calibration, which finds vc whatever they are).
* Mismatch (tt_mm, 4 seeds): vout moves by about 12 mV (sigma) at either end
* of the range. The search absorbs it too, but it spends about 3 codes of
* the search's spare range per sigma.
*
* Not for power-down: with ibias cut, v1 floats and vout is undefined (it is
* never cut in Ruftune while the filter runs).
*
* Bodies: NMOS on vssa; PMOS on vdda, except the input pair (on cs).
* Junctions: 0.29 um of diffusion each side (ad = as = 0.29 w,
* pd = ps = 2 (w + 0.29)). res_high_po units: w = 0.35 um, l = 29 um, about
* 29.9 kohm each. MIM: sky130_fd_pr__cap_mim_m3_1, bottom plate (c1) on vout.

.subckt vcbuf vin vout ibias vdda vssa

*---- bias: every PMOS source is a copy of mib (8/2, 1 uA)
* mib: W/L = 4 keeps Vsg (and so the ibias pin) at vdda - 0.53..0.71 V and
* the copies' Vdsat near 0.1 V.
xmib ibias ibias vdda vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* mt1/mt2: tail, 2 x 1 uA; keeps 0.33 V of Vsd at ss_cold, 0.725 V in, 1.62 V.
xmt1 cs ibias vdda vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmt2 cs ibias vdda vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* mb1/mbn: 1 uA into the NMOS diode that sets vbn for the sinks.
xmb1 vbn ibias vdda vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* mbn: 2/4, the NMOS unit: the folding sinks are 4 units, the output sink 12.
xmbn vbn vbn vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* mb2/mcn1/mcn2: 1 uA sets vcn = Vgs(mcn1) + Vds(mcn2, triode): the folding
* nodes f1/f2 sit at 0.19..0.26 V, above the sinks' Vdsat (0.12..0.16 V).
xmb2 vcn ibias vdda vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmcn1 vcn vcn ycn vssa sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmcn2 ycn vcn vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42

*---- first stage
* m1 (gate fb, the inverting input) and m2 (gate vin): 32/1 at 1 uA, near weak
* inversion (gm 17 uS, gm/Id 17); their offset is inside the calibration.
xm1 f1 fb cs cs sky130_fd_pr__pfet_01v8_lvt w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
xm2 f2 vin cs cs sky130_fd_pr__pfet_01v8_lvt w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
* mn1/mn2: folding sinks, 4 units, 4.9 uA: 1 uA of the pair plus 3.9 uA up
* the cascodes. The 3.9 uA give the cascodes gm 70..90 uS, which keeps the
* compensation's inner loop (vout -> Cc -> f2 -> v1 -> vout) well damped at a
* 5 pF load.
xmn1 f1 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmn2 f2 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
* mc1/mc2: NMOS cascodes, 8/1 for a low Vgs and a small f-node capacitance.
xmc1 ml vcn f1 vssa sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmc2 v1 vcn f2 vssa sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* mp1/mp2: PMOS mirror load, 24/4: L = 4 for the first stage's gain.
xmp1 ml ml vdda vdda sky130_fd_pr__pfet_01v8_lvt w=24 l=4 ad=6.96 as=6.96 pd=48.58 ps=48.58
xmp2 v1 ml vdda vdda sky130_fd_pr__pfet_01v8_lvt w=24 l=4 ad=6.96 as=6.96 pd=48.58 ps=48.58
cw_v1 v1 vssa 10f $ wire estimate: 50 um of met1 to the output device's gate

*---- second stage
* mpo: 80/1 at 19.5 uA, gm 0.23..0.31 mS, Vdsat 0.09..0.12 V: it still holds
* vout = 1.45 V with 0.17 V of Vsd at 1.62 V.
xmpo vout v1 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
* mso: 12 units, 16 uA: with the divider's 3.5 uA it slews 60 pF down at
* 0.33 V/us (0.225 V in 0.7 us). 15 units settle 0.15 us sooner but take the
* cell past 40 uA where the bias runs high (1.15 uA at ff_cold).
xmso vout vbn vssa vssa sky130_fd_pr__nfet_01v8 w=24 l=4 ad=6.96 as=6.96 pd=48.58 ps=48.58

*---- compensation: Cc = 2 x 17 x 17 um of MIM, 1.16 pF, vout into f2.
* Sets the first stage's unity gain at gm1 / (2 pi Cc) = 2.4 MHz (loop
* crossover 1.1..1.2 MHz at tt with the divider's 1/2).
xcc1 f2 vout sky130_fd_pr__cap_mim_m3_1 w=17 l=17
xcc2 f2 vout sky130_fd_pr__cap_mim_m3_1 w=17 l=17

*---- gain divider: 7 + 7 units, 209 kohm a leg. 418 kohm in all keeps its
* current at 3.5 uA at 1.45 V; its 105 kohm at fb against m1's gate
* (0.2 pF) puts a pole above 7 MHz. The loop bench breaks the loop in xrt7.
xrt1 vout t1 vssa sky130_fd_pr__res_high_po w=0.35 l=29
xrt2 t1 t2 vssa sky130_fd_pr__res_high_po w=0.35 l=29
xrt3 t2 t3 vssa sky130_fd_pr__res_high_po w=0.35 l=29
xrt4 t3 t4 vssa sky130_fd_pr__res_high_po w=0.35 l=29
xrt5 t4 t5 vssa sky130_fd_pr__res_high_po w=0.35 l=29
xrt6 t5 t6 vssa sky130_fd_pr__res_high_po w=0.35 l=29
xrt7 t6 fb vssa sky130_fd_pr__res_high_po w=0.35 l=29
xrb1 fb b1 vssa sky130_fd_pr__res_high_po w=0.35 l=29
xrb2 b1 b2 vssa sky130_fd_pr__res_high_po w=0.35 l=29
xrb3 b2 b3 vssa sky130_fd_pr__res_high_po w=0.35 l=29
xrb4 b3 b4 vssa sky130_fd_pr__res_high_po w=0.35 l=29
xrb5 b4 b5 vssa sky130_fd_pr__res_high_po w=0.35 l=29
xrb6 b5 b6 vssa sky130_fd_pr__res_high_po w=0.35 l=29
xrb7 b6 vssa vssa sky130_fd_pr__res_high_po w=0.35 l=29
cw_fb fb vssa 5f $ wire estimate: 25 um of met1 from the divider to m1
cw_out vout vssa 20f $ wire estimate: 100 um of met2 to the cell's edge
.ends vcbuf
