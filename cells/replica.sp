* replica: the master integrator of the tuning loop. One rcell of the filter's own
* segments (6 in series per half), MIM capacitors of the filter's kind and one
* filter OTA, fully differential:
*   R C = 6 x 636.4 kohm x 1.5714 pF = 6.000 us = (Vin/Vth) N T at N = 6, T = 1 us,
*   that is 0.1282 of the filter's unit (Rseg Cu = 46.81 us): 1/7.80.
* Ramp V = yp - yn: precharged to -Vth (yp = plo, yn = phi), then
*   V(t) = -Vth + Vin t / (R C); the comparator judges V at N T.
* Phases (switches are NMOS, on when their gate is high):
*   pre  : cap plates b to the precharge taps; OTA outputs shorted to its
*          inputs (unity gain): each virtual ground sits at the OTA's own level,
*          its offset included, and the caps store it (auto-zero)
*   run  : cap plates b to the OTA outputs: the ramp, from exactly -Vth
* The auto-zero keeps the OTA's offset out of the ramp's start, so it enters
* once, as Vos/Vin in the slope (0.2% for 0.6 mV), not twice as the plan's
* Vos (1/Vin + 1/Vth): the replica needs no chopping, and a chopper's swap at
* mid-ramp made the OTA's outputs jump by the ramp's differential level
* (docs/failures.md). The logic's rep_chop is left unused.
*   enb  : high parks the replica in the precharge state. The OTA stays powered:
*          powering it down and up again kicked vcm (shared by six CMFBs) by
*          0.5 V and left the first precharge unsettled (docs/failures.md). So
*          the rcells see the same virtual grounds at all times, and the taps'
*          load never steps; the OTA's 33 uA stays in the supply current.
* The rcells stay on the taps at all times. A MIM of 6 x 75 fF / 6 across each
* rcell cancels the typical part of its distributed delay (R Cch / 6 = 0.29 us,
* 5% of N T), as in the filter.
.subckt replica thi tlo phi plo vcm vc ibias enb pre run yp yn vdda vssa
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
xc_p xp bp sky130_fd_pr__cap_mim_m3_1 w=27.88 l=27.88 $ 1.5714 pF
xc_n xn bn sky130_fd_pr__cap_mim_m3_1 w=27.88 l=27.88
* ---- the OTA: inn = xp (its cap goes to outp = yp), inp = xn
xota xn xp yp yn vcm ibias vdda vssa ota
* ---- precharge and run switches
xsp_p bp pre plo vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ least size: least charge injected
xsp_n bn pre phi vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsu_p yp pre xp vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ unity gain during precharge
xsu_n yn pre xn vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsr_p bp run yp vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsr_n bn run yn vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* ---- park: the precharge state while en is low
xkp_p bp enb plo vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xkp_n bn enb phi vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xku_p yp enb xp vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xku_n yn enb xn vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* ---- estimated wire loads
cw_xp xp vssa 25f $ virtual ground: 100 um of met1
cw_xn xn vssa 25f
cw_yp yp vssa 40f $ output: 200 um to the comparator
cw_yn yn vssa 40f
.ends replica
