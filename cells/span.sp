* span: the DAC's span current, dVbe / R1 less a flat part, into the string's top.
*
* A delta-Vbe core puts I_p = dVbe / R1 into the string's top (dacstr's
* node top), R1 being units of the string. Rx, from the top to vssa, takes
* V_top / Rx of it, and V_top = V_p + I_s R_S (V_p the pivot, 0.485 V, R_S the
* string from the pivot up, 137 units), so the string carries
*   I_s = (I_p - V_p / Rx) / (1 + R_S / Rx),
* PTAT less a flat term: I_s R_u is linear in T. V_p / Rx = I_p / 6 at 27 C
* makes it tangent to (T / 300.15 K)^1.2 there, -0.36 % at -20 and 85 C.
* Rx is long high_po of its own shape: its tempco differs from the unit's by
* the heads' share, 0.5 % over -20..85 C, which moves the span ratio by less
* than 0.1 % (the slope that it adds is in Rx's value).
*
* Core: q1 (one pnp) at 3 I, 24 pnps at I under R1, so dVbe = VT ln 72
* (111.4 mV at 27 C) and I = 1.17 uA. An offset of the OTA is a flat term
* against it, 0.22 % of the span ratio at -20 or 85 C for each mV. A mismatch
* of the PMOS or of the pnps is PTAT and only scales the span, as long as it
* does not move with temperature: in weak inversion a copy's error goes as
* 1 / T, so the PMOS run in strong inversion (W/L 1/10, Vov about 0.6 V).
*
* Supply current 6.6 uA at tt: core 4 I, output I, the start-up's sense I / 4,
* the OTA's tail 0.6 uA.
* Bodies: NMOS on vssa, PMOS on vdda. Junctions: 0.29 um of diffusion each
* side (ad = as = 0.29 w, pd = ps = 2 (w + 0.29)).
.subckt span top vdda vssa

*---- core: mp1 (three), mp2 and mpo share vg; each two 4/20 lvt in series
xmp1au mp1a_m vg vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp1al a vg mp1a_m vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp1bu mp1b_m vg vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp1bl a vg mp1b_m vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp1cu mp1c_m vg vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp1cl a vg mp1c_m vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp2u mp2_m vg vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp2l b vg mp2_m vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
* q1 alone, q24 under R1 (the chain b to c below); bases and collectors on vssa
xq1 vssa vssa a sky130_fd_pr__pnp_05v5_W3p40L3p40
xq24_1 vssa vssa c sky130_fd_pr__pnp_05v5_W3p40L3p40
xq24_2 vssa vssa c sky130_fd_pr__pnp_05v5_W3p40L3p40
xq24_3 vssa vssa c sky130_fd_pr__pnp_05v5_W3p40L3p40
xq24_4 vssa vssa c sky130_fd_pr__pnp_05v5_W3p40L3p40
xq24_5 vssa vssa c sky130_fd_pr__pnp_05v5_W3p40L3p40
xq24_6 vssa vssa c sky130_fd_pr__pnp_05v5_W3p40L3p40
xq24_7 vssa vssa c sky130_fd_pr__pnp_05v5_W3p40L3p40
xq24_8 vssa vssa c sky130_fd_pr__pnp_05v5_W3p40L3p40
xq24_9 vssa vssa c sky130_fd_pr__pnp_05v5_W3p40L3p40
xq24_10 vssa vssa c sky130_fd_pr__pnp_05v5_W3p40L3p40
xq24_11 vssa vssa c sky130_fd_pr__pnp_05v5_W3p40L3p40
xq24_12 vssa vssa c sky130_fd_pr__pnp_05v5_W3p40L3p40
xq24_13 vssa vssa c sky130_fd_pr__pnp_05v5_W3p40L3p40
xq24_14 vssa vssa c sky130_fd_pr__pnp_05v5_W3p40L3p40
xq24_15 vssa vssa c sky130_fd_pr__pnp_05v5_W3p40L3p40
xq24_16 vssa vssa c sky130_fd_pr__pnp_05v5_W3p40L3p40
xq24_17 vssa vssa c sky130_fd_pr__pnp_05v5_W3p40L3p40
xq24_18 vssa vssa c sky130_fd_pr__pnp_05v5_W3p40L3p40
xq24_19 vssa vssa c sky130_fd_pr__pnp_05v5_W3p40L3p40
xq24_20 vssa vssa c sky130_fd_pr__pnp_05v5_W3p40L3p40
xq24_21 vssa vssa c sky130_fd_pr__pnp_05v5_W3p40L3p40
xq24_22 vssa vssa c sky130_fd_pr__pnp_05v5_W3p40L3p40
xq24_23 vssa vssa c sky130_fd_pr__pnp_05v5_W3p40L3p40
xq24_24 vssa vssa c sky130_fd_pr__pnp_05v5_W3p40L3p40
cw_a a vssa 5f $ wire estimate: 25 um of met1 to the pnp array
cw_b b vssa 5f $ wire estimate: 25 um of met1 to R1

*---- OTA: lvt NMOS pair (b non-inverting), PMOS mirror load, output vg
* Pair 40/8 at 0.15 uA each, weak inversion: its area keeps the offset low.
xm1p d1 b t1 vssa sky130_fd_pr__nfet_01v8_lvt w=40 l=8 ad=11.6 as=11.6 pd=80.58 ps=80.58
xm1n vg a t1 vssa sky130_fd_pr__nfet_01v8_lvt w=40 l=8 ad=11.6 as=11.6 pd=80.58 ps=80.58
* Loads: two 1/20 in series, at the core's current density, so that d1 sits
* at vg and the pair's drains at one voltage (loads of twice the density left
* vg 0.5 V below d1 and an offset of 3.3 mV that moved with temperature).
* Strong inversion, so their mismatch weighs little against the pair's.
xml1_1 ml1_1 d1 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xml1_2 d1 d1 ml1_1 vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xml2_1 ml2_1 d1 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xml2_2 vg d1 ml2_1 vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmt1 t1 vt vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
* The tail is fed from vdda through rt, not from the core: a tail that follows
* the core current outgrows the loads when the core runs high, and the OTA
* then latches with vg low (a false operating point at -20 C in one mismatch
* draw). 0.5..0.7 uA from 1.62..1.98 V: vg has 8 pF of gates, and the tail
* is what slews it after the start.
xmtd vt vt vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrt1 vdda rt1 vssa sky130_fd_pr__res_high_po w=0.35 l=500
xrt2 rt1 rt2 vssa sky130_fd_pr__res_high_po w=0.35 l=500
xrt3 rt2 rt3 vssa sky130_fd_pr__res_high_po w=0.35 l=500
xrt4 rt3 vt vssa sky130_fd_pr__res_high_po w=0.35 l=500
* vg's 8 pF of gates make it the loop's dominant pole, well below those of a
* and b.
cw_vg vg vssa 10f $ wire estimate: 50 um of met1 along the PMOS row

