* ota: fully differential two-stage Miller OTA of the Ruftune filter
*   inp inn   : inputs, common mode vcm = 0.35 V (PMOS pair); the stage stays
*               linear up to 0.8 V input common mode at ss_cold 1.62 V, because
*               an integrator's virtual grounds sit near 2 x vcm = 0.7 V after
*               power-up (its capacitors carry the output step to them) until
*               its resistors restore them
*   outp outn : outputs, common mode held at vcm by the CMFB, swing 0.20..0.50 V
*   vcm       : CMFB reference (a gate load only, no DC current)
*   ibias     : gate-drain node of the bias diode; the bias block sinks 1.0 uA
*               (cut the current and pull ibias to vdda to power down)
* Sign: outp - outn = +A (inp - inn).
* Bodies: NMOS on vssa; PMOS mirrors on vdda (their sources); the input pair
* on its own source (own n-well); the CMFB sense devices on vdda (the body
* effect gives them 0.32..0.44 V of drain headroom at the four corners, 0.20 V
* at ff, 85 C, 1.62 V).
* Supply current about 35.4 uA at tt including the CMFB, the start-up
* detectors and the 1 uA of the bias diode.
* ota_core holds every device; its CMFB senses senp/senn, which ota ties to
* outp/outn. The loop bench breaks both loops at the outputs through ota_core.
*
* Common-mode control, large signal: the CMFB acts on the first stage through
* a degenerated pair (s against r) that steers 0..2 uA into the tail, so the
* output common mode is pulled up or down with up to 0.5 uA a side into the
* Miller capacitors; the tail's fixed part (2.95 uA) is below the loads (4 uA).
* (The earlier cell had 62 nA a side to pull its outputs up: from outputs at
* 0 V it needed 10..20 us, and a replica precharge read that as a latch.)
* Start-up: two detectors bring the NMOS bias nb and the CMFB mirror r up
* within tens of ns of power-up, and the PI capacitor of the CMFB hangs on r,
* so the CMFB's integrator starts at its own operating point. A third
* detector sees a starved first stage (both x1 and x2 near 0 V, inputs above
* the pair's range) and pulls high outputs down, which brings the inputs of an
* integrator or a unity-gain stage back into range.
.subckt ota inp inn outp outn vcm ibias vdda vssa
xcore inp inn outp outn outp outn vcm ibias vdda vssa ota_core
.ends ota

.subckt ota_core inp inn outp outn senp senn vcm ibias vdda vssa

* ---- bias: 1 uA unit, pfet_01v8_lvt W=4 L=20 (strong inversion and 80 um2:
*      about 0.7 % current sigma a unit; lvt keeps the ibias pin at 0.58 V
*      (ss_cold) .. 1.08 V (ff_cold), 0.87 V at tt, for the bias block's sink)
xmb   ibias ibias vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
* PMOS unit into the NMOS bias diode (1 uA)
xmbn  nb ibias vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
* NMOS bias diode: W=4 L=20 in strong inversion, the unit of the loads and sinks
xmnb  nb nb vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
* tail bias pt: an NMOS unit (1 uA) into a wide PMOS diode, W/L 4 (20 times the
* unit's), moderate inversion: the tail's saturation voltage drops to about
* 0.1 V, which widens the input common-mode range by about 0.05 V at ss_cold;
* L=10 and 400 um2 keep the tail's ratio error near 1.3 % (40 nA)
xmnt  pt nb vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmbt  pt pt vdda vdda sky130_fd_pr__pfet_01v8_lvt w=40 l=10 nf=4 ad=11.6 as=11.6 pd=80.58 ps=80.58

* ---- stage 1: PMOS pair, 2 uA a side
* fixed tail part: about 2.95 uA (W=117.5, 2.94 diode units, trimmed so that
* the mean output common-mode error of a mismatch run is near zero at all four
* corners); the CMFB adds 0..2 uA through xmt1b (about 1.0 uA at balance), so
* the loads (2 x 2 uA) set the current
xmt1a tl pt vdda vdda sky130_fd_pr__pfet_01v8_lvt w=117.5 l=10 nf=12 ad=34.075 as=34.075 pd=235.58 ps=235.58
* input pair: W=120 L=5 (600 um2: pair offset sigma about 0.63 mV with the lvt
* matching constant of 10.9 mV um); W/L 24 puts it near weak inversion at
* 2 uA, gm/Id 15..18 (gm1 30..37 uS), and lowers its Vsg by about 0.09 V
* against W=60 L=10 (input common-mode range)
xm1   x1 inp tl tl sky130_fd_pr__pfet_01v8_lvt w=120 l=5 nf=4 ad=34.8 as=34.8 pd=240.58 ps=240.58
xm2   x2 inn tl tl sky130_fd_pr__pfet_01v8_lvt w=120 l=5 nf=4 ad=34.8 as=34.8 pd=240.58 ps=240.58
* loads: 2 uA each, 2 x (W=4 L=20), nfet_01v8 for its low matching constant
xm3   x1 nb vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=20 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm4   x2 nb vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=20 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* ---- stage 2: NMOS common source, 12 uA a side (10..11 uA in xm5/xm6,
* 1.5..2.4 uA in xm9/xm10)
* lvt W=30 L=1: gm/Id about 21, gm5 190..250 uS, puts the output pole
* above the crossover with 4..8 pF of load; its Vgs (0.47..0.54 V) keeps
* x1/x2 low enough for the input pair to stay saturated
xm5   outp x1 vssa vssa sky130_fd_pr__nfet_01v8_lvt w=30 l=1 nf=6 ad=8.7 as=8.7 pd=60.58 ps=60.58
xm6   outn x2 vssa vssa sky130_fd_pr__nfet_01v8_lvt w=30 l=1 nf=6 ad=8.7 as=8.7 pd=60.58 ps=60.58
* current sources: 12 units each
xm7   outp ibias vdda vdda sky130_fd_pr__pfet_01v8_lvt w=48 l=20 nf=12 ad=13.92 as=13.92 pd=96.58 ps=96.58
xm8   outn ibias vdda vdda sky130_fd_pr__pfet_01v8_lvt w=48 l=20 nf=12 ad=13.92 as=13.92 pd=96.58 ps=96.58
* Miller compensation: Cc 1.2 pF (open-loop GBW 4.7..8 MHz into 3.8 pF,
* 2.6..3.7 MHz into 14 pF); the nulling resistor (about 45 kohm, against
* 1/gm5 = 5 kohm) puts a left-half-plane zero near the output pole
xcc1  cz1 x1 sky130_fd_pr__cap_mim_m3_1 w=24.34 l=24.34
xcc2  cz2 x2 sky130_fd_pr__cap_mim_m3_1 w=24.34 l=24.34
xrz1  outp cz1 vssa sky130_fd_pr__res_high_po w=0.35 l=45
xrz2  outn cz2 vssa sky130_fd_pr__res_high_po w=0.35 l=45

* ---- CMFB: two PMOS difference pairs against vcm, 1 uA each. The sense
* gates load each output with about 4 pF (in the loop budget).
xmta  sa ibias vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmtb  sb ibias vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
* sense devices: W=100 L=20 (2000 um2): threshold sigma 0.24 mV; weak
* inversion at 0.5 uA, gm/Id 16..20; drain headroom 0.20..0.44 V. Their gate
* area is also what kicks vcm at a power-up from 0 V (about 13 pC): the
* price of the 1 mV common-mode budget with lvt PMOS.
xma1  r senp sa vdda sky130_fd_pr__pfet_01v8_lvt w=100 l=20 ad=29 as=29 pd=200.58 ps=200.58
xma2  s vcm  sa vdda sky130_fd_pr__pfet_01v8_lvt w=100 l=20 ad=29 as=29 pd=200.58 ps=200.58
xmb1  r senn sb vdda sky130_fd_pr__pfet_01v8_lvt w=100 l=20 ad=29 as=29 pd=200.58 ps=200.58
xmb2  s vcm  sb vdda sky130_fd_pr__pfet_01v8_lvt w=100 l=20 ad=29 as=29 pd=200.58 ps=200.58
* mirror load: the output-sensing side (r) is the diode, the vcm side (s) is a
* high-impedance node, so the error amplifier has gain. Each half is two
* W=14 L=14 in series (W/L 0.5, 392 um2). Vgs 0.64..0.67 V sets the sense
* drains' headroom: 0.20 V at ff, 85 C, 1.62 V keeps the sense device on the
* low output saturated over a 400 mVpp swing (with less it leaves saturation
* and the CMFB feeds a second harmonic to the tail: THD). The small area
* keeps r's pole, and with it the CM margin. Output common-mode error over
* mismatch: sigma 0.35 mV (scratch run of the filter alone at tt, 40 draws,
* schematic).
* The output common-mode error follows s - r at about 4 uV/mV (the sense
* and mirror drains then differ): s - r is -20..+28 mV over the corners and
* at ff, 85 C at both supply ends.
xmr   r r rm vssa sky130_fd_pr__nfet_01v8 w=14 l=14 ad=4.06 as=4.06 pd=28.58 ps=28.58
xmr2  rm r vssa vssa sky130_fd_pr__nfet_01v8 w=14 l=14 ad=4.06 as=4.06 pd=28.58 ps=28.58
xms   s r sm vssa sky130_fd_pr__nfet_01v8 w=14 l=14 ad=4.06 as=4.06 pd=28.58 ps=28.58
xms2  sm r vssa vssa sky130_fd_pr__nfet_01v8 w=14 l=14 ad=4.06 as=4.06 pd=28.58 ps=28.58
* PI compensation of node s: Rc (about 200 kohm) sets the proportional gain,
* Cc_cm (12.8 pF) the integral part. Cc_cm returns to r, not to vssa: s and r
* share their operating point (within the -20..+28 mV above), so the capacitor
* holds almost no voltage in steady state and starts there at any power-up,
* instead of charging to 0.7 V through Rc (about 3 us) after it; and its
* current into r is mirrored into s, which halves the PI's effective
* resistance (the CM crossover is 0.29..0.44 MHz with the tail path below).
* The PI's zero (62 kHz) sits a decade under the crossover: with 300 kohm and
* 6.1 pF it cost 8 degrees there, and T1's first OTA had 43.8 degrees at
* ff_cold once the filter's capacitors grew by 1.1
xrc   s sc vssa sky130_fd_pr__res_high_po w=0.35 l=200
xccm  sc r sky130_fd_pr__cap_mim_m3_1 w=80 l=80
* tail control: the pair xq1 (s) / xq2 (r), lvt W=20 L=1 in weak inversion
* (Vgs 0.39..0.46 V leaves the sinks 0.20..0.25 V), each on its own 1 uA
* sink, with 230 kohm between the sources. It steers 0..2 uA into the PMOS
* diode xmdp and so into the tail through xmt1b: +-1 uA of authority either
* way (0.5 uA a side into the Miller capacitors). The resistor sets the
* small-signal gain, about 4 uS (against 1.4 uS of the earlier path), and
* the balance: a tail error of 100 nA moves s - r by 23 mV (315 kohm gave 5
* degrees more CM margin at ss_hot but 30 % more s - r, hence common-mode
* error).
xq1   pd s q1 vssa sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xq2   vdda r q2 vssa sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xrq   q1 q2 vssa sky130_fd_pr__res_high_po w=0.35 l=230
xqt1  q1 nb vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xqt2  q2 nb vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
* xmdp/xmt1b W=14 L=4 (56 um2): moderate inversion at 1 uA, so xmt1b keeps
* its current down to about 0.1 V of drain headroom (input common-mode range);
* their mismatch (3 %, 30 nA) is part of the tail error above; the pd pole
* (about 1 pF) sits near 4 MHz, far above the CM crossover
xmdp  pd pd vdda vdda sky130_fd_pr__pfet_01v8_lvt w=14 l=4 nf=2 ad=4.06 as=4.06 pd=28.58 ps=28.58
xmt1b tl pd vdda vdda sky130_fd_pr__pfet_01v8_lvt w=14 l=4 nf=2 ad=4.06 as=4.06 pd=28.58 ps=28.58
* fast path and latch breaker: s drives NMOS sinks on the outputs, 1.5..2.4
* uA each at balance (W=3.6 keeps that current with s at the mirror's level,
* and with it the CM loop's margin), degenerated by 20 kohm so that their
* transconductance can not exceed 50 uS when s swings high. Undegenerated,
* their gain grew with s until the CM loop oscillated near 5 MHz whenever the
* first stage ran short of tail current (inputs near the top of their
* range). Up to about 15 uA each when s is at its top.
xm9   outp s d9 vssa sky130_fd_pr__nfet_01v8 w=3.6 l=1 ad=1.044 as=1.044 pd=7.78 ps=7.78
xrd9  d9 vssa vssa sky130_fd_pr__res_high_po w=0.35 l=20
xm10  outn s d10 vssa sky130_fd_pr__nfet_01v8 w=3.6 l=1 ad=1.044 as=1.044 pd=7.78 ps=7.78
xrd10 d10 vssa vssa sky130_fd_pr__res_high_po w=0.35 l=20

* ---- start-up of the slow bias nodes. nb (about 3 pF of gates) and r (about
* 5 pF) are NMOS diodes fed by 1 uA: from 0 V they need 1..3 us, and while
* they are low the loads or the CMFB mirror are off. Each has a detector, a
* copy of its diode (same W/L) against 0.1 uA from ibias: below about 60 mV
* under the operating point the copy lets g* rise and an NMOS follower from
* vdda charges the node; at the operating point the copy holds g* near 0 V
* and the follower is off with Vgs about -0.7 V. With ibias at vdda (power
* down) the 0.1 uA sources are off and nothing conducts.
xpr   gr ibias vdda vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdr   gr r vssa vssa sky130_fd_pr__nfet_01v8 w=5 l=10 ad=1.45 as=1.45 pd=10.58 ps=10.58
xir   vdda gr r vssa sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpn   gn ibias vdda vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdn   gn nb vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xin   vdda gn nb vssa sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- starved first stage with high outputs. If the inputs sit above the
* pair's range the tail has no headroom, x1 and x2 fall to 0 V, xm5/xm6 are
* off and only xm9/xm10 hold the outputs against xm7/xm8. gx rises (0.1 uA
* against two lvt copies of a slice of xm5, W/L 4.8, which hold it low while
* x1 or x2 is within about 0.15 V of its operating point) and two stacks pull
* each output down when it is above an lvt threshold (about 0.4 V). In
* normal operation gx is near 0 V and the stacks carry nothing.
xpx   gx ibias vdda vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdx1  gx x1 vssa vssa sky130_fd_pr__nfet_01v8_lvt w=2.4 l=0.5 ad=0.696 as=0.696 pd=5.38 ps=5.38
xdx2  gx x2 vssa vssa sky130_fd_pr__nfet_01v8_lvt w=2.4 l=0.5 ad=0.696 as=0.696 pd=5.38 ps=5.38
xcp2  outp outp cp vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcp1  cp gx vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcn2  outn outn cn vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcn1  cn gx vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- wire loads (estimates)
cw_outp outp vssa 20f $ wire estimate: 100 um of met1 to the next stage
cw_outn outn vssa 20f $ wire estimate: 100 um of met1 to the next stage
cw_x1   x1 vssa 5f    $ wire estimate: 25 um of met1
cw_x2   x2 vssa 5f    $ wire estimate: 25 um of met1
cw_tl   tl vssa 10f   $ wire estimate: 50 um of met1 across the pair and the tail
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
cw_sc   sc vssa 85f   $ MIM bottom plate to substrate, 80 um square of met3
cw_nb   nb vssa 8f    $ wire estimate: 40 um of met1 to the loads and sinks
cw_pt   pt vssa 8f    $ wire estimate: 40 um of met1 along the tail
cw_pd   pd vssa 3f    $ wire estimate: 15 um of met1
cw_q1   q1 vssa 3f    $ wire estimate: 15 um of met1
cw_q2   q2 vssa 3f    $ wire estimate: 15 um of met1
cw_gx   gx vssa 4f    $ wire estimate: 20 um of met1 between x1 and x2
cw_gr   gr vssa 2f    $ wire estimate: 10 um of met1
cw_gn   gn vssa 2f    $ wire estimate: 10 um of met1
.ends ota_core
