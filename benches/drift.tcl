# drift: a part calibrated at one end of -20..85 C and run at the other, with
# the code held. One draw, both ways: calibrate hot and take the response cold,
# then calibrate cold and take the response hot. Hot is 85 C at 1.62 V (for
# ff, the specification's fast-hot crossing); cold is -20 C at the corner's
# own supply. Process, R and C stay the corner's.
# Figures: edge_hot_cold_hz, ripple_hot_cold_db (calibrated hot, run cold),
# edge_cold_hot_hz, ripple_cold_hot_db (calibrated cold, run hot), and each
# case's code.
# Argument: hv_at=CORNER,... also runs, at those corners, a part calibrated
# at -20 C and run at 85 C with both ends at 1.98 V (figures
# edge_cold_hot_hv_hz, ripple_cold_hot_hv_db, code_cold_hot_hv): at fast
# process the Vc buffer's error hot is largest at the highest supply.
source [file join [file dirname [file dirname [file normalize [info script]]]] scripts bench.tcl]

set hv_at {}
foreach arg $argv {
    if {![regexp {^hv_at=([a-z_0-9,]+)$} $arg -> corners]} {
        error "drift: unknown argument '$arg' (hv_at=CORNER,...)"
    }
    set hv_at [split $corners ,]
}

set hot {temp 85 vdd 1.62}
set cold [list temp -20 vdd [bench::setting VDD]]
set cases [list hot_cold $hot $cold cold_hot $cold $hot]
if {[bench::setting CORNER] in $hv_at} {
    lappend cases cold_hot_hv {temp -20 vdd 1.98} {temp 85 vdd 1.98}
}

foreach {name from to} $cases {
    set code [dict get [bench::calibrate $from] code]
    bench::figure code_$name $code
    lassign [bench::response ac_$name $code response_$name.txt {} {} $to] text resp
    set edge [meas::edge $resp]
    bench::figure edge_${name}_hz $edge
    bench::figure ripple_${name}_db [meas::ripple $resp $edge]
}
