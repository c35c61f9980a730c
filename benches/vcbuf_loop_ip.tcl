# vcbuf_loop_ip: the Vc buffer's loop in the whole IP, at the frozen code and at code 127
source [file join [file dirname [file dirname [file normalize [info script]]]] scripts bench.tcl]

set code [dict get [bench::calibrate] code]
bench::figure code $code

# Tian's method with the break inside xrt1, the divider's first segment: a
# current i across it is a series source i R. Run 1 injects 1 A and is
# scaled by 1/R, read at the op because an AC analysis overwrites the
# segment's current. The DAC's source resistance rises with the code, so
# the loop is judged at the frozen code and at the highest trial code.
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
