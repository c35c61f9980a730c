* refstr: two res_high_po strings from vref (1.2 V), one for the filter's common
* mode and one for the replica, so that nothing the replica does reaches vcm.
*   vcm   0.35 V   (7/24)   string a: every CMFB of the filter and the output pin
*   vcmr  0.35 V   (7/24)   string b: the replica OTA's CMFB and its dummy load
*   tlo   0.20 V   (4/24)   string b: the replica's input, p side
*   thi   0.50 V   (10/24)  string b: the replica's input, n side
*   plo   0.197 V           string b: the replica's precharge, p side
*   phi   0.503 V           string b: the replica's precharge, n side
* Vth = phi - plo is 1.020 times Vin = thi - tlo, so the loop sets R C 2.0%
* below N T. That centres two errors of one sign: the replica lands 0.5..1.6%
* long (schematic, every corner) and its rcell, with 0.15 V across each half,
* conducts 0..2.4% more than the filter's at small signal. The 2% is the
* short piece at each of plo and phi, 0.06 of a unit: a head-heavy shape, so
* its error over the corners is a small part of the 2%.
* The precharge taps feed no DC current, and the input taps' drop under the
* rcells' 40 nA reaches plo and phi through the string alike.
* The replica's load on string b never steps: its input stays connected
* through reset, and at power-down its virtual grounds go to vcmr (a dummy
* load of the same current).
.subckt refstr vref vcm vcmr thi tlo phi plo vssa

* ---- string a: 24 units of 12.5 kohm, 4.0 uA (w 1.41 l 52.8: head 221 ohm + body 12.28 kohm)
xa1 vssa a1 vssa sky130_fd_pr__res_high_po w=1.41 l=52.8
xa2 a1 a2 vssa sky130_fd_pr__res_high_po w=1.41 l=52.8
xa3 a2 a3 vssa sky130_fd_pr__res_high_po w=1.41 l=52.8
xa4 a3 a4 vssa sky130_fd_pr__res_high_po w=1.41 l=52.8
xa5 a4 a5 vssa sky130_fd_pr__res_high_po w=1.41 l=52.8
xa6 a5 a6 vssa sky130_fd_pr__res_high_po w=1.41 l=52.8
xa7 a6 vcm vssa sky130_fd_pr__res_high_po w=1.41 l=52.8
xa8 vcm a8 vssa sky130_fd_pr__res_high_po w=1.41 l=52.8
xa9 a8 a9 vssa sky130_fd_pr__res_high_po w=1.41 l=52.8
xa10 a9 a10 vssa sky130_fd_pr__res_high_po w=1.41 l=52.8
xa11 a10 a11 vssa sky130_fd_pr__res_high_po w=1.41 l=52.8
xa12 a11 a12 vssa sky130_fd_pr__res_high_po w=1.41 l=52.8
xa13 a12 a13 vssa sky130_fd_pr__res_high_po w=1.41 l=52.8
xa14 a13 a14 vssa sky130_fd_pr__res_high_po w=1.41 l=52.8
xa15 a14 a15 vssa sky130_fd_pr__res_high_po w=1.41 l=52.8
xa16 a15 a16 vssa sky130_fd_pr__res_high_po w=1.41 l=52.8
xa17 a16 a17 vssa sky130_fd_pr__res_high_po w=1.41 l=52.8
xa18 a17 a18 vssa sky130_fd_pr__res_high_po w=1.41 l=52.8
xa19 a18 a19 vssa sky130_fd_pr__res_high_po w=1.41 l=52.8
xa20 a19 a20 vssa sky130_fd_pr__res_high_po w=1.41 l=52.8
xa21 a20 a21 vssa sky130_fd_pr__res_high_po w=1.41 l=52.8
xa22 a21 a22 vssa sky130_fd_pr__res_high_po w=1.41 l=52.8
xa23 a22 a23 vssa sky130_fd_pr__res_high_po w=1.41 l=52.8
xa24 a23 vref vssa sky130_fd_pr__res_high_po w=1.41 l=52.8

