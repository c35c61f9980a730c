* cosim_search: the calibration search of ruftune_ctrl_core through d_cosim
*
* The logic (benches/logic_live.sp, Icarus through d_cosim) sits among kit
* standard cells at transistor level, as on the chip: clkbuf_1 on clk, the
* dlclkp_1 ICG fed by clk_en, buf_1 receivers on rst_n, bias_ok and cmp, and
* buf_1 drivers on every output. A 1 MHz clock through 50 ohm with 2 ns edges.
* In this test deck only, the replica and comparator are a behavioural
* stand-in: the decision is an ideal comparison of the DAC level against a
* known target (in LSB, a PWL source), taken on the rising strobe and held
* until the next one, cleared with cmp_en low, as the comparator's SR latch
* does. The DAC level is code - 0.5 while half = 1, so the search must end on
* the nearest code to the target.
*
* Three runs in one transient (the logic is one Icarus instance, so it is not
* restarted between runs; rst_n restarts it):
*   A  0..80 us     target 37.3, rst_n released at 3 us: code 37, 66 cycles,
*                   then the clock stops at the ICG output
*   B  80..222 us   rst_n low 80..83 us with the clock gated (it must restart),
*                   target 140 (above 127): railed, one retry, cal_err = 1,
*                   code 127, 2 + 2 x 63 + 1 = 129 cycles
*   C  222..330 us  rst_n low 222..225 us, target 90.6, bias_ok low
*                   240..246 us in mid-search: abort (replica and comparator
*                   off), a fresh search after bias_ok returns, code 91
*
* Figures: code, cal_cycles, cal_err, clock_stopped, outputs_held (run A);
* railed_code, railed_cal_err, railed_cycles (run B); abort_off, abort_code,
* abort_cal_err (run C); checks_failed (all of them).
*
* Build the logic first (rtl/BUILD.txt). By hand, with the root filled in for
* $ROOT (lower case: ngspice lowers the case of the sim_args path):
*   mkdir -p RUN && sed 's|\$ROOT|/work/main|g' benches/logic_live.sp > RUN/logic_live.sp
*   cp benches/cosim_search.sp RUN/ && cd RUN && ngspice -b cosim_search.sp
* The sign-off tool fills in $ROOT itself, drops the .lib line below and
* supplies the corner (models, temperature, vdd).

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include logic_live.sp

* hand-run default; the sign-off tool's own .param vdd comes last and wins
.param vdd=1.8
.param tper=1u

* ---- supply: source through 1 ohm, local decoupling
vsup vsup 0 {vdd}
rsup vsup vdda 1
cdec vdda vssa 200p
vgnd vssa 0 0

* ---- clock: 1 MHz, 2 ns edges, 50 ohm; rising edges at 0.5 us + k us
vclk clk_src 0 pulse(0 {vdd} 0.5u 2n 2n {tper/2-2n} {tper})
rclk clk_src clk_pad 50
cclk_pad clk_pad vssa 10f $ wire estimate: pad to clock buffer, 50 um of met2
xclkbuf clk_pad vssa vssa vdda vdda clkb sky130_fd_sc_hd__clkbuf_1
cw_clkb clkb vssa 5f $ wire estimate: 25 um of met1 to the ICG
xicg clkb clk_en vssa vssa vdda vdda gclk sky130_fd_sc_hd__dlclkp_1
cw_gclk gclk vssa 10f $ wire estimate: clock net of the logic, 50 um of met1

* ---- rst_n and bias_ok: 50 ohm, 2 ns edges, buf_1 receivers
vrst rst_src 0 pwl(0 0 3u 0 {3u+2n} {vdd} 80u {vdd} {80u+2n} 0 83u 0 {83u+2n} {vdd}
+ 222u {vdd} {222u+2n} 0 225u 0 {225u+2n} {vdd})
rrst rst_src rst_pad 50
xrxrst rst_pad vssa vssa vdda vdda rst_n_i sky130_fd_sc_hd__buf_1
vbias bias_src 0 pwl(0 {vdd} 240u {vdd} {240u+2n} 0 246u 0 {246u+2n} {vdd})
rbias bias_src bias_pad 50
xrxbias bias_pad vssa vssa vdda vdda bias_ok_i sky130_fd_sc_hd__buf_1

* ---- the logic
xlogic gclk rst_n_i bias_ok_i cmp_i clk_en code0 code1 code2 code3 code4
+ code5 code6 half rep_en rep_pre rep_run cmp_en cmp_clk cal_done
+ cal_err vdda vssa ruftune_logic

