# psrr: calibrate with the logic (the tuner deck), then, in the same mismatch
# draw, the whole IP at the frozen code with a ripple of 10 mV at 1 kHz and
# 10 mV at 100 kHz on the supply (behind its 1 ohm) from t = 0, the input held
# at vcm. The clock toggles at the gated input from 1.0 ms on, through the
# window: the differential output's component at each frequency is taken over
# 1.0..2.0 ms (one period of 1 kHz, 100 of 100 kHz), after T2's ringing from
# the ripple's start has decayed (0.68 ms time constant). Rejection = ripple
# amplitude over that component.
source [file join [file dirname [file dirname [file normalize [info script]]]] scripts bench.tcl]
source [file join $bench::root scripts meas.tcl]

set code [dict get [bench::calibrate] code]
bench::figure code $code
set dir [bench::setting DIR]
set t0 1.0e-3
set t1 2.0e-3
set ripple 0.01
set tran [join [list \
    ".param lf_code=$code" \
    ".options method=gear klu" \
    ".control" \
    "tran 100n [expr {$t1 + 10e-6}] 0 1u" \
    "let vo = v(outp) - v(outn)" \
    "wrdata [file join $dir out.txt] vo" \
    ".endc"] \n]
set stim [dict create supply "sin({vdd} $ripple 1k)" supply2 "sin(0 $ripple 100k)" \
    clk running clk_start [expr {$t0 - 2e-6}] release never]
bench::run [bench::deck psrr frozen $stim $tran]
set wave [meas::read_table [file join $dir out.txt] 2]
bench::figure psrr_1k_db [expr {20 * log10($ripple / [meas::amplitude $wave 1000 $t0 1])}]
bench::figure psrr_100k_db [expr {20 * log10($ripple / [meas::amplitude $wave 100000 $t0 100])}]