* ---- string b: 24 units of 10 kohm, 5.0 uA (w 1.41 l 42.0: head 221 ohm + body 9.77 kohm)
xb1 vssa b1 vssa sky130_fd_pr__res_high_po w=1.41 l=42.0
xb2 b1 b2 vssa sky130_fd_pr__res_high_po w=1.41 l=42.0
xb3 b2 b3 vssa sky130_fd_pr__res_high_po w=1.41 l=42.0
xb4 b3 plo vssa sky130_fd_pr__res_high_po w=1.41 l=39.41 $ 9.39 kohm and xb4s 0.60 kohm: one unit
xb4s plo tlo vssa sky130_fd_pr__res_high_po w=1.41 l=1.39
xb5 tlo b5 vssa sky130_fd_pr__res_high_po w=1.41 l=42.0
xb6 b5 b6 vssa sky130_fd_pr__res_high_po w=1.41 l=42.0
xb7 b6 vcmr vssa sky130_fd_pr__res_high_po w=1.41 l=42.0
xb8 vcmr b8 vssa sky130_fd_pr__res_high_po w=1.41 l=42.0
xb9 b8 b9 vssa sky130_fd_pr__res_high_po w=1.41 l=42.0
xb10 b9 thi vssa sky130_fd_pr__res_high_po w=1.41 l=42.0
xb11s thi phi vssa sky130_fd_pr__res_high_po w=1.41 l=1.39
xb11 phi b11 vssa sky130_fd_pr__res_high_po w=1.41 l=39.41
xb12 b11 b12 vssa sky130_fd_pr__res_high_po w=1.41 l=42.0
xb13 b12 b13 vssa sky130_fd_pr__res_high_po w=1.41 l=42.0
xb14 b13 b14 vssa sky130_fd_pr__res_high_po w=1.41 l=42.0
xb15 b14 b15 vssa sky130_fd_pr__res_high_po w=1.41 l=42.0
xb16 b15 b16 vssa sky130_fd_pr__res_high_po w=1.41 l=42.0
xb17 b16 b17 vssa sky130_fd_pr__res_high_po w=1.41 l=42.0
xb18 b17 b18 vssa sky130_fd_pr__res_high_po w=1.41 l=42.0
xb19 b18 b19 vssa sky130_fd_pr__res_high_po w=1.41 l=42.0
xb20 b19 b20 vssa sky130_fd_pr__res_high_po w=1.41 l=42.0
xb21 b20 b21 vssa sky130_fd_pr__res_high_po w=1.41 l=42.0
xb22 b21 b22 vssa sky130_fd_pr__res_high_po w=1.41 l=42.0
xb23 b22 b23 vssa sky130_fd_pr__res_high_po w=1.41 l=42.0
xb24 b23 vref vssa sky130_fd_pr__res_high_po w=1.41 l=42.0

* ---- decoupling
* vcm: the CMFB sense devices of the filter's five OTAs put about 24 pF
* between vcm and their wells on vdda, so with 2 pF to vssa vcm followed 0.88
* of every step of vdda (1.4 mV when the logic switches at cal_done). 60 pF to
* vssa bring that to about 0.28; they also slow vcm to 5 us, so the replica's
* kicks through vref are averaged away.
xdvcm1 vcm vssa sky130_fd_pr__cap_mim_m3_1 w=60 l=60 $ 7.2 pF
xdvcm2 vcm vssa sky130_fd_pr__cap_mim_m3_1 w=60 l=60
xdvcm3 vcm vssa sky130_fd_pr__cap_mim_m3_1 w=60 l=60
xdvcm4 vcm vssa sky130_fd_pr__cap_mim_m3_1 w=60 l=60
xdvcm5 vcm vssa sky130_fd_pr__cap_mim_m3_1 w=60 l=60
xdvcm6 vcm vssa sky130_fd_pr__cap_mim_m3_1 w=60 l=60
xdvcm7 vcm vssa sky130_fd_pr__cap_mim_m3_1 w=60 l=60
xdvcm8 vcm vssa sky130_fd_pr__cap_mim_m3_1 w=60 l=60
xdvcm9 vcm vssa sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 $ 2.0 pF
xdvcmr vcmr vssa sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 $ 2.0 pF
xdthi thi vssa sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xdtlo tlo vssa sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xdphi phi vssa sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 $ the precharge takes 0.5 pC from each
xdplo plo vssa sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
cw_vcm vcm vssa 150f $ wire estimate: vcm runs to five OTAs and the pin, about 1.5 mm of met2
cw_vcmr vcmr vssa 20f $ wire estimate: 100 um of met1 to the replica
cw_t thi vssa 20f
cw_l tlo vssa 20f
cw_ph phi vssa 20f
cw_pl plo vssa 20f
.ends refstr
