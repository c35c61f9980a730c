# thd: calibrate with the logic, then a 1 kHz tone of 400 mVpp differential at
# the frozen code, in the same mismatch draw. The window starts 5 ms after the
# tone (T2 rings with a 0.68 ms time constant) and spans 4 periods. The clock
# is held low in this deck: once calibrated it reaches only the ICG's input.
source [file join [file dirname [file dirname [file normalize [info script]]]] scripts bench.tcl]

set code [dict get [bench::calibrate] code]
bench::figure code $code
set dir [bench::setting DIR]
set tran [join [list \
    ".param lf_code=$code" \
    ".options reltol=1e-5 abstol=1e-13 vntol=1e-8 method=gear [bench::op_path]" \
    ".control" \
    "tran 2u 9.2m 0 2u" \
    "let vo = v(outp) - v(outn)" \
    "wrdata [file join $dir tone.txt] vo" \
    ".endc"] \n]
bench::run [bench::deck thd frozen {clk low release never sig {sin(0 0.1 1k)}} $tran]
set wave [meas::read_table [file join $dir tone.txt] 2]
bench::figure thd_db [meas::thd $wave 1000 5e-3 4]
bench::figure tone_mvpp [expr {2e3 * [meas::amplitude $wave 1000 5e-3 4]}]
