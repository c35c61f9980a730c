* refstr: the second res_high_po string from vref (1.2 V), 24 units of 6.29 kohm,
* 8.0 uA. It gives the filter's common mode and the replica's taps, centred on it:
*   vcm  0.35 V  (7 units)  every CMFB's reference and an output; gates only
*   tlo  0.20 V  (4 units)  the replica's input and precharge, p side
*   thi  0.50 V  (10 units) the replica's input and precharge, n side
* Vin = Vth = thi - tlo = 0.300 V. The replica precharges from the same taps
* that feed its rcells, so the taps' drop under its 36 nA (about 2 mV) enters
* Vin and Vth alike and leaves their ratio. A first cut put the precharge 3 mV
* inside the input taps to cancel a ramp lag that the auto-zeroed replica does
* not have; the cal bench read tau 2.2% low at tt with it (docs/failures.md).
* The replica's load on these taps never steps: its input stays connected
* through reset, and at power-down its virtual grounds go to vcm (a dummy load
* of the same current).
* Unit: w 1.41 l 26.1 (head 221 ohm + body 6.07 kohm).
.subckt refstr vref vcm thi tlo vssa
xu1 vssa n1 vssa sky130_fd_pr__res_high_po w=1.41 l=26.1
xu2 n1 n2 vssa sky130_fd_pr__res_high_po w=1.41 l=26.1
xu3 n2 n3 vssa sky130_fd_pr__res_high_po w=1.41 l=26.1
xu4 n3 tlo vssa sky130_fd_pr__res_high_po w=1.41 l=26.1
xu5 tlo n5 vssa sky130_fd_pr__res_high_po w=1.41 l=26.1
xu6 n5 n6 vssa sky130_fd_pr__res_high_po w=1.41 l=26.1
xu7 n6 vcm vssa sky130_fd_pr__res_high_po w=1.41 l=26.1
xu8 vcm n8 vssa sky130_fd_pr__res_high_po w=1.41 l=26.1
xu9 n8 n9 vssa sky130_fd_pr__res_high_po w=1.41 l=26.1
xu10 n9 thi vssa sky130_fd_pr__res_high_po w=1.41 l=26.1
xu11 thi n11 vssa sky130_fd_pr__res_high_po w=1.41 l=26.1
xu12 n11 n12 vssa sky130_fd_pr__res_high_po w=1.41 l=26.1
xu13 n12 n13 vssa sky130_fd_pr__res_high_po w=1.41 l=26.1
xu14 n13 n14 vssa sky130_fd_pr__res_high_po w=1.41 l=26.1
xu15 n14 n15 vssa sky130_fd_pr__res_high_po w=1.41 l=26.1
xu16 n15 n16 vssa sky130_fd_pr__res_high_po w=1.41 l=26.1
xu17 n16 n17 vssa sky130_fd_pr__res_high_po w=1.41 l=26.1
xu18 n17 n18 vssa sky130_fd_pr__res_high_po w=1.41 l=26.1
xu19 n18 n19 vssa sky130_fd_pr__res_high_po w=1.41 l=26.1
xu20 n19 n20 vssa sky130_fd_pr__res_high_po w=1.41 l=26.1
xu21 n20 n21 vssa sky130_fd_pr__res_high_po w=1.41 l=26.1
xu22 n21 n22 vssa sky130_fd_pr__res_high_po w=1.41 l=26.1
xu23 n22 n23 vssa sky130_fd_pr__res_high_po w=1.41 l=26.1
xu24 n23 vref vssa sky130_fd_pr__res_high_po w=1.41 l=26.1
* Decoupling: the taps' own noise and the CMFB pairs' kick; 2 pF on 30 kohm is 60 ns.
xdvcm vcm vssa sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 $ 2.0 pF
xdthi thi vssa sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xdtlo tlo vssa sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
cw_vcm vcm vssa 150f $ wire estimate: vcm runs to five OTAs, the replica and the pin, about 1.5 mm of met2
cw_t thi vssa 20f
cw_l tlo vssa 20f
.ends refstr
