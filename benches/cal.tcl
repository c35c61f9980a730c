# cal: the calibration transient with the logic, then a ramp of the replica at
# the frozen code, in the same mismatch draw (one device list).
# Figures:
#   cal_cycles   clock cycles from rst_n's release to cal_done
#   code         the frozen code (8 codes to spare at each end is the plan)
#   tau_err_pct  the replica's own R C at the frozen code against 6 us: the
#                voltage across its rcells over the slope of its output, in a
#                ramp at that code (so the OTA's offset shows as it is)
#   g_ls_ratio   the replica rcell's conductance in its ramp over a filter
#                rcell's small-signal one at the frozen vc: a DC run of a chain
#                of six segments with its ends where the ramp had them at
#                mid-ramp, against the same chain with all four ends at the
#                filter's common mode and +-0.5 mV across it (the difference
#                of the two signs, so that a mismatch of the halves cancels).
#                The filter's common mode is taken at vcmr, vcm's twin tap.
#                Besides the 0.15 V across each half, the ratio holds the
#                replica's common mode: its virtual grounds sit under the
#                taps in the ramp (8 mV in the ninth draw at ss_hot).
#   replica_cm_mv  the rcell's mean common mode in the ramp against vcmr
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
set at_mid [expr {($t1 + $t2) / 2}]
set ramp [join [list \
    ".param lf_code=$code lr_start=4u" \
    ".options method=gear" \
    ".control" [bench::started_op] \
    "tran 10n 10u" \
    "let vd = v(xdut.yp) - v(xdut.yn)" \
    "let vr = (v(xdut.thi) - v(xdut.xrep.xn)) - (v(xdut.tlo) - v(xdut.xrep.xp))" \
    "let vx = v(xdut.xrep.xn) - v(xdut.xrep.xp)" \
    "meas tran v1 find vd at=$t1" "meas tran v2 find vd at=$t2" \
    "meas tran r1 find vr at=$t1" "meas tran r2 find vr at=$t2" \
    "meas tran x1 find vx at=$t1" "meas tran x2 find vx at=$t2" \
    "meas tran vc_on find v(vc) at=$t2" \
    "meas tran e_tlo find v(xdut.tlo) at=$at_mid" \
    "meas tran e_thi find v(xdut.thi) at=$at_mid" \
    "meas tran e_xp find v(xdut.xrep.xp) at=$at_mid" \
    "meas tran e_xn find v(xdut.xrep.xn) at=$at_mid" \
    "meas tran e_vcm find v(xdut.vcmr) at=$at_mid" \
    ".endc"] \n]
set text [bench::run [bench::deck ramp ramp {clk low release never} $ramp tuner]]
foreach name {v1 v2 r1 r2 x1 x2 vc_on e_tlo e_thi e_xp e_xn e_vcm} {
    set $name [bench::value $text $name]
}
set slope [expr {($v2 - $v1) / ($t2 - $t1)}]
if {$slope <= 0} {
    error "cal: the replica did not ramp up at code $code (slope $slope V/s)"
}
set tau [expr {0.5 * ($r1 + $r2) / $slope}]
bench::figure tau_us [expr {$tau * 1e6}]
bench::figure tau_err_pct [expr {($tau / 6e-6 - 1) * 100}]
bench::figure vc_v $vc_on
bench::figure ota_gain_db [expr {20 * log10(abs(($v2 - $v1) / ($x2 - $x1)))}]

# The rcell's conductance in the ramp over the filter's small-signal one.
# The chain's tap ends p, n and its virtual-ground ends xp, xn are held by
# sources; the differential current is half of i(vp) - i(vn).
set dir [bench::setting DIR]
set lines [list "* Ruftune replica rcell, DC, written by benches/cal.tcl at [bench::setting CORNER]" \
    ".include \"[bench::setting HEADER]\"" \
    ".include \"[bench::setting NETLIST]\"" \
    "xs1 p n s1p s1n vc 0 rseg" "xs2 s1p s1n s2p s2n vc 0 rseg" "xs3 s2p s2n s3p s3n vc 0 rseg" \
    "xs4 s3p s3n s4p s4n vc 0 rseg" "xs5 s4p s4n s5p s5n vc 0 rseg" "xs6 s5p s5n xp xn vc 0 rseg" \
    "vvc vc 0 $vc_on" "vp p 0 $e_tlo" "vn n 0 $e_thi" "vxp xp 0 $e_xp" "vxn xn 0 $e_xn" \
    ".control" "op" "let i_ls = (i(vp) - i(vn)) / 2" "print i_ls" \
    "alter vp dc = [expr {$e_vcm - 0.5e-3}]" "alter vn dc = [expr {$e_vcm + 0.5e-3}]" \
    "alter vxp dc = $e_vcm" "alter vxn dc = $e_vcm" \
    "op" "let i_up = (i(vp) - i(vn)) / 2" "print i_up" \
    "alter vp dc = [expr {$e_vcm + 0.5e-3}]" "alter vn dc = [expr {$e_vcm - 0.5e-3}]" \
    "op" "let i_down = (i(vp) - i(vn)) / 2" "print i_down" ".endc" ".end"]
set path [file join $dir rcell.sp]
set fh [open $path w]
puts $fh [join $lines \n]
close $fh
set text [bench::run $path]
set g_ls [expr {[bench::value $text i_ls] / ((($e_thi - $e_xn) - ($e_tlo - $e_xp)) / 2)}]
set g_ss [expr {([bench::value $text i_up] - [bench::value $text i_down]) / 1e-3}]
if {$g_ls <= 0 || $g_ss <= 0} {
    error "cal: the rcell's conductance came out $g_ls S in the ramp, $g_ss S at small signal"
}
bench::figure g_ls_ratio [expr {$g_ls / $g_ss}]
bench::figure replica_cm_mv [expr {1e3 * (($e_tlo + $e_thi + $e_xp + $e_xn) / 4 - $e_vcm)}]

# vc after power-down at the same code: the frozen logic, replica and comparator off.
# The comparator powered down holds its output at a rail (R10): its level there.
# Run in the nominal draw of each corner only, not in the mismatch samples
# (SIGNOFF_SEED set): no row reads these two figures, which answer design
# review R6 and R10 for the circuit as drawn at each corner.
if {[info exists ::env(SIGNOFF_SEED)] && $::env(SIGNOFF_SEED) ne ""} {
    exit 0
}
set off [join [list ".param lf_code=$code" ".control" [bench::started_op] "tran 10n 10u" \
    "meas tran vc_off find v(vc) at=$t2" "meas tran cmp_off find v(xdut.cq) at=$t2" ".endc"] \n]
set text [bench::run [bench::deck frozen frozen {clk low release never} $off tuner]]
bench::figure vc_step_mv [expr {([bench::value $text vc_off] - $vc_on) * 1e3}]
bench::figure cmp_off_v [bench::value $text cmp_off]
