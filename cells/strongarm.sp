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
*   share of the 2..8 uA all the time (into the reset switches during reset),
*   so a strobe finds the pair at its operating point. The decision is set by
*   the pair's own mismatch, and no channel charge is built or removed at the
*   strobe edge (a clocked tail with this gate area kicked the inputs by 0.4 V
*   and took 300 ns to decide).
* - Dump devices: two more input units a side, gates on the inputs like the
*   pair's, drains on vssa, take a quarter of the tail current at all times.
*   After a decision the latch blocks the pair's current and the dump carries
*   all of it, so the tail rises by only about n Ut ln 4 (55 mV) instead of
*   running up to vdda (0.4 V more on the tail, coupled into the inputs
*   through the pair's gate area). This replaces the self-timed reset of the
*   first cut (doc/failures.md): its 'done' latch was a second bistable
*   that could be set without a decision after a timestep the simulator
*   rejected during the slow evaluation, and then reset the latch before it
*   decided, so q kept its old value (seen at the first strobe after en, tt
*   mismatch seed 4). Nothing here holds state but the latch itself and the
*   SR latch, and the SR latch follows op/on for the whole strobe.
* - op and on each load one identical inverter and nothing that depends on
*   the latch state (a state-dependent load there gave a history-dependent
*   offset of 0.3 mV).
* - Simulation: the latch regenerates in weak inversion with a time constant
*   of 1..2 ns. A transient whose steps grow past about 5 ns during the
*   strobe (ngspice's default limit is the print step) cannot resolve inputs
*   below about 10 mV: the decision then follows numerical error. Decks that
*   judge this cell need a maximum step of 5 ns (e.g. tran 100n T 0 5n).
*
* Figures (schematic; benches in the designer's run folder, see the report;
* transients with a 5 ns maximum step):
* offset sigma 0.42 mV over tt mismatch seeds 1..30 (0.46 mV over 1..10),
* mean +0.15 mV over 1..30 (-0.06 mV without mismatch), through 1 Mohm // 1 pF.
* Calibration cadence (en, first strobe 8 us later, a second 9 us after it,
* en off; 1 Mohm // 1 pF sources): every strobe, first ones included,
* decides right for +-0.2 mV .. +-0.6 V and +-44 mV running away to 0.6 V
* during the strobe, at tt, ss_hot, ss_cold, ff_cold (inputs at 0.35 V, and
* at 0.5 V at ss, 0.2 V at ff_cold and tt) and at tt seeds 1..10 (inputs
* around each draw's offset). 0.2 mV decided in 162 ns (ff_cold) .. 510 ns
* (ss_cold), 544 ns at ss_cold with the inputs at 0.5 V.
* Input capacitance about 1.3 pF per side (estimate: 8 units a side, 6 in
* the first cut). Current with en = 1: 2.2 .. 7.8 uA; en = 0: leakage only
* (0.4 .. 3.2 nA), q at vssa. Tail rise after a decision: 55 mV at tt.
* Kickback into 1 Mohm // 1 pF: common mode 70 mV at tt, 37 .. 90 mV over the
* corners (first cut: 86 mV at tt, 180 mV at ff_cold, inputs at 0.2 V).
*
* Bodies: every NMOS on vssa. The input pair, the dump and M3/M4 have their
* bodies on vdda: a well on the tail would put its capacitance and the gate's
* depletion capacitance on the tail node, which then couples into the inputs;
* the body effect costs about 0.1 V of |Vt| and the tail still has 0.15 V at
* ss_cold, 1.62 V, inputs at 0.5 V. The logic PMOS have bodies on vdda (their
* sources). Junctions: 0.29 um of diffusion at each end, ad = as = 0.29*w,
* pd = ps = 2*(w+0.29).
.subckt strongarm inp inn clk en q vdda vssa

* ---- strobe gating: clkb = nand(clk, en), high = reset (also when en = 0);
* clkb drives the four reset switches directly
xg1p clkb clk vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the four reset gates
xg2p clkb en vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xg1n clkb clk gx vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xg2n gx en vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xe1p enb en vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ enb: tail gate
xe1n enb en vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ---- tail: long PMOS, on while en = 1; 2.1 uA at ss_cold, 4.6 uA at tt,
* 7.7 uA at ff_cold. Low current keeps the pair in weak inversion (highest
* gm/I: the pair's gain over the latch's offset) and the latch still decides
* 0.2 mV within 0.6 us.
xmt tail enb vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ---- input pair: 6 units a side (common centroid in layout, with the dump
* units at the ends: DABBAABBAD / DBAABBAABD), each 48/1.2 um, 346 um2 a
* side. Offset: the kit's pfet_01v8 mismatch is 5.856 mV um / sqrt(W L) per
* device, so the pair gives 0.45 mV sigma. pfet_01v8, not lvt: the lvt's
* coefficient (10.89) needs 3.5 times the area. L = 1.2 um: longer L raises
* |Vt| of this device to 1.2 V and leaves no headroom for the tail at
* 1.62 V; at 1.2 um |Vt| is about 0.95 V at ss_cold.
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

* ---- dump: 2 units a side, the pair's unit (so the tail current splits 6:2
* at the same Vsg and the tail moves by only n Ut ln 4 when the pair stops);
* equal on both inputs, so their mismatch moves the tail, not the offset
xd1a vssa inp tail vdda sky130_fd_pr__pfet_01v8 w=48 l=1.2 ad=13.92 as=13.92 pd=96.58 ps=96.58
xd2a vssa inn tail vdda sky130_fd_pr__pfet_01v8 w=48 l=1.2 ad=13.92 as=13.92 pd=96.58 ps=96.58
xd2b vssa inn tail vdda sky130_fd_pr__pfet_01v8 w=48 l=1.2 ad=13.92 as=13.92 pd=96.58 ps=96.58
xd1b vssa inp tail vdda sky130_fd_pr__pfet_01v8 w=48 l=1.2 ad=13.92 as=13.92 pd=96.58 ps=96.58

* ---- regenerative latch. inp's side (dp) drives on, inn's side (dn) drives
* op: inp > inn -> more current in the inn device -> op wins -> q = 1.
* M3/M4 enter after the pair has integrated to their |Vt| (gain about 13):
* 16/1 um keeps their share of the offset at 0.15 mV sigma. M5/M6 enter
* later still; 2/1 um makes theirs negligible. After a decision the winner
* sits at the tail's level (1.2..1.5 V), above the output inverters' 1 V.
xm3 on op dp vdda sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xm4 op on dn vdda sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xm5 on op vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm6 op on vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- reset switches to vssa, gate clkb. dp, dn carry the pair's current
* during reset: 1/0.15 um keeps them within 10 mV of vssa. op, on carry none.
xr1 dp clkb vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr2 dn clkb vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr3 on clkb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xr4 op clkb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ---- output inverters, one on each of op and on, equal; skewed (strong
* PMOS, weak long NMOS) to a threshold near 1 V, above the 0.5..0.6 V that
* both outputs reach together before they split
xi1p opb op vdda vdda sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xi1n opb op vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42
xi2p onb on vdda vdda sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xi2n onb on vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ---- SR latch (NAND): qi = nand(opb, qbi), qbi = nand(onb, qi, en).
* Set by op winning, reset by on winning, holds while both are in reset.
* The latch holds op/on until clk falls, so the SR latch is driven by the
* decision through the whole strobe. en = 0 forces qbi high, so q = 0 (a
* rail) whatever the latch held.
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

* ---- wire loads
cwt tail vssa 10f $ wire estimate: tail bus across pair and dump, 50 um of met1
cwdp dp vssa 3f $ wire estimate: 15 um of met1
cwdn dn vssa 3f $ wire estimate: 15 um of met1
cwop op vssa 2f $ wire estimate: 10 um of met1
cwon on vssa 2f $ wire estimate: 10 um of met1
cwrst clkb vssa 3f $ wire estimate: to the four reset switches, 15 um of met1
cwq q vssa 4f $ wire estimate: to the cell edge, 20 um of met1
.ends strongarm
