* ruftune: the whole IP: the tuning loop (tuner, below) and the filter.
* tuner: bias, dacstr, vcbuf, refstr, replica, strongarm and the boundary to the
* logic in the kit's standard cells at transistor level, and the decoupling.
* The logic itself is the subcircuit ruftune_logic, whose definition the bench
* supplies: benches/logic_live.sp runs the SystemVerilog
* (rtl/ruftune_ctrl.sv) through d_cosim; benches/logic_frozen.sp holds the
* outputs that the frozen logic holds after calibration.
* Ports as the architecture's table; code[6:0] is code0..code6.
.include filter.sp
.include replica.sp
* The tuner comes first in the device list and the filter after it, so that a
* calibration deck that holds the tuner alone (the filter's load on vc, vcm and
* the bias lines stood in by the bench) draws the tuner's mismatch as a deck of
* the whole IP does (tests/test_draws.tcl).
.subckt tuner vdda vssa vcm vc vref clk rst_n cal_done cal_err code0 code1 code2 code3 code4 code5 code6
+ ib1 ib2 ib3 ib4 ib5
* ---- analog
xbias ib1 ib2 ib3 ib4 ib5 ibr ibv bias_ok_a vdda vssa bias
xref vref vcm vcmr thi tlo phi plo vssa refstr
xdac dac_top dac_p c0 c1 c2 c3 c4 c5 c6 c0b c1b c2b c3b c4b c5b c6b half halfb dac vssa dacstr
xspan dac_top vdda vssa span
xpiv dac_p vref vdda vssa pivot
xvcb dac vc ibv vdda vssa vcbuf
xrep thi tlo phi plo vcmr vc ibr rdone ract pre run yp yn vdda vssa replica
xcmp yp yn cclk cen cq vdda vssa strongarm
* ---- receivers: the kit's cells in front of the logic
xrclk clk vssa vssa vdda vdda clk_i sky130_fd_sc_hd__clkbuf_2
xicg clk_i l_clk_en vssa vssa vdda vdda gclk sky130_fd_sc_hd__dlclkp_1
xrrst rst_n vssa vssa vdda vdda rst_i sky130_fd_sc_hd__buf_1
xrok bias_ok_a vssa vssa vdda vdda bias_ok_i sky130_fd_sc_hd__buf_1
xrcmp cq vssa vssa vdda vdda cmp_i sky130_fd_sc_hd__buf_1
* ---- the logic
xlogic gclk rst_i bias_ok_i cmp_i l_clk_en l_c0 l_c1 l_c2 l_c3 l_c4 l_c5 l_c6 l_half
+ l_ren l_pre l_run l_cen l_cclk l_done l_err vdda vssa ruftune_logic
* ---- drivers: the kit's cells after the logic; two inverters give both senses
xdc0b l_c0 vssa vssa vdda vdda c0b sky130_fd_sc_hd__inv_1
xdc0 c0b vssa vssa vdda vdda c0 sky130_fd_sc_hd__inv_1
xpc0 l_c0 vssa vssa vdda vdda code0 sky130_fd_sc_hd__buf_1
xdc1b l_c1 vssa vssa vdda vdda c1b sky130_fd_sc_hd__inv_1
xdc1 c1b vssa vssa vdda vdda c1 sky130_fd_sc_hd__inv_1
xpc1 l_c1 vssa vssa vdda vdda code1 sky130_fd_sc_hd__buf_1
xdc2b l_c2 vssa vssa vdda vdda c2b sky130_fd_sc_hd__inv_1
xdc2 c2b vssa vssa vdda vdda c2 sky130_fd_sc_hd__inv_1
xpc2 l_c2 vssa vssa vdda vdda code2 sky130_fd_sc_hd__buf_1
xdc3b l_c3 vssa vssa vdda vdda c3b sky130_fd_sc_hd__inv_1
xdc3 c3b vssa vssa vdda vdda c3 sky130_fd_sc_hd__inv_1
xpc3 l_c3 vssa vssa vdda vdda code3 sky130_fd_sc_hd__buf_1
xdc4b l_c4 vssa vssa vdda vdda c4b sky130_fd_sc_hd__inv_1
xdc4 c4b vssa vssa vdda vdda c4 sky130_fd_sc_hd__inv_1
xpc4 l_c4 vssa vssa vdda vdda code4 sky130_fd_sc_hd__buf_1
xdc5b l_c5 vssa vssa vdda vdda c5b sky130_fd_sc_hd__inv_1
xdc5 c5b vssa vssa vdda vdda c5 sky130_fd_sc_hd__inv_1
xpc5 l_c5 vssa vssa vdda vdda code5 sky130_fd_sc_hd__buf_1
xdc6b l_c6 vssa vssa vdda vdda c6b sky130_fd_sc_hd__inv_1
xdc6 c6b vssa vssa vdda vdda c6 sky130_fd_sc_hd__inv_1
xpc6 l_c6 vssa vssa vdda vdda code6 sky130_fd_sc_hd__buf_1
xdhb l_half vssa vssa vdda vdda halfb sky130_fd_sc_hd__inv_1
xdh halfb vssa vssa vdda vdda half sky130_fd_sc_hd__inv_1
xdrd l_done vssa vssa vdda vdda rdone sky130_fd_sc_hd__buf_1
xdra l_ren vssa vssa vdda vdda ract sky130_fd_sc_hd__buf_1
xdp l_pre vssa vssa vdda vdda pre sky130_fd_sc_hd__buf_1
xdu l_run vssa vssa vdda vdda run sky130_fd_sc_hd__buf_1
xde l_cen vssa vssa vdda vdda cen sky130_fd_sc_hd__buf_1
xdq l_cclk vssa vssa vdda vdda cclk sky130_fd_sc_hd__buf_1
xpd l_done vssa vssa vdda vdda cal_done sky130_fd_sc_hd__buf_1
xpe l_err vssa vssa vdda vdda cal_err sky130_fd_sc_hd__buf_1
* ---- on-chip decoupling of vdda: 8 gate capacitors, about 25 pF
xdec1 vssa vdda vssa vssa sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ 400 um^2 of gate, about 3.3 pF
xdec2 vssa vdda vssa vssa sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ 400 um^2 of gate, about 3.3 pF
xdec3 vssa vdda vssa vssa sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ 400 um^2 of gate, about 3.3 pF
xdec4 vssa vdda vssa vssa sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ 400 um^2 of gate, about 3.3 pF
xdec5 vssa vdda vssa vssa sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ 400 um^2 of gate, about 3.3 pF
xdec6 vssa vdda vssa vssa sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ 400 um^2 of gate, about 3.3 pF
xdec7 vssa vdda vssa vssa sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ 400 um^2 of gate, about 3.3 pF
xdec8 vssa vdda vssa vssa sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ 400 um^2 of gate, about 3.3 pF
* ---- estimated wire loads
cw_gclk gclk vssa 20f
cw_clk clk_i vssa 20f
.ends tuner

.subckt ruftune vdda vssa inp inn vcm outp outn vref clk rst_n cal_done cal_err
+ code0 code1 code2 code3 code4 code5 code6
xtun vdda vssa vcm vc vref clk rst_n cal_done cal_err code0 code1 code2 code3 code4 code5 code6
+ ib1 ib2 ib3 ib4 ib5 tuner
xfilt inp inn outp outn vc vcm ib1 ib2 ib3 ib4 ib5 vdda vssa filter
cw_vc vc vssa 300f $ vc runs to every rcell gate: about 3 mm of met2
.ends ruftune
