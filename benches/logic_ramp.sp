* ruftune_logic as a bench holds it to ramp the replica once at the frozen code
* (the cal bench's second deck: the replica's own R C at that code).
* code = lf_code, half = 0, replica in use, comparator off;
* precharge from 0 to lr_start, then the ramp.
.param lf_code=64 lr_start=4u
.func lf_bit(c, i) {floor(c / 2**i) - 2 * floor(c / 2**(i + 1))}
.subckt ruftune_logic gclk rst_n bias_ok cmp clk_en code0 code1 code2 code3 code4 code5 code6
+ half rep_en rep_pre rep_run cmp_en cmp_clk cal_done cal_err vdda vssa
vce clk_en vssa 0
vc0 code0 vssa {vdd * lf_bit(lf_code, 0)}
vc1 code1 vssa {vdd * lf_bit(lf_code, 1)}
vc2 code2 vssa {vdd * lf_bit(lf_code, 2)}
vc3 code3 vssa {vdd * lf_bit(lf_code, 3)}
vc4 code4 vssa {vdd * lf_bit(lf_code, 4)}
vc5 code5 vssa {vdd * lf_bit(lf_code, 5)}
vc6 code6 vssa {vdd * lf_bit(lf_code, 6)}
vhalf half vssa 0
vren rep_en vssa {vdd}
vpre rep_pre vssa pwl(0 {vdd} {lr_start} {vdd} {lr_start + 0.2n} 0)
vrun rep_run vssa pwl(0 0 {lr_start + 0.2n} 0 {lr_start + 0.4n} {vdd})
vcen cmp_en vssa 0
vcclk cmp_clk vssa 0
vdone cal_done vssa 0
verr cal_err vssa 0
.ends ruftune_logic
