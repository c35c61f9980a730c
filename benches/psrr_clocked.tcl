# psrr_clocked: supply rejection at 1 kHz with the clock toggling at the
# gated input. Calibrate with the logic, then, in the same draw, the frozen IP
# with 20 mV of 1 kHz ripple on vdda: from the settled operating point of the
# small-signal benches (bench::settle_op), the clock held low for 4 ms (six
# of T2's 0.68 ms time constants after the ripple starts), then running at
# the ICG's input for one whole period of the ripple. Without the settled
# operating point the deck began from ngspice's 10 us pseudo-transient, and
# T2 still rang at 3.3 kHz by 0.1 mV at 4 ms: the first run's figures sat
# 40..50 dB under the AC figures, clock on and still alike (design failure
# notes). The 1 kHz part of the
# differential output is fitted over that period with a slow drift removed.
# The same deck with the clock held low throughout gives the still figure
# beside it. Figures: psrr_1k_clk_db, psrr_1k_still_db, code.
# About an hour a draw: a recorded run (make psrr-clocked), no row. The deck
# keeps only the outputs: with every node kept, one draw's clocked deck grew
# to 5 GB.
source [file join [file dirname [file dirname [file normalize [info script]]]] scripts bench.tcl]

set code [dict get [bench::calibrate] code]
bench::figure code $code
set dir [bench::setting DIR]
set ripple 0.02
set t_on 4e-3
set t_end 5e-3

foreach {name clock} [list clk [list clk running clk_start $t_on] still {clk low}] {
    set tran [join [list ".param lf_code=$code" \
        ".options method=gear itl1=500 reltol=1e-5 vntol=1e-8 abstol=1e-13 [bench::op_path]" \
        ".save v(outp) v(outn)" \
        ".control" [bench::settle_op] \
        "tran 1u [format %g $t_end] 0 2u" \
        "let vo = v(outp) - v(outn)" \
        "wrdata [file join $dir out_$name.txt] vo" \
        ".endc"] \n]
    bench::run [bench::deck psrr_$name frozen [concat $clock [list release never supply "sin({vdd} $ripple 1k)"]] $tran] {} 90
    set wave [meas::read_table [file join $dir out_$name.txt] 2]
    set out [meas::amplitude_detrended $wave 1000 $t_on 1 8192]
    bench::figure psrr_1k_${name}_db [expr {20 * log10($ripple / $out)}]
}
