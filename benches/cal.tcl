# cal: the calibration transient with the logic, then a ramp of the replica at
# the frozen code, in the same mismatch draw (one device list).
# Figures:
#   cal_cycles   clock cycles from rst_n's release to cal_done
#   code         the frozen code (8 codes to spare at each end is the plan)
#   tau_err_pct  the replica's own R C at the frozen code against 6 us: the
#                voltage across its rcells over the slope of its output, in a
#                ramp at that code (so the OTA's offset shows as it is)
# and, for the design review: the replica's output extremes during the search
# (R3), the replica OTA's gain in the ramp (R3), vc with the replica running and
# after power-down at one code (R6), the comparator's output level when off (R10).
source [file join [file dirname [file dirname [file normalize [info script]]]] scripts bench.tcl]

set cal [bench::calibrate]
set code [dict get $cal code]
bench::figure cal_cycles [dict get $cal cal_cycles]
bench::figure code $code
bench::figure cal_err [dict get $cal err]
foreach name {yp_max yp_min yn_max yn_min} {
    bench::figure replica_$name [dict get $cal $name]
}

# The ramp at the frozen code: precharge to 4 us, ramp from there. The figure is
# taken from 1 us to 5 us into the ramp, where V = yp - yn runs from about
# -0.24 V to -0.05 V.
set t1 5e-6
set t2 9e-6
set ramp [join [list \
    ".param lf_code=$code lr_start=4u" \
    ".options method=gear" \
    ".tran 10n 10u" \
    ".meas tran v1 find par('v(xdut.yp) - v(xdut.yn)') at=$t1" \
    ".meas tran v2 find par('v(xdut.yp) - v(xdut.yn)') at=$t2" \
    ".meas tran r1 find par('(v(xdut.thi) - v(xdut.xrep.xn)) - (v(xdut.tlo) - v(xdut.xrep.xp))') at=$t1" \
    ".meas tran r2 find par('(v(xdut.thi) - v(xdut.xrep.xn)) - (v(xdut.tlo) - v(xdut.xrep.xp))') at=$t2" \
    ".meas tran x1 find par('v(xdut.xrep.xn) - v(xdut.xrep.xp)') at=$t1" \
    ".meas tran x2 find par('v(xdut.xrep.xn) - v(xdut.xrep.xp)') at=$t2" \
    ".meas tran vc_on find v(vc) at=$t2"] \n]
set text [bench::run [bench::deck ramp ramp {clk low release never} $ramp tuner]]
foreach name {v1 v2 r1 r2 x1 x2 vc_on} {
    set $name [bench::value $text $name]
}
set slope [expr {($v2 - $v1) / ($t2 - $t1)}]
if {$slope <= 0} {
    error "cal: the replica did not ramp up at code $code (slope $slope V/s)"
}
set tau [expr {0.5 * ($r1 + $r2) / $slope}]
bench::figure tau_us [expr {$tau * 1e6}]
bench::figure tau_err_pct [expr {($tau / 6e-6 - 1) * 100}]
bench::figure ota_gain_db [expr {20 * log10(abs(($v2 - $v1) / ($x2 - $x1)))}]

# vc after power-down at the same code: the frozen logic, replica and comparator off.
# The comparator powered down holds its output at a rail (R10): its level there.
# Run in the nominal draw of each corner only, not in the mismatch samples
# (SIGNOFF_SEED set): no row reads these two figures, which answer design
# review R6 and R10 for the circuit as drawn at each corner.
if {[info exists ::env(SIGNOFF_SEED)] && $::env(SIGNOFF_SEED) ne ""} {
    exit 0
}
set off [join [list ".param lf_code=$code" ".tran 10n 10u" ".meas tran vc_off find v(vc) at=$t2" \
    ".meas tran cmp_off find v(xdut.cq) at=$t2"] \n]
set text [bench::run [bench::deck frozen frozen {clk low release never} $off tuner]]
bench::figure vc_step_mv [expr {([bench::value $text vc_off] - $vc_on) * 1e3}]
bench::figure cmp_off_v [bench::value $text cmp_off]
