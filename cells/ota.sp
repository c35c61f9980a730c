* ota: fully differential two-stage Miller OTA of the Ruftune filter
*   inp inn   : inputs, common mode vcm = 0.35 V (PMOS pair)
*   outp outn : outputs, common mode held at vcm by the CMFB, swing 0.20..0.50 V
*   vcm       : CMFB reference (a gate load only, no DC current)
*   ibias     : gate-drain node of the bias diode; the bias block sinks 1.0 uA
*               (cut the current and pull ibias to vdda to power down)
* Sign: outp - outn = +A (inp - inn).
* Bodies: NMOS on vssa; PMOS mirrors on vdda (their sources); the input pair
* on its own source (own n-well); the CMFB sense devices on vdda (the body
* effect gives them 0.26..0.39 V of drain headroom, where their output
* conductance is about three times lower than at 0.2 V).
* Supply current about 32.6 uA at tt including the CMFB and the 1 uA of the
* bias diode; the ibias node carries about 13 pF of mirror gates.
* ota_core holds every device; its CMFB senses senp/senn, which ota ties to
* outp/outn. The loop bench breaks both loops at the outputs through ota_core.
.subckt ota inp inn outp outn vcm ibias vdda vssa
xcore inp inn outp outn outp outn vcm ibias vdda vssa ota_core
.ends ota

.subckt ota_core inp inn outp outn senp senn vcm ibias vdda vssa

