# drift: a part calibrated at one end of -20..85 C and run at the other, with
# the code held. One draw, both ways: calibrate hot and take the response cold,
# then calibrate cold and take the response hot. Hot is 85 C at 1.62 V (for
# ff, the specification's fast-hot crossing); cold is -20 C at the corner's
# own supply. Process, R and C stay the corner's.
# Figures: edge_hot_cold_hz, ripple_hot_cold_db (calibrated hot, run cold),
# edge_cold_hot_hz, ripple_cold_hot_db (calibrated cold, run hot), and each
# case's code.
source [file join [file dirname [file dirname [file normalize [info script]]]] scripts bench.tcl]

set hot {temp 85 vdd 1.62}
set cold [list temp -20 vdd [bench::setting VDD]]

foreach {name from to} [list hot_cold $hot $cold cold_hot $cold $hot] {
    set code [dict get [bench::calibrate $from] code]
    bench::figure code_$name $code
    lassign [bench::response ac_$name $code response_$name.txt {} {} $to] text resp
    set edge [meas::edge $resp]
    bench::figure edge_${name}_hz $edge
    bench::figure ripple_${name}_db [meas::ripple $resp $edge]
}
