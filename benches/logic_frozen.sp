* ruftune_logic as the frozen logic holds it after calibration: every output
* static. Benches that measure after calibration use it in their second deck, so
* that the device list (and with it the mismatch draw) is the calibration
* deck's. The bench sets lf_code to the code the calibration found.
*   code = lf_code, half = 0 (nearest code), replica and comparator off,
*   cal_done = 1, cal_err = lf_err, clock enable 0 (the ICG holds gclk low).
.param lf_code=64 lf_err=0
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
vren rep_en vssa 0
vpre rep_pre vssa 0
vrun rep_run vssa 0
vcen cmp_en vssa 0
vcclk cmp_clk vssa 0
vdone cal_done vssa {vdd}
verr cal_err vssa {vdd * lf_err}
.ends ruftune_logic
