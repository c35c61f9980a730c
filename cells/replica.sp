* replica: the master integrator of the tuning loop. One rcell of the filter's own
* segments (6 in series per half), MIM capacitors of the filter's kind and one
* filter OTA, fully differential:
*   R C = 6 x 700 kohm x 1.4286 pF = 6.000 us = (Vin/Vth) N T at N = 6, T = 1 us,
*   that is 0.1282 of the filter's unit (Rseg Cu = 46.81 us): 1/7.80.
* Ramp V = yp - yn: precharged to -Vth (yp = plo, yn = phi), then
*   V(t) = -Vth + Vin t / (R C); the comparator judges V at N T.
* Phases (switches are NMOS, on when their gate is high):
*   pre  : cap plates b to the precharge taps; OTA outputs shorted to its
*          inputs, and both virtual grounds held at vcm. The OTA then drives
*          its inputs apart by its own offset (30 nA through the switches), so
*          the caps store it; and it comes up from power-down with its inputs
*          and outputs pinned at vcm, where its common-mode loop works
*          (unity gain from outputs left to float can latch low).
*   run  : cap plates b to the OTA outputs: the ramp
*   chop : swaps the OTA's inputs and outputs at mid-ramp, so its offset,
*          which moves the virtual grounds apart, is integrated with both signs
*   en   : low powers down: a PMOS header takes the OTA's supply away (so it
*          powers up again within a cycle: its bias mirror starts from 0 V and
*          its diode pulls it up hard), and both virtual grounds go to vcm, so the
*          rcells draw from the taps what they drew while running (the dummy
*          load: the taps never step). The bias line's 1 uA sink then finds no
*          supply behind the OTA's diode and carries nothing.
* The rcells stay on the taps at all times. A MIM of 6 x 75 fF / 6 across each
* rcell cancels the typical part of its distributed delay (R Cch / 6 = 0.29 us,
* 5% of N T), as in the filter.
.subckt replica thi tlo phi plo vcm vc ibias en enb pre run chop chopb yp yn vdda vssa
* ---- rcells: tlo into xp (yp rises), thi into xn (yn falls)
xr1 tlo thi r1p r1n vc vssa rseg
xr2 r1p r1n r2p r2n vc vssa rseg
xr3 r2p r2n r3p r3n vc vssa rseg
xr4 r3p r3n r4p r4n vc vssa rseg
xr5 r4p r4n r5p r5n vc vssa rseg
xr6 r5p r5n xp xn vc vssa rseg
xk_p tlo xp sky130_fd_pr__cap_mim_m3_1 w=5.97 l=5.97 $ 75 fF: the rcell's Cch / 6
xk_n thi xn sky130_fd_pr__cap_mim_m3_1 w=5.97 l=5.97
* ---- integrating capacitors: plate a on the virtual ground, plate b switched
xc_p xp bp sky130_fd_pr__cap_mim_m3_1 w=26.57 l=26.57 $ 1.4286 pF
xc_n xn bn sky130_fd_pr__cap_mim_m3_1 w=26.57 l=26.57
* ---- chopper around the OTA (ota pins oi_p = inp, oi_n = inn, oo_p = outp, oo_n = outn)
* chop low: inn = xp, inp = xn, outp = yp, outn = yn; chop high: all four swapped.
xci1 xp chopb oi_n vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ at 0.35 V: a few kohm into a gate
xci2 xn chopb oi_p vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xci3 xp chop oi_p vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xci4 xn chop oi_n vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xota oi_p oi_n oo_p oo_n vcm ibias vdd_rep vssa ota
xco1 oo_p chopb yp vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ in series with C: 2 kohm x 1.4 pF = 3 ns
xco2 oo_n chopb yn vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xco3 oo_p chop yn vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xco4 oo_n chop yp vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* ---- precharge and run switches
xsp_p bp pre plo vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ least size: least charge injected
xsp_n bn pre phi vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsu_p yp pre xp vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ unity gain during precharge
xsu_n yn pre xn vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsr_p bp run yp vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsr_n bn run yn vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* ---- power-down
xhdr vdd_rep enb vdda vdda sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4 ad=5.8 as=5.8 pd=42 ps=42 $ header: about 60 ohm, 2 mV at the OTA's 30 uA
xdp xp enb vcm vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ dummy load: the virtual grounds to vcm
xdn xn enb vcm vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpp xp pre vcm vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ precharge: the virtual grounds pinned at vcm
xpn xn pre vcm vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* ---- estimated wire loads
cw_xp xp vssa 25f $ virtual ground: 100 um of met1
cw_xn xn vssa 25f
cw_yp yp vssa 40f $ output: 200 um to the comparator
cw_yn yn vssa 40f
.ends replica