*---- a quarter of the core current for the start-up's sense
xmpbu mpb_m vg vdda vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpbl vn vg mpb_m vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnb vn vn vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

*---- output: I_p into the string's top
xmpou mpo_m vg vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpol top vg mpo_m vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58

*---- start-up: as the bias cell's. While vn is low, the stack lifts s and mst
* pulls vg down; once the core runs, mss (a copy of mnb) holds s low. mst is
* weak, so that vg does not overshoot far below its level: the OTA slews it
* back with its tail current alone.
xmsl1 s1 vn vdda vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmsl2 s2 vn s1 vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmsl3 s3 vn s2 vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmsl4 s4 vn s3 vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmsl5 s5 vn s4 vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmsl6 s vn s5 vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmss s vn vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmst vg s vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42

*---- R1: 47.25 units of the string (w 1.41, l 7.5), b to c
xr1_1 b r1_1 vssa sky130_fd_pr__res_high_po w=1.41 l=7.5
xr1_2 r1_1 r1_2 vssa sky130_fd_pr__res_high_po w=1.41 l=7.5
xr1_3 r1_2 r1_3 vssa sky130_fd_pr__res_high_po w=1.41 l=7.5
xr1_4 r1_3 r1_4 vssa sky130_fd_pr__res_high_po w=1.41 l=7.5
xr1_5 r1_4 r1_5 vssa sky130_fd_pr__res_high_po w=1.41 l=7.5
xr1_6 r1_5 r1_6 vssa sky130_fd_pr__res_high_po w=1.41 l=7.5
xr1_7 r1_6 r1_7 vssa sky130_fd_pr__res_high_po w=1.41 l=7.5
xr1_8 r1_7 r1_8 vssa sky130_fd_pr__res_high_po w=1.41 l=7.5
xr1_9 r1_8 r1_9 vssa sky130_fd_pr__res_high_po w=1.41 l=7.5
xr1_10 r1_9 r1_10 vssa sky130_fd_pr__res_high_po w=1.41 l=7.5
xr1_11 r1_10 r1_11 vssa sky130_fd_pr__res_high_po w=1.41 l=7.5
xr1_12 r1_11 r1_12 vssa sky130_fd_pr__res_high_po w=1.41 l=7.5
xr1_13 r1_12 r1_13 vssa sky130_fd_pr__res_high_po w=1.41 l=7.5
xr1_14 r1_13 r1_14 vssa sky130_fd_pr__res_high_po w=1.41 l=7.5
xr1_15 r1_14 r1_15 vssa sky130_fd_pr__res_high_po w=1.41 l=7.5
xr1_16 r1_15 r1_16 vssa sky130_fd_pr__res_high_po w=1.41 l=7.5
xr1_17 r1_16 r1_17 vssa sky130_fd_pr__res_high_po w=1.41 l=7.5
xr1_18 r1_17 r1_18 vssa sky130_fd_pr__res_high_po w=1.41 l=7.5
xr1_19 r1_18 r1_19 vssa sky130_fd_pr__res_high_po w=1.41 l=7.5
xr1_20 r1_19 r1_20 vssa sky130_fd_pr__res_high_po w=1.41 l=7.5
xr1_21 r1_20 r1_21 vssa sky130_fd_pr__res_high_po w=1.41 l=7.5
xr1_22 r1_21 r1_22 vssa sky130_fd_pr__res_high_po w=1.41 l=7.5
xr1_23 r1_22 r1_23 vssa sky130_fd_pr__res_high_po w=1.41 l=7.5
xr1_24 r1_23 r1_24 vssa sky130_fd_pr__res_high_po w=1.41 l=7.5
xr1_25 r1_24 r1_25 vssa sky130_fd_pr__res_high_po w=1.41 l=7.5
xr1_26 r1_25 r1_26 vssa sky130_fd_pr__res_high_po w=1.41 l=7.5
xr1_27 r1_26 r1_27 vssa sky130_fd_pr__res_high_po w=1.41 l=7.5
xr1_28 r1_27 r1_28 vssa sky130_fd_pr__res_high_po w=1.41 l=7.5
xr1_29 r1_28 r1_29 vssa sky130_fd_pr__res_high_po w=1.41 l=7.5
xr1_30 r1_29 r1_30 vssa sky130_fd_pr__res_high_po w=1.41 l=7.5
xr1_31 r1_30 r1_31 vssa sky130_fd_pr__res_high_po w=1.41 l=7.5
xr1_32 r1_31 r1_32 vssa sky130_fd_pr__res_high_po w=1.41 l=7.5
xr1_33 r1_32 r1_33 vssa sky130_fd_pr__res_high_po w=1.41 l=7.5
xr1_34 r1_33 r1_34 vssa sky130_fd_pr__res_high_po w=1.41 l=7.5
xr1_35 r1_34 r1_35 vssa sky130_fd_pr__res_high_po w=1.41 l=7.5
xr1_36 r1_35 r1_36 vssa sky130_fd_pr__res_high_po w=1.41 l=7.5
xr1_37 r1_36 r1_37 vssa sky130_fd_pr__res_high_po w=1.41 l=7.5
xr1_38 r1_37 r1_38 vssa sky130_fd_pr__res_high_po w=1.41 l=7.5
xr1_39 r1_38 r1_39 vssa sky130_fd_pr__res_high_po w=1.41 l=7.5
xr1_40 r1_39 r1_40 vssa sky130_fd_pr__res_high_po w=1.41 l=7.5
xr1_41 r1_40 r1_41 vssa sky130_fd_pr__res_high_po w=1.41 l=7.5
xr1_42 r1_41 r1_42 vssa sky130_fd_pr__res_high_po w=1.41 l=7.5
xr1_43 r1_42 r1_43 vssa sky130_fd_pr__res_high_po w=1.41 l=7.5
xr1_44 r1_43 r1_44 vssa sky130_fd_pr__res_high_po w=1.41 l=7.5
xr1_45 r1_44 r1_45 vssa sky130_fd_pr__res_high_po w=1.41 l=7.5
xr1_46 r1_45 r1_46 vssa sky130_fd_pr__res_high_po w=1.41 l=7.5
xr1_47 r1_46 r1_h vssa sky130_fd_pr__res_high_po w=1.41 l=7.5
xr1_q1 r1_h c vssa sky130_fd_pr__res_high_po w=1.41 l=7.5
xr1_q2 r1_h c vssa sky130_fd_pr__res_high_po w=1.41 l=7.5
xr1_q3 r1_h c vssa sky130_fd_pr__res_high_po w=1.41 l=7.5
xr1_q4 r1_h c vssa sky130_fd_pr__res_high_po w=1.41 l=7.5

