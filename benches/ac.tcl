# ac: calibrate with the logic (the tuner deck), then the response of the whole
# IP at the frozen code, in the same mismatch draw. Figures: edge_hz (highest
# -0.5 dB crossing against the 0 dB of unity gain), ripple_db (DC to that
# crossing), stop_loss_db (least loss from 4,800 Hz to 100 kHz), gain_1k_db,
# code, and each OTA position's output common mode against vcm (cm_err_*_mv,
# design review R1). The input is the differential source behind the
# preamplifier's 1 kohm per side, its common mode following vcm.
# Argument: cm_at=CORNER,... also runs R1's cases at those corners, in the
# same run (one calibration, one draw): the input common mode at vcm + 1 mV
# and vcm - 1 mV, figures edge_cm_hi_hz, ripple_cm_hi_db, edge_cm_lo_hz and
# ripple_cm_lo_db.
source [file join [file dirname [file dirname [file normalize [info script]]]] scripts bench.tcl]

set cm_at {}
foreach arg $argv {
    if {![regexp {^cm_at=([a-z_0-9,]+)$} $arg -> corners]} {
        error "ac: unknown argument '$arg' (cm_at=CORNER,...)"
    }
    set cm_at [split $corners ,]
}
set code [dict get [bench::calibrate] code]
bench::figure code $code
set dir [bench::setting DIR]
set positions {t1a xdut.xfilt.s1p xdut.xfilt.s1n t1b xdut.xfilt.xt1.v2p xdut.xfilt.xt1.v2n
    t2a xdut.xfilt.s2p xdut.xfilt.s2n t2b xdut.xfilt.xt2.v2p xdut.xfilt.xt2.v2n t3 outp outn}

# One operating point serves both the response and the common-mode errors:
# the AC analysis keeps its own (a separate op took a second pseudo-transient,
# half the deck's time).
set cm_lines {}
foreach {pos p n} $positions {
    lappend cm_lines "let cm_err_${pos}_mv = 1000 * ((v($p) + v($n)) / 2 - v(vcm))" "print cm_err_${pos}_mv"
}
lassign [bench::response ac $code response.txt {} $cm_lines] text resp
foreach {pos p n} $positions {
    bench::figure cm_err_${pos}_mv [bench::value $text cm_err_${pos}_mv]
}
set edge [meas::edge $resp]
bench::figure edge_hz $edge
bench::figure ripple_db [meas::ripple $resp $edge]
bench::figure stop_loss_db [meas::stop_loss $resp 4800 100000]
bench::figure gain_1k_db [meas::gain_at $resp 1000]

if {[bench::setting CORNER] in $cm_at} {
    foreach {side cm} {hi 0.001 lo -0.001} {
        lassign [bench::response ac_cm_$side $code response_cm_$side.txt [list cm $cm]] text resp
        set edge [meas::edge $resp]
        bench::figure edge_cm_${side}_hz $edge
        bench::figure ripple_cm_${side}_db [meas::ripple $resp $edge]
    }
}
