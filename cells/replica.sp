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
*   act low (reset, or waiting for the bias): parked in the precharge state
*   done : the OTA's bias and then its rail are cut, its outputs go to vssa
*          and its virtual grounds to vcmr, so the taps keep the same load
* The auto-zero keeps the OTA's offset out of the ramp's start, so it enters
* once, as Vos/Vin in the slope, not twice as Vos (1/Vin + 1/Vth).
* The rcells stay on the taps at all times. A MIM of 6 x 75 fF / 6 across each
* rcell cancels the typical part of its distributed delay (R Cch / 6 = 0.29 us,
* 5% of N T), as in the filter.
.subckt replica thi tlo phi plo vcmr vc ibias done act pre run yp yn vdda vssa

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

* ---- the OTA on its own rail: inn = xp (its cap goes to outp = yp), inp = xn
xota xn xp yp yn vcmr iota rail vssa ota

* ---- precharge, unity gain and run switches
xsp_p bp pe plo vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ least size: least charge injected
xsp_n bn pe phi vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsu_p yp ug xp vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsu_n yn ug xn vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsr_p bp run yp vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsr_n bn run yn vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- power-down: the bias first, then the rail
* At done the OTA's bias line goes to its rail (the OTA's own power-down),
* which stops its current within about 0.5 us; the header opens about 1 us
* later, once almost nothing flows, and the rail then sags slowly (1.8 to
* 1.2 V in 20 us at tt) with no pull-down. Pulling the rail down at once made
* the wells of the CMFB's large sense devices kick vcmr by 0.2 V and vref by
* 1 mV.
xli ibias en iota vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xipu iota en rail rail sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xhdr rail hd vdda vdda sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4 ad=5.8 as=5.8 pd=42 ps=42 $ about 60 ohm: 2 mV at the OTA's 35 uA
xhdp hd en vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak: the 1 us delay
xhdn hd en vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xhdc hd vssa sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF
* outputs parked at vssa for the comparator, virtual grounds at vcmr (the taps' dummy load)
xop yp enbd vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xon yn enbd vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdp xp enbd vcmr vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdn xn enbd vcmr vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ---- control: en = not done, enbd = done; pe = pre or not act; ug = pe and en
xie1 en done vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xie2 en done vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xie5 enbd en vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xie6 enbd en vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xip1 preb pre vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xip2 preb pre vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xnp1 pe preb np vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xnp2 np act vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xnp3 pe preb vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xnp4 pe act vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xnu1 ugb pe nu vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xnu2 nu en vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xnu3 ugb pe vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xnu4 ugb en vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xiu1 ug ugb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xiu2 ug ugb vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* ---- estimated wire loads
cw_xp xp vssa 25f $ virtual ground: 100 um of met1
cw_xn xn vssa 25f
cw_yp yp vssa 40f $ output: 200 um to the comparator
cw_yn yn vssa 40f
cw_rail rail vssa 20f $ rail: 100 um of met1 around the OTA
.ends replica