*---- Rx: 16 long units, 2.4 Mohm, top to vssa
xrx_1 top rx_1 vssa sky130_fd_pr__res_high_po w=0.35 l=148
xrx_2 rx_1 rx_2 vssa sky130_fd_pr__res_high_po w=0.35 l=148
xrx_3 rx_2 rx_3 vssa sky130_fd_pr__res_high_po w=0.35 l=148
xrx_4 rx_3 rx_4 vssa sky130_fd_pr__res_high_po w=0.35 l=148
xrx_5 rx_4 rx_5 vssa sky130_fd_pr__res_high_po w=0.35 l=148
xrx_6 rx_5 rx_6 vssa sky130_fd_pr__res_high_po w=0.35 l=148
xrx_7 rx_6 rx_7 vssa sky130_fd_pr__res_high_po w=0.35 l=148
xrx_8 rx_7 rx_8 vssa sky130_fd_pr__res_high_po w=0.35 l=148
xrx_9 rx_8 rx_9 vssa sky130_fd_pr__res_high_po w=0.35 l=148
xrx_10 rx_9 rx_10 vssa sky130_fd_pr__res_high_po w=0.35 l=148
xrx_11 rx_10 rx_11 vssa sky130_fd_pr__res_high_po w=0.35 l=148
xrx_12 rx_11 rx_12 vssa sky130_fd_pr__res_high_po w=0.35 l=148
xrx_13 rx_12 rx_13 vssa sky130_fd_pr__res_high_po w=0.35 l=148
xrx_14 rx_13 rx_14 vssa sky130_fd_pr__res_high_po w=0.35 l=148
xrx_15 rx_14 rx_15 vssa sky130_fd_pr__res_high_po w=0.35 l=148
xrx_16 rx_15 vssa vssa sky130_fd_pr__res_high_po w=0.35 l=148
cw_top top vssa 10f $ wire estimate: 50 um of met1 to the string
.ends span
