# function: the whole circuit with its logic live (d_cosim): reset, the
# calibration, then a 1 kHz tone of 100 mVpp differential passes. One transient.
# Figures: gain_1k_db (output over input at 1 kHz, over 2 periods from 2.5 ms,
# well after the calibration ends near 70 us and T2's 0.68 ms ringing),
# idd_ua (supply current after calibration, averaged over 6.5..29.5 us after
# cal_done, the replica powered down and the clock still toggling at the ICG's
# input), code, cal_cycles; vcm_search_mv and vcm_off_mv (vcm's largest
# excursion during the search, against its level before rst_n's release, and
# in the 1 ms after cal_done, against its level before cal_done); out_settle_ms and
# out_resid_pct (below). The bench's clock stops after 100 cycles, which keeps
# the 4.5 ms of the tone affordable; psrr measures with the clock toggling.
source [file join [file dirname [file dirname [file normalize [info script]]]] scripts bench.tcl]
source [file join $bench::root scripts meas.tcl]

set dir [bench::setting DIR]
set t0 2.5e-3
set stop 4.55e-3
# The calibration's steps as in bench::calibrate: under 5 ns through each
# strobe's decision and at most about 100 ns elsewhere for its first 100 us
# (a second limiter with corners every 200 ns: ngspice steps from one corner
# to the next in about four steps, the longest about half the distance); if
# a strobe fell outside its window, the deck is run again with 5 ns steps
# through the whole calibration.
lassign [bench::strobe_windows] first limiter
set fine [join [list \
    "* a step limiter for the calibration's 100 us: its corners every 5 ns keep" \
    "* the simulator's steps short enough for the comparator's latch" \
    "* (scripts/bench.tcl); it drives only its own resistor." \
    "vstep step 0 pulse(0 1 0 5n 5n 0 10n 10000)" \
    "rstep step 0 1meg"] \n]
set vdd [bench::setting VDD]
set strobe_meas {}
for {set k 1} {$k <= $bench::strobes} {incr k} {
    lappend strobe_meas "meas tran strobe$k when v(xdut.xtun.cclk)=[expr {$vdd / 2}] rise=$k"
}
set coarse [join [list $limiter "vstep2 step2 0 pulse(0 1 0 200n 200n 0 400n 250)" "rstep2 step2 0 1meg"] \n]
foreach {kind steps} [list windowed "$coarse\n.options [bench::logic_options]" \
        fine "$fine\n.options [bench::logic_options]"] {
    set tran [join [concat [list $steps ".control" [bench::started_op] "tran 100n [expr {$stop + 10e-6}] 0 2u"] \
        $strobe_meas [list \
        "meas tran t_rel when v(rst_n)=[expr {$vdd / 2}] rise=1" \
        "meas tran done_level find v(cal_done) at=$stop" \
        "meas tran c0 find v(code0) at=$stop" "meas tran c1 find v(code1) at=$stop" \
        "meas tran c2 find v(code2) at=$stop" "meas tran c3 find v(code3) at=$stop" \
        "meas tran c4 find v(code4) at=$stop" "meas tran c5 find v(code5) at=$stop" \
        "meas tran c6 find v(code6) at=$stop" \
        "meas tran t_done when v(cal_done)=[expr {$vdd / 2}] rise=1" \
        "let t_i1 = t_done + 6.5u" \
        "let t_i2 = t_done + 29.5u" \
        "meas tran idd avg i(vsup) from=\$&t_i1 to=\$&t_i2" \
        "wrdata [file join $dir vcm.txt] v(vcm)" \
        "let vo = v(outp) - v(outn)" \
        "let vi = v(sig_p) - v(sig_n)" \
        "wrdata [file join $dir out.txt] vo" \
        "wrdata [file join $dir in.txt] vi" \
        ".endc"]] \n]
    set names {t_done}
    for {set k 1} {$k <= $bench::strobes} {incr k} {
        lappend names strobe$k
    }
    set text [bench::run [bench::deck function live {sig {sin(0 0.025 1k)} clk 100} $tran] $names]
    if {$kind eq "fine" || [bench::strobes_aligned $text $first $bench::strobes]} {
        break
    }
}
if {[bench::value $text done_level] < $vdd / 2} {
    error "function: cal_done never rose"
}
set code 0
for {set i 0} {$i < 7} {incr i} {
    if {[bench::value $text c$i] > $vdd / 2} {
        incr code [expr {1 << $i}]
    }
}
set out [meas::amplitude [meas::read_table [file join $dir out.txt] 2] 1000 $t0 2]
set in [meas::amplitude [meas::read_table [file join $dir in.txt] 2] 1000 $t0 2]
bench::figure gain_1k_db [expr {20 * log10($out / $in)}]

# vcm against its level before the release (the search) and before cal_done
# (the replica's power-down), each the largest excursion in its window. A
# level is vcm's mean over the clock period before the edge: the clock
# ripples vcm by about 0.2 mV, and the logic's switching at cal_done dips
# vdda and with it vcm for some 0.1 us at the very edge.
set t_rel [bench::value $text t_rel]
set t_done [bench::value $text t_done]
set vcm [meas::read_table [file join $dir vcm.txt] 2]
set vcm_rel [bench::level $vcm [expr {$t_rel - $bench::period}] $t_rel]
set vcm_done [bench::level $vcm [expr {$t_done - $bench::period}] $t_done]
bench::figure vcm_search_mv [expr {1e3 * [bench::excursion $vcm $t_rel $t_done $vcm_rel]}]
bench::figure vcm_off_mv [expr {1e3 * [bench::excursion $vcm $t_done [expr {$t_done + 1e-3}] $vcm_done]}]

# Settling after cal_done (bench::settling): out_settle_ms, from cal_done to
# the output's last departure from its steady state by more than 1% of the
# tone's amplitude; out_resid_pct, the largest departure from 2 ms after
# cal_done on, in % of that amplitude.
lassign [bench::settling [meas::read_table [file join $dir out.txt] 2] $t_done 1e-3 [expr {0.01 * $out}] 2e-3] \
    settle resid
bench::figure out_settle_ms [expr {$settle * 1e3}]
bench::figure out_resid_pct [expr {100 * $resid / $out}]
bench::figure idd_ua [expr {-1e6 * [bench::value $text idd]}]
bench::figure code $code
bench::figure cal_cycles [expr {([bench::value $text t_done] - [bench::value $text t_rel]) / $bench::period}]
