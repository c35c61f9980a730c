* ruftune_logic: the calibration logic (rtl/ruftune_ctrl.sv, ruftune_ctrl_core)
* live in an ngspice transient through XSPICE d_cosim on Icarus (ivlng).
*
* Build first (rtl/BUILD.txt):
*   iverilog -g2012 -o build/rtl/ruftune_cosim.vvp -s ruftune_cosim
*            rtl/ruftune_cosim.sv rtl/ruftune_ctrl.sv
* The sign-off tool replaces $ROOT by the project's root. By hand, write a copy
* with the root filled in and include that one instead (ngspice lowers the case
* of the path, so the root must be in lower case):
*   sed 's|\$ROOT|/work/main|g' benches/logic_live.sp > RUN/logic_live.sp
*
* Inputs come from kit standard cell outputs (clock gate, receivers) and the
* outputs drive kit standard cell inputs (drivers, the ICG's GATE): the top
* level puts those cells around this subcircuit. The parameter vdd sets the
* logic threshold and the high level.
*
* Timing: a kit flop gives clock-to-output about 0.3 ns plus an edge; here
* that is the input bridge (0.1 ns), the co-simulation's output delay (0.2 ns)
* and the output bridge's 0.2 ns edges. No XSPICE default (1 ns) is left in.
* At the start d_cosim prints one 'output scheduled with impossible delay (0)'
* message: the reset values that the logic gives at time 0 reach SPICE at its
* first event, 0.2 ns later, and are placed 1 ps after it. It is harmless.
* One threshold (in_low = in_high = vdd/2) so an input never passes through an
* unknown state: in Verilog 0->x->1 is two posedges, which would clock twice.
.subckt ruftune_logic gclk rst_n bias_ok cmp clk_en code0 code1 code2 code3
+ code4 code5 code6 half rep_en rep_pre rep_run cmp_en cmp_clk
+ cal_done cal_err vdda vssa

* analog -> digital, referred to vssa
ain [%vd(gclk vssa) %vd(rst_n vssa) %vd(bias_ok vssa) %vd(cmp vssa)]
+ [d_gclk d_rst_n d_bias_ok d_cmp] ruftune_logic_in

* the logic: one input vector din[3:0], one output vector dout[15:0], both
* listed MSB first (see rtl/ruftune_cosim.sv)
alogic [d_gclk d_rst_n d_bias_ok d_cmp]
+ [d_clk_en d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0
+ d_half d_rep_en d_rep_pre d_rep_run d_cmp_en d_cmp_clk
+ d_cal_done d_cal_err] ruftune_logic_vl

* digital -> analog, referred to vssa
aout [d_clk_en d_code0 d_code1 d_code2 d_code3 d_code4 d_code5 d_code6
+ d_half d_rep_en d_rep_pre d_rep_run d_cmp_en d_cmp_clk
+ d_cal_done d_cal_err]
+ [%vd(clk_en vssa) %vd(code0 vssa) %vd(code1 vssa) %vd(code2 vssa)
+ %vd(code3 vssa) %vd(code4 vssa) %vd(code5 vssa) %vd(code6 vssa)
+ %vd(half vssa) %vd(rep_en vssa) %vd(rep_pre vssa) %vd(rep_run vssa)
+ %vd(cmp_en vssa) %vd(cmp_clk vssa) %vd(cal_done vssa) %vd(cal_err vssa)]
+ ruftune_logic_out

.model ruftune_logic_in adc_bridge in_low={vdd/2} in_high={vdd/2}
+ rise_delay=0.1n fall_delay=0.1n
.model ruftune_logic_vl d_cosim simulation="ivlng"
+ sim_args=["$ROOT/build/rtl/ruftune_cosim.vvp"] delay=0.2n
.model ruftune_logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ t_rise=0.2n t_fall=0.2n
.ends ruftune_logic
