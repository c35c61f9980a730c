# vcbuf_loop_ip: the Vc buffer's loop in the whole IP, driven and loaded as
# the top level has it: vin from the DAC string through its switch tree at the
# code, ibias from the bias cell, vc loaded by every rcell gate and the vc
# wire. Calibrate with the logic, then in the same draw, with the frozen logic
# (replica and comparator off):
#   frozen: at the frozen code (figures pm_frozen_deg, fc_frozen_hz)
#   top:    at code 127, the highest trial code that the search can visit
#           (figures pm_top_deg, fc_top_hz)
# and the calibration's code; at each code also vc (vc_frozen_v, vc_top_v)
# and the buffer's error, vc less twice the DAC's output, in mV
# (err_frozen_mv, err_top_mv).
#
# The DAC's source resistance at vin rises with the code (about 0.1 Mohm at
# code 0 and 1.5 Mohm at code 127 at ss_hot, from its switch tree and tap, in
# scratch AC runs of the DAC's cells, schematic), so the loop is judged at the
# codes where it is used.
#
# Loop gain: Tian's method with the break in the first segment of the gain
# divider's top leg (xrt1, vout to t1 inside vcbuf), as the buffer's own loop
# bench has it: a current i across the segment (resistance R) is a series
# source e = i R. Run 1 injects 1 A from vc to t1 and is scaled by 1/R (R
# from the operating point: the segment's current is read there, before any
# AC analysis replaces it), giving a 1 V series source: the probe node is at
# v(t1)/R - 1, the probe current -((v(vc) - v(t1))/R + 1)/R. Run 2 injects
# 1 A into t1: the probe node is at v(t1), the probe current
# -((v(vc) - v(t1))/R + 1). T = -1 / (1 - 1 / (2 (I1 V2 - V1 I2) - V1 - I2)).
# pm = 180 + phase(T) at the first |T| = 1, or the least 180 + phase(T)
# anywhere |T| >= 1 if that is lower.
#
# Operating point: the op and each AC analysis run the pseudo-transient of
# the small-signal decks (bench::settle_op), three per code.
source [file join [file dirname [file dirname [file normalize [info script]]]] scripts bench.tcl]

set code [dict get [bench::calibrate] code]
bench::figure code $code

set vc xdut.vc
set t1 xdut.xtun.xvcb.t1
set seg @r.xdut.xtun.xvcb.xrt1.rbody\[i\]
foreach {name at} [list frozen $code top 127] {
    set lines [list ".param lf_code=$at" \
        "ie $vc $t1 dc 0 ac 1" \
        "ii 0 $t1 dc 0 ac 0" \
        ".control" [bench::settle_op] \
        "op" \
        "let g = $seg / (v($vc) - v($t1))" \
        "let vc_v = v($vc)" \
        "let err_mv = 1000 * (v($vc) - 2 * v(xdut.xtun.dac))" \
        "print vc_v err_mv" \
        "ac dec 50 1k 100meg" \
        "let v1x = op1.g * v($t1) - 1" \
        "let i1x = -(op1.g * (v($vc) - v($t1)) + 1) * op1.g" \
        "alter ie acmag = 0" \
        "alter ii acmag = 1" \
        "ac dec 50 1k 100meg" \
        "let i2x = -((v($vc) - v($t1)) * op1.g + 1)" \
        "let t = -1 / (1 - 1 / (2 * (ac1.i1x * v($t1) - ac1.v1x * i2x) - ac1.v1x - i2x))" \
        "let m = db(t)" \
        "let p = 180 + 180 / pi * cph(t)" \
        "meas ac fc when m=0 fall=1" \
        "meas ac pm_first find p at=fc" \
        "let q = p + 1e4 * (m lt 0)" \
        "let pm_worst = vecmin(q)" \
        "let pm_deg = pm_first" \
        "if pm_worst lt pm_first" \
        "let pm_deg = pm_worst" \
        "end" \
        "print pm_deg" \
        ".endc"]
    set text [bench::run [bench::deck loop_$name frozen {clk low release never} [join $lines \n]]]
    bench::figure pm_${name}_deg [bench::value $text pm_deg]
    bench::figure fc_${name}_hz [bench::value $text fc]
    bench::figure vc_${name}_v [bench::value $text vc_v]
    bench::figure err_${name}_mv [bench::value $text err_mv]
}
