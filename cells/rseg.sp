* rseg: one series segment pair of the MOSFET-C resistors, one device per half.
* Every resistor of the filter and of the replica is a chain of these, so all
* resistor ratios are segment counts.
*   ap-bp : the segment of the positive half    an-bn : the negative half
*   vc    : common gate (1.00..1.45 V from vcbuf)  vssa : bodies
* L = 20 um is the top of the lvt model bin (8..20.2 um), so a resistor needs the
* fewest segments; W = 0.42 um is the least lvt width, which keeps the channel
* capacitance per ohm (the distributed-RC excess phase, w*R*Cch/6) smallest.
* The filter is sized for 636.4 kohm a segment at the calibrated vc: at tt,
* 27 C and 0.35 V common mode that is vc = 1.194 V (1.00 V: 1.6 Mohm; 1.45 V:
* 0.36 Mohm). 700 kohm, as first sized, left ff_cold at vc 1.06 V, where the
* rcells' third harmonic broke the THD row; 636.4 kohm puts ss_hot at 1.40 V,
* under the 1.415 V that leaves room for its mismatch spread below 1.45 V.
* Junctions: 0.29 um of diffusion at each end (ad = as = 0.29*0.42,
* pd = ps = 2*(0.42+0.29)).
.subckt rseg ap an bp bn vc vssa
xmp ap vc bp vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmn an vc bn vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends rseg
