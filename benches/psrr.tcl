# psrr: calibrate with the logic (the tuner deck), then, in the same mismatch
# draw, the whole IP at the frozen code, input held at vcm:
#   psrr_1k_db, psrr_100k_db   supply rejection from an AC analysis of the
#       frozen circuit: a 1 V AC source on the supply (behind its 1 ohm) over
#       the differential output it makes. The clock does not toggle in an AC
#       analysis: the row asks for the clock toggling at the gated input, and
#       a transient that holds 1 kHz for a period with the clock toggling costs
#       about 40 minutes a run (2.3 s of simulation for each microsecond), so
#       that figure is not built yet (signoff/pending, psrr_1k_clocked).
#   psrr_100k_clk_db   the 100 kHz rejection again from a 30 us transient with
#       the clock toggling at the gated input and 10 mV of ripple, from the
#       settled operating point (bench::settle_op), over two periods from
#       10 us (a slow drift of the output fitted out): it shows
#       whether the toggling clock changes the rejection that the AC analysis
#       gives. It is run in the nominal draw of each corner only, not in the
#       mismatch samples (SIGNOFF_SEED set), and is printed there alone: it is
#       a check of the clock's path, and no row reads it.
source [file join [file dirname [file dirname [file normalize [info script]]]] scripts bench.tcl]

set code [dict get [bench::calibrate] code]
bench::figure code $code
set dir [bench::setting DIR]
set ac [join [list ".param lf_code=$code" ".control" [bench::settle_op] "ac dec 10 100 1meg" \
    "let rej = db(1 / (v(outp) - v(outn)))" "meas ac rej_1k find rej at=1k" "meas ac rej_100k find rej at=100k" \
    ".endc"] \n]
set text [bench::run [bench::deck psrr_ac frozen {clk low release never supply {dc {vdd} ac 1}} $ac]]
bench::figure psrr_1k_db [bench::value $text rej_1k]
bench::figure psrr_100k_db [bench::value $text rej_100k]

if {[info exists ::env(SIGNOFF_SEED)] && $::env(SIGNOFF_SEED) ne ""} {
    exit 0
}
set ripple 0.01
set tran [join [list ".param lf_code=$code" ".options method=gear itl1=500 [bench::op_path]" ".control" \
    [bench::settle_op] "tran 100n 31u 0 200n" "let vo = v(outp) - v(outn)" "wrdata [file join $dir out.txt] vo" ".endc"] \n]
bench::run [bench::deck psrr_clk frozen [list clk running release never supply "sin({vdd} $ripple 100k)"] $tran]
set wave [meas::read_table [file join $dir out.txt] 2]
bench::figure psrr_100k_clk_db [expr {20 * log10($ripple / [meas::amplitude_detrended $wave 100000 10e-6 2])}]
