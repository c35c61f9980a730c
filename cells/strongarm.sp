* strongarm: StrongARM latch comparator with a PMOS input pair and an SR latch
* that holds the decision until the next strobe.
*   inp, inn : inputs, common mode 0.35 V (0.20..0.50 V), from the replica
*              integrator's outputs
*   clk      : strobe from a kit cell; high = evaluate (the decision is taken
*              on the rising edge), low = reset
*   en       : from a kit cell; 0 = powered down: no static current, q at vssa
*   q        : 1 when inp > inn at the strobe; held until the next decision;
*              drives a kit receiver
* No bias pin: the tail is a long PMOS switched on by en.
*
* How it works
* - The tail follows en, not clk: while en = 1 the input pair carries its
*   2..8 uA all the time (into the reset switches during reset), so a strobe
*   finds the pair at its operating point. The decision is set by the pair's
*   own mismatch, and no channel charge is built or removed at the strobe edge
*   (a clocked tail with this gate area kicked the inputs by 0.4 V and took
*   300 ns to decide).
* - Self-timed reset: once the SR latch holds a finished decision (winner's
*   inverter low, loser's back high, latch in the matching state), the latch
*   returns to reset about 2 ns later, before the clock falls. So the tail
*   never runs up to vdda after a decision (0.3 V more on the tail, coupled
*   into the inputs through the gate area), and the pair's operating point
*   holds through the whole strobe. The clock's fall resets everything too.
* - op and on each load one identical inverter and nothing that depends on
*   the latch state (a state-dependent load there gave a history-dependent
*   offset of 0.3 mV).
*
* Figures (schematic; benches in the designer's run folder, see the report):
* offset sigma 0.47 mV predicted from the kit's mismatch coefficients and the
* simulated sensitivities (pair 0.45, M3/M4 0.15); tt mismatch seeds 1..10:
* 0.42 mV (0.45 mV through 1 Mohm // 1 pF); seeds 1..30: 0.43 mV.
* 0.2 mV through 1 Mohm // 1 pF decided in 123 ns (ff_cold) .. 398 ns
* (ss_cold), 452 ns at ss_cold with the inputs at 0.5 V.
* Input capacitance about 1 pF per side. Current with en = 1: 1.4 .. 8.6 uA;
* en = 0: leakage only. Kickback into 1 Mohm // 1 pF: common mode +90 mV at
* tt (up to +190 mV at ff_cold, inputs at 0.2 V) during the strobe, gone
* before the next one (0.6 uV differential left after 8 us).
*
* Bodies: every NMOS on vssa. The input pair and M3/M4 have their bodies on
* vdda: a well on the tail would put its capacitance and the gate's depletion
* capacitance on the tail node, which then couples into the inputs; the body
* effect costs about 0.1 V of |Vt| and the tail still has 0.15 V at ss_cold,
* 1.62 V, inputs at 0.5 V. The logic PMOS have bodies on vdda (their sources).
* Junctions: 0.29 um of diffusion at each end, ad = as = 0.29*w,
* pd = ps = 2*(w+0.29).
.subckt strongarm inp inn clk en q vdda vssa

* ---- strobe gating: clkb = nand(clk, en), high = reset (also when en = 0)
xg1p clkb clk vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the gating logic only
xg2p clkb en vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xg1n clkb clk gx vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xg2n gx en vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xe1p enb en vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ enb: tail gate
xe1n enb en vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ---- tail: long PMOS, on while en = 1; 2.1 uA at ss_cold, 4.6 uA at tt,
* 7.7 uA at ff_cold. Low current keeps the pair in weak inversion (highest
* gm/I: the pair's gain over the latch's offset) and the latch still decides
* 0.2 mV in under 0.3 us.
xmt tail enb vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ---- input pair: 6 units a side (common centroid in layout: ABBAAB /
* BAABBA), each 48/1.2 um, 346 um2 a side. Offset: the kit's pfet_01v8
* mismatch is 5.856 mV um / sqrt(W L) per device, so the pair gives 0.45 mV
* sigma. pfet_01v8, not lvt: the lvt's coefficient (10.89) needs 3.5 times
* the area. L = 1.2 um: longer L raises |Vt| of this device to 1.2 V and
* leaves no headroom for the tail at 1.62 V; at 1.2 um |Vt| is about 0.95 V
* at ss_cold.
xm1a dp inp tail vdda sky130_fd_pr__pfet_01v8 w=48 l=1.2 ad=13.92 as=13.92 pd=96.58 ps=96.58
xm2a dn inn tail vdda sky130_fd_pr__pfet_01v8 w=48 l=1.2 ad=13.92 as=13.92 pd=96.58 ps=96.58
xm2b dn inn tail vdda sky130_fd_pr__pfet_01v8 w=48 l=1.2 ad=13.92 as=13.92 pd=96.58 ps=96.58
xm1b dp inp tail vdda sky130_fd_pr__pfet_01v8 w=48 l=1.2 ad=13.92 as=13.92 pd=96.58 ps=96.58
xm1c dp inp tail vdda sky130_fd_pr__pfet_01v8 w=48 l=1.2 ad=13.92 as=13.92 pd=96.58 ps=96.58
xm2c dn inn tail vdda sky130_fd_pr__pfet_01v8 w=48 l=1.2 ad=13.92 as=13.92 pd=96.58 ps=96.58
xm2d dn inn tail vdda sky130_fd_pr__pfet_01v8 w=48 l=1.2 ad=13.92 as=13.92 pd=96.58 ps=96.58
xm1d dp inp tail vdda sky130_fd_pr__pfet_01v8 w=48 l=1.2 ad=13.92 as=13.92 pd=96.58 ps=96.58
xm1e dp inp tail vdda sky130_fd_pr__pfet_01v8 w=48 l=1.2 ad=13.92 as=13.92 pd=96.58 ps=96.58
xm2e dn inn tail vdda sky130_fd_pr__pfet_01v8 w=48 l=1.2 ad=13.92 as=13.92 pd=96.58 ps=96.58
xm2f dn inn tail vdda sky130_fd_pr__pfet_01v8 w=48 l=1.2 ad=13.92 as=13.92 pd=96.58 ps=96.58
xm1f dp inp tail vdda sky130_fd_pr__pfet_01v8 w=48 l=1.2 ad=13.92 as=13.92 pd=96.58 ps=96.58

* ---- regenerative latch. inp's side (dp) drives on, inn's side (dn) drives
* op: inp > inn -> more current in the inn device -> op wins -> q = 1.
* M3/M4 enter after the pair has integrated to their |Vt| (gain about 13):
* 16/1 um keeps their share of the offset at 0.15 mV sigma. M5/M6 enter
* later still; 2/1 um makes theirs negligible.
xm3 on op dp vdda sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xm4 op on dn vdda sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xm5 on op vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm6 op on vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- reset switches to vssa. dp, dn carry the tail current during reset:
* 1/0.15 um keeps them within 10 mV of vssa. op, on carry none.
xr1 dp rst vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr2 dn rst vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr3 on rst vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xr4 op rst vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ---- output inverters, one on each of op and on, equal; skewed (strong
* PMOS, weak long NMOS) to a threshold near 1 V, above the 0.5..0.6 V that
* both outputs reach together before they split
xi1p opb op vdda vdda sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xi1n opb op vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42
xi2p onb on vdda vdda sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xi2n onb on vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ---- SR latch (NAND): qi = nand(opb, qbi), qbi = nand(onb, qi, en).
* Set by op winning, reset by on winning, holds while both are in reset.
* en = 0 forces qbi high, so q = 0 (a rail) whatever the latch held.
xl1p qi opb vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xl2p qi qbi vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xl1n qi opb lx vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xl2n lx qbi vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xl3p qbi onb vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xl4p qbi qi vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xl5p qbi en vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xl3n qbi onb ly vssa sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ 3-stack, 1.5x wide
xl4n ly qi lz vssa sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xl5n lz en vssa vssa sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1

* ---- output driver: q = not qbi; drives the wire and a kit receiver
xop q qbi vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xon q qbi vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- self-timed reset
* second inverters (loser back low = its second inverter low)
xj1p opbb opb vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xj1n opbb opb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xj2p onbb onb vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xj2n onbb onb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* a1 = nor(opb, onbb, qbi): op won, on fell back, the latch shows q = 1
xa1p aw1 opb vdda vdda sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xa2p aw2 onbb aw1 vdda sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xa3p a1 qbi aw2 vdda sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xa1n a1 opb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xa2n a1 onbb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xa3n a1 qbi vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* a2 = nor(onb, opbb, qi): on won, op fell back, the latch shows q = 0
xa4p aw3 onb vdda vdda sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xa5p aw4 opbb aw3 vdda sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xa6p a2 qi aw4 vdda sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xa4n a2 onb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xa5n a2 opbb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xa6n a2 qi vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* done latch (NOR): set by a1 or a2, cleared while clkb is high
* done = nor(clkb, doneb), doneb = nor(a1, a2, done)
xd1p dw1 clkb vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xd2p done doneb dw1 vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xd1n done clkb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xd2n done doneb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xd3p dw2 a1 vdda vdda sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xd4p dw3 a2 dw2 vdda sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xd5p doneb done dw3 vdda sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xd3n doneb a1 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xd4n doneb a2 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xd5n doneb done vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* delay: two slow inverters (L = 2.5 um), 2.2 ns at ff_cold between the
* latch holding and op/on being pulled back (0.2 ns without them lost the
* race in a coarse-step run)
xk1p dd1 done vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xk1n dd1 done vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=2.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xk2p dd2 dd1 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xk2n dd2 dd1 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=2.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
* rst = clkb or dd2 (gate of the four reset switches)
xo1p ow1 clkb vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xo2p rstb dd2 ow1 vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xo1n rstb clkb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xo2n rstb dd2 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xo3p rst rstb vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xo3n rst rstb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ---- wire loads
cwt tail vssa 8f $ wire estimate: tail bus across the pair, 40 um of met1
cwdp dp vssa 3f $ wire estimate: 15 um of met1
cwdn dn vssa 3f $ wire estimate: 15 um of met1
cwop op vssa 2f $ wire estimate: 10 um of met1
cwon on vssa 2f $ wire estimate: 10 um of met1
cwrst rst vssa 3f $ wire estimate: to the four reset switches, 15 um of met1
cwq q vssa 4f $ wire estimate: to the cell edge, 20 um of met1
.ends strongarm
