# noise: calibrate with the logic, then .noise with the code frozen: the output
# noise integrated from 300 to 3,400 Hz. An estimate: ngspice has no periodic
# noise analysis, and the circuit is static once the code is frozen (the clock
# is held low here; gated, it reaches only the ICG's input).
source [file join [file dirname [file dirname [file normalize [info script]]]] scripts bench.tcl]

set code [dict get [bench::calibrate] code]
bench::figure code $code
set noise [join [list \
    ".param lf_code=$code" \
    ".control" \
    [bench::settle_op] \
    "noise v(outp, outn) vsig dec 50 300 3400 1" \
    "setplot noise2" \
    "print onoise_total" \
    ".endc"] \n]
set text [bench::run [bench::deck noise frozen {clk low release never sig {dc 0 ac 0.5}} $noise]]
bench::figure noise_uvrms [expr {[bench::value $text onoise_total] * 1e6}]
