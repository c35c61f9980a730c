# psrr_clocked: 1 kHz supply rejection with the clock toggling at the gated
# input, after the calibration, in the same draw. The deck starts from the
# settled operating point (bench::settle_op): from ngspice's own 10 us one, T2
# still rang by 0.1 mV at 4 ms and the fit read the ring. 20 mV of ripple,
# the clock low for 4 ms, then running at the ICG's input for one period;
# the same deck with the clock held low gives the still figure. About an
# hour a draw, so a recorded run (make psrr-clocked). Only the outputs are
# kept: with every node one deck grew to 5 GB.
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
    bench::run [bench::deck psrr_$name frozen [concat $clock [list release never supply "sin({vdd} $ripple 1k)"]] $tran] {} 180
    set wave [meas::read_table [file join $dir out_$name.txt] 2]
    set out [meas::amplitude_detrended $wave 1000 $t_on 1 8192]
    bench::figure psrr_1k_${name}_db [expr {20 * log10($ripple / $out)}]
}
