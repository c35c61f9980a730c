# ac: calibrate with the logic (the tuner deck), then the response of the whole
# IP at the frozen code, in the same mismatch draw. Figures: edge_hz (highest
# -0.5 dB crossing against the 0 dB of unity gain), ripple_db (DC to that
# crossing), stop_loss_db (least loss from 4,800 Hz to 100 kHz), gain_1k_db,
# code, and each OTA position's output common mode against vcm (cm_err_*_mv,
# design review R1). The input is the differential source behind the
# preamplifier's 1 kohm per side, its common mode following vcm.
# Argument: cm=VOLTS puts the input common mode that far from vcm (R1's
# vcm +- 1 mV cases).
source [file join [file dirname [file dirname [file normalize [info script]]]] scripts bench.tcl]
source [file join $bench::root scripts meas.tcl]

set cm 0
foreach arg $argv {
    if {![regexp {^cm=([-+0-9.eE]+)$} $arg -> cm] || ![string is double -strict $cm]} {
        error "ac: unknown argument '$arg' (cm=VOLTS)"
    }
}
set code [dict get [bench::calibrate] code]
bench::figure code $code
set dir [bench::setting DIR]
set positions {t1a xdut.xfilt.s1p xdut.xfilt.s1n t1b xdut.xfilt.xt1.v2p xdut.xfilt.xt1.v2n
    t2a xdut.xfilt.s2p xdut.xfilt.s2n t2b xdut.xfilt.xt2.v2p xdut.xfilt.xt2.v2n t3 outp outn}
# One operating point serves both: keepopinfo leaves the one that the AC
# analysis found as the plot op1, where the common-mode errors are read (a
# separate op took a second pseudo-transient, half the deck's time).
set lines [list ".param lf_code=$code" ".options keepopinfo" ".control" [bench::settle_op] \
    "ac dec 200 100 100k" \
    "let h = vdb(outp, outn) - vdb(sig_p, sig_n)" \
    "wrdata [file join $dir response.txt] h" \
    "setplot op1"]
foreach {name p n} $positions {
    lappend lines "let cm_err_${name}_mv = 1000 * ((v($p) + v($n)) / 2 - v(vcm))" "print cm_err_${name}_mv"
}
lappend lines ".endc"
set text [bench::run [bench::deck ac frozen [list clk low release never sig {dc 0 ac 0.5} cm $cm] [join $lines \n]]]
foreach {name p n} $positions {
    bench::figure cm_err_${name}_mv [bench::value $text cm_err_${name}_mv]
}
set resp [meas::read_table [file join $dir response.txt] 2]
set edge [meas::edge $resp]
bench::figure edge_hz $edge
bench::figure ripple_db [meas::ripple $resp $edge]
bench::figure stop_loss_db [meas::stop_loss $resp 4800 100000]
bench::figure gain_1k_db [meas::gain_at $resp 1000]