* ---- bias: 1 uA unit, pfet_01v8_lvt W=4 L=20 (strong inversion and 80 um2:
*      about 0.7 % current sigma a unit, so the fixed tail and the loads agree
*      to about 40 nA; lvt keeps the ibias pin at 0.58 V (ss_cold) .. 1.08 V
*      (ff_cold), 0.87 V at tt, for the bias block's sink)
xmb   ibias ibias vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
* PMOS unit into the NMOS bias diode (1 uA)
xmbn  nb ibias vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
* NMOS bias diode: W=4 L=20 in strong inversion, the unit of the loads M3/M4
xmnb  nb nb vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---- stage 1: PMOS pair, 2 uA a side
* fixed tail part: 3.875 units; the CMFB adds about 0.13 uA through xmt1b,
* so the loads (2 x 2 uA) set the stage's current
xmt1a tl ibias vdda vdda sky130_fd_pr__pfet_01v8_lvt w=15.5 l=20 ad=4.495 as=4.495 pd=31.58 ps=31.58
* input pair: W=60 L=10 (600 um2: pair offset sigma 0.63 mV with the lvt
* matching constant of 10.9 mV um), gm/Id about 12 at 2 uA (gm1 25 uS)
xm1   x1 inp tl tl sky130_fd_pr__pfet_01v8_lvt w=60 l=10 ad=17.4 as=17.4 pd=120.58 ps=120.58
xm2   x2 inn tl tl sky130_fd_pr__pfet_01v8_lvt w=60 l=10 ad=17.4 as=17.4 pd=120.58 ps=120.58
* loads: 2 uA each, 2 x (W=4 L=20), nfet_01v8 for its low matching constant:
* gm3/gm1 about 0.77, so their mismatch adds 0.2 mV to the offset sigma
xm3   x1 nb vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=20 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm4   x2 nb vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=20 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* ---- stage 2: NMOS common source, 12 uA a side (about 10 uA in xm5/xm6,
* 2 uA in the latch breakers xm9/xm10)
* lvt W=30 L=1: gm/Id about 21, gm5 about 210 uS, puts the output pole
* above the crossover with 4..8 pF of load; its Vgs (0.47..0.54 V) keeps
* x1/x2 low enough for the input pair to stay saturated
xm5   outp x1 vssa vssa sky130_fd_pr__nfet_01v8_lvt w=30 l=1 nf=6 ad=8.7 as=8.7 pd=60.58 ps=60.58
xm6   outn x2 vssa vssa sky130_fd_pr__nfet_01v8_lvt w=30 l=1 nf=6 ad=8.7 as=8.7 pd=60.58 ps=60.58
* current sources: 12 units each
xm7   outp ibias vdda vdda sky130_fd_pr__pfet_01v8_lvt w=48 l=20 nf=12 ad=13.92 as=13.92 pd=96.58 ps=96.58
xm8   outn ibias vdda vdda sky130_fd_pr__pfet_01v8_lvt w=48 l=20 nf=12 ad=13.92 as=13.92 pd=96.58 ps=96.58
* Miller compensation: Cc 1.2 pF (open-loop GBW 3.2 MHz at tt, 2.8 MHz at
* ss_hot into 8 pF); the nulling resistor (about 45 kohm, against 1/gm5 =
* 5 kohm) puts a left-half-plane zero near the output pole of a 4..8 pF load
xcc1  cz1 x1 sky130_fd_pr__cap_mim_m3_1 w=24.34 l=24.34
xcc2  cz2 x2 sky130_fd_pr__cap_mim_m3_1 w=24.34 l=24.34
xrz1  outp cz1 vssa sky130_fd_pr__res_high_po w=0.35 l=45
xrz2  outn cz2 vssa sky130_fd_pr__res_high_po w=0.35 l=45

* ---- CMFB: two PMOS difference pairs against vcm, 1 uA each. The sense
* gates load each output with about 4 pF (in the loop budget).
xmta  sa ibias vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmtb  sb ibias vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
* sense devices: W=100 L=20 (2000 um2): threshold sigma 0.24 mV, which is
* also the CM error sigma they give (each pair's offset enters at one half);
* weak inversion at 0.5 uA, gm/Id 16..20; drain headroom 0.26..0.39 V
xma1  r senp sa vdda sky130_fd_pr__pfet_01v8_lvt w=100 l=20 ad=29 as=29 pd=200.58 ps=200.58
xma2  s vcm  sa vdda sky130_fd_pr__pfet_01v8_lvt w=100 l=20 ad=29 as=29 pd=200.58 ps=200.58
xmb1  r senn sb vdda sky130_fd_pr__pfet_01v8_lvt w=100 l=20 ad=29 as=29 pd=200.58 ps=200.58
xmb2  s vcm  sb vdda sky130_fd_pr__pfet_01v8_lvt w=100 l=20 ad=29 as=29 pd=200.58 ps=200.58
* mirror load: the output-sensing side (r) is the diode, the vcm side (s) is a
* high-impedance node, so the error amplifier has gain and the ratio errors of
* the stages behind it do not reach the output common mode. Each half is two
* W=10 L=20 in series (L=40, 400 um2): its mismatch enters at gm_L/gm_s
* (about 0.8) times sqrt(2) sigma(Vt), about 0.19 mV; Vgs 0.65..0.70 V
* leaves the sense drains 0.26 V or more.
xmr   r r rm vssa sky130_fd_pr__nfet_01v8 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmr2  rm r vssa vssa sky130_fd_pr__nfet_01v8 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
xms   s r sm vssa sky130_fd_pr__nfet_01v8 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
xms2  sm r vssa vssa sky130_fd_pr__nfet_01v8 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
* PI compensation of node s: Rc (about 300 kohm) sets the proportional gain
* of the CM loop, Cc_cm (6.1 pF) puts its zero near 90 kHz, under the CM
* crossover (0.34..0.61 MHz); s keeps its integrator at DC, so the loop has
* over 80 dB of CM gain at 1 kHz and the CM error is set by the sense pairs
* and the mirror alone
xrc   s sc vssa sky130_fd_pr__res_high_po w=0.35 l=300
xccm  sc vssa sky130_fd_pr__cap_mim_m3_1 w=55 l=55
* s drives the controlled tail part: xmq (W/L 0.2 at about 0.5 uA, the
* current density of xmr, so s sits within about 20 mV of r and both mirror
* halves and both sense sides see equal drain voltages), a series switch
* xmqc whose gate is nb (off at power-down, so no current flows from vdda
* through xmdp), the PMOS diode xmdp and the mirror xmt1b
xmq   pd s qs vssa sky130_fd_pr__nfet_01v8 w=1 l=5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* latch breaker: if the outputs sit high (inputs pulled above the pair's range
* through the filter's resistors, the input pair off, so the tail path can do
* nothing), s rises about 0.3 V and these pull the outputs down; in normal
* operation they carry about 2 uA of the output current and form the CM
* loop's fast path (W=1.2 is chosen for the CM phase margin: 0.6 gives
* 26 deg, 2.8 makes the CM loop unstable)
xm9   outp s vssa vssa sky130_fd_pr__nfet_01v8 w=1.2 l=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xm10  outn s vssa vssa sky130_fd_pr__nfet_01v8 w=1.2 l=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xmqc  qs nb vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* xmt1b is about a quarter of xmdp (0.13..0.19 uA): the CM loop's path
* through the Miller integrator stays weak (about 1.4 uS), which keeps that
* loop's phase margin near 55..60 deg; the tail-to-load mismatch (sigma
* about 40 nA) moves s by about 20 mV a sigma, well inside its range
xmdp  pd pd vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=6 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmt1b tl pd vdda vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- wire loads (estimates)
cw_outp outp vssa 20f $ wire estimate: 100 um of met1 to the next stage
cw_outn outn vssa 20f $ wire estimate: 100 um of met1 to the next stage
cw_x1   x1 vssa 5f    $ wire estimate: 25 um of met1
cw_x2   x2 vssa 5f    $ wire estimate: 25 um of met1
cw_tl   tl vssa 8f    $ wire estimate: 40 um of met1 across the pair
cw_s    s vssa 5f     $ wire estimate: 25 um of met1
cw_r    r vssa 5f     $ wire estimate: 25 um of met1
cw_sa   sa vssa 4f    $ wire estimate: 20 um of met1
cw_sb   sb vssa 4f    $ wire estimate: 20 um of met1
cw_inp  inp vssa 10f  $ wire estimate: 50 um of met1 from the virtual ground
cw_inn  inn vssa 10f  $ wire estimate: 50 um of met1 from the virtual ground
cw_cz1  cz1 vssa 12f  $ MIM bottom plate to substrate, 24 um square of met3
cw_cz2  cz2 vssa 12f  $ MIM bottom plate to substrate, 24 um square of met3
cw_senp senp vssa 5f  $ wire estimate: 25 um of met1 from outp to the sense gate
cw_senn senn vssa 5f  $ wire estimate: 25 um of met1 from outn to the sense gate
cw_sc   sc vssa 40f   $ MIM bottom plate to substrate, 55 um square of met3
.ends ota_core