* ---- buf_1 drivers on the outputs, 5 fF each (status register input or
* the analog block's gate, and its wire)
xdr0 code0 vssa vssa vdda vdda code0_o sky130_fd_sc_hd__buf_1
xdr1 code1 vssa vssa vdda vdda code1_o sky130_fd_sc_hd__buf_1
xdr2 code2 vssa vssa vdda vdda code2_o sky130_fd_sc_hd__buf_1
xdr3 code3 vssa vssa vdda vdda code3_o sky130_fd_sc_hd__buf_1
xdr4 code4 vssa vssa vdda vdda code4_o sky130_fd_sc_hd__buf_1
xdr5 code5 vssa vssa vdda vdda code5_o sky130_fd_sc_hd__buf_1
xdr6 code6 vssa vssa vdda vdda code6_o sky130_fd_sc_hd__buf_1
xdrh half vssa vssa vdda vdda half_o sky130_fd_sc_hd__buf_1
xdren rep_en vssa vssa vdda vdda rep_en_o sky130_fd_sc_hd__buf_1
xdrpre rep_pre vssa vssa vdda vdda rep_pre_o sky130_fd_sc_hd__buf_1
xdrrun rep_run vssa vssa vdda vdda rep_run_o sky130_fd_sc_hd__buf_1
xdrcen cmp_en vssa vssa vdda vdda cmp_en_o sky130_fd_sc_hd__buf_1
xdrcclk cmp_clk vssa vssa vdda vdda cmp_clk_o sky130_fd_sc_hd__buf_1
xdrdone cal_done vssa vssa vdda vdda cal_done_o sky130_fd_sc_hd__buf_1
xdrerr cal_err vssa vssa vdda vdda cal_err_o sky130_fd_sc_hd__buf_1
cl0 code0_o vssa 5f
cl1 code1_o vssa 5f
cl2 code2_o vssa 5f
cl3 code3_o vssa 5f
cl4 code4_o vssa 5f
cl5 code5_o vssa 5f
cl6 code6_o vssa 5f
clh half_o vssa 5f
clen rep_en_o vssa 5f
clpre rep_pre_o vssa 5f
clrun rep_run_o vssa 5f
clcen cmp_en_o vssa 5f
clcclk cmp_clk_o vssa 5f
cldone cal_done_o vssa 5f
clerr cal_err_o vssa 5f

* ---- behavioural stand-in for replica + comparator (this deck only)
* target in LSB: 1 V = 1 LSB
vtgt tgt 0 pwl(0 37.3 80u 37.3 {80u+1n} 140 222u 140 {222u+1n} 90.6)
* DAC level in LSB as the logic sets it (code - 0.5 during the search)
bdac dac 0 v = (v(code0_o) + 2*v(code1_o) + 4*v(code2_o) + 8*v(code3_o)
+ + 16*v(code4_o) + 32*v(code5_o) + 64*v(code6_o) - 0.5*v(half_o)) / {vdd}
* decision: 1 = the DAC level is above the target (vc high, tau short)
bdec dec 0 v = {vdd} * (0.5 + 0.5*tanh(40*(v(dac) - v(tgt))))
* held from the rising strobe to the next one, cleared while cmp_en is low
ain_sa [dec cmp_clk_o cmp_en_o] [d_dec d_strb d_en] sa_in
ainv_sa d_en d_clr sa_inv
aff_sa d_dec d_strb null d_clr d_q null sa_ff
aout_sa [d_q] [cmp_raw] sa_out
.model sa_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=0.1n fall_delay=0.1n
.model sa_inv d_inverter rise_delay=0.1n fall_delay=0.1n
.model sa_ff d_dff clk_delay=2n set_delay=0.1n reset_delay=0.1n rise_delay=0.1n fall_delay=0.1n
.model sa_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=0.2n t_fall=0.2n
rcmp cmp_raw cmp_pad 1k
ccmp cmp_pad vssa 20f $ wire estimate: comparator to receiver, 100 um of met1
xrxcmp cmp_pad vssa vssa vdda vdda cmp_i sky130_fd_sc_hd__buf_1

* code as the drivers give it
bcode code_o 0 v = (v(code0_o) + 2*v(code1_o) + 4*v(code2_o) + 8*v(code3_o)
+ + 16*v(code4_o) + 32*v(code5_o) + 64*v(code6_o)) / {vdd}

.control
set wr_singlescale
save vsup clkb gclk code_o half_o rep_en_o cmp_en_o rep_pre_o rep_run_o cal_done_o
+ cal_err_o clk_en cmp_i
tran 5n 330u

* vdd as the deck ran it (the parameter is not a vector here)
meas tran vdd find v(vsup) at=1u
let hv = vdd/2
let nfail = 0

* ---- run A: release at 3 us
let t_e1 = -1
let t_done = -1
meas tran t_e1 when v(clkb)=$&hv rise=1 td=3u
meas tran t_done when v(cal_done_o)=$&hv rise=1 td=3u
if t_e1 lt 0 or t_done lt 0
  echo "error: run A: no clock edge or no cal_done after the release"
  let nfail = nfail + 1
else
  let cyc_a = floor((t_done - t_e1)/1u + 1e-3) + 1
  let t_a = t_done + 5u
  meas tran code_a find v(code_o) at=$&t_a
  meas tran err_a find v(cal_err_o) at=$&t_a
  meas tran half_a find v(half_o) at=$&t_a
  meas tran ren_a find v(rep_en_o) at=$&t_a
  meas tran cen_a find v(cmp_en_o) at=$&t_a
  meas tran code_a2 find v(code_o) at=79u
  meas tran done_a2 find v(cal_done_o) at=79u
  * the clock at the ICG: one more edge (clk_en falls one cycle after
  * cal_done), then none; the clock buffer's output keeps toggling
  let t_g0 = t_done + 2.5u
  meas tran gclk_max max v(gclk) from=$&t_g0 to=79.9u
  meas tran clkb_max max v(clkb) from=$&t_g0 to=79.9u
  let code = floor(code_a + 0.5)
  let cal_cycles = cyc_a
  let cal_err = floor(err_a/vdd + 0.5)
  let clock_stopped = (gclk_max lt 0.1*vdd) * (clkb_max gt 0.9*vdd)
  let outputs_held = (abs(code_a2 - code_a) lt 0.01) * (done_a2 gt 0.9*vdd)
  let off_a = (half_a lt 0.1*vdd) * (ren_a lt 0.1*vdd) * (cen_a lt 0.1*vdd)
  echo "code = $&code"
  echo "cal_cycles = $&cal_cycles"
  echo "cal_err = $&cal_err"
  echo "clock_stopped = $&clock_stopped"
  echo "outputs_held = $&outputs_held"
  echo "frozen_off = $&off_a"
  let nfail = nfail + (code ne 37) + (cal_cycles ne 66) + (cal_err ne 0)
  let nfail = nfail + (clock_stopped ne 1) + (outputs_held ne 1) + (off_a ne 1)
end

* ---- run B: rst_n low 80..83 us, target 140
let t_e1b = -1
let t_doneb = -1
meas tran t_e1b when v(clkb)=$&hv rise=1 td=83u
meas tran t_doneb when v(cal_done_o)=$&hv rise=1 td=83u
if t_e1b lt 0 or t_doneb lt 0
  echo "error: run B: no clock edge or no cal_done after the release"
  let nfail = nfail + 1
else
  let cyc_b = floor((t_doneb - t_e1b)/1u + 1e-3) + 1
  let t_b = t_doneb + 5u
  meas tran code_b find v(code_o) at=$&t_b
  meas tran err_b find v(cal_err_o) at=$&t_b
  let railed_code = floor(code_b + 0.5)
  let railed_cal_err = floor(err_b/vdd + 0.5)
  let railed_cycles = cyc_b
  echo "railed_code = $&railed_code"
  echo "railed_cal_err = $&railed_cal_err"
  echo "railed_cycles = $&railed_cycles"
  let nfail = nfail + (railed_code ne 127) + (railed_cal_err ne 1) + (railed_cycles ne 129)
end

* ---- run C: rst_n low 222..225 us, target 90.6, bias_ok low 240..246 us
let t_donec = -1
meas tran t_donec when v(cal_done_o)=$&hv rise=1 td=225u
meas tran ren_c max v(rep_en_o) from=243u to=246u
meas tran cen_c max v(cmp_en_o) from=243u to=246u
if t_donec lt 0
  echo "error: run C: no cal_done after the release"
  let nfail = nfail + 1
else
  let t_c = t_donec + 5u
  meas tran code_c find v(code_o) at=$&t_c
  meas tran err_c find v(cal_err_o) at=$&t_c
  let abort_code = floor(code_c + 0.5)
  let abort_cal_err = floor(err_c/vdd + 0.5)
  let abort_off = (ren_c lt 0.1*vdd) * (cen_c lt 0.1*vdd)
  let abort_done_us = t_donec * 1e6
  echo "abort_off = $&abort_off"
  echo "abort_code = $&abort_code"
  echo "abort_cal_err = $&abort_cal_err"
  echo "abort_done_us = $&abort_done_us"
  let nfail = nfail + (abort_code ne 91) + (abort_cal_err ne 0) + (abort_off ne 1)
end

let checks_failed = nfail
echo "checks_failed = $&checks_failed"
.endc
.end
