# overload: recovery from twice full scale (design review R10). Calibrate with
# the logic, then two decks of the frozen IP in the same draw, both carrying a
# 1 kHz tone of 100 mVpp differential. In the first, the tone runs at
# 800 mVpp (twice the 400 mVpp full scale) for its first 3 ms and then drops
# to 100 mVpp at a zero crossing, phase-continuous; the second never
# overloads. Their difference after the drop is the overload's memory: the
# filter's own ringing (T2, 0.68 ms) from the amplitude step and whatever the
# OTAs' clipping leaves.
# The deck's operating point settles in its first 0.5 ms (vcm starts 30 mV
# off), so the peaks are taken from 1 ms on.
# Figures: out_peak_mv (the differential output's peak during the overload),
# recover_ms (from the drop to the last point where the two outputs differ by
# more than 1% of the 100 mVpp tone's output amplitude), resid_pct (their
# largest difference from 5 ms after the drop, in % of that amplitude),
# vcm_peak_mv (vcm's largest excursion from its level at 1 ms), code.
source [file join [file dirname [file dirname [file normalize [info script]]]] scripts bench.tcl]

set code [dict get [bench::calibrate] code]
bench::figure code $code
set dir [bench::setting DIR]
set t_drop 3e-3
set t_end 9e-3

# The tone as a table of 100 points a period (vsig's amplitude, half the
# differential one): a sin() source can't change its amplitude part-way.
proc tone {big t_drop t_end} {
    set points {}
    set n [expr {int(round($t_end / 1e-5))}]
    for {set k 0} {$k <= $n} {incr k} {
        set t [expr {$k * 1e-5}]
        set a [expr {$t < $t_drop - 1e-9 ? $big : 0.025}]
        lappend points [format "%.6g %.6g" $t [expr {$a * sin(2 * acos(-1) * 1000 * $t)}]]
    }
    set lines {}
    for {set k 0} {$k < [llength $points]} {incr k 8} {
        lappend lines "+ [join [lrange $points $k [expr {$k + 7}]] { }]"
    }
    return "dc 0 pwl(\n[join $lines \n]\n+ )"
}

foreach {name big} {over 0.2 plain 0.025} {
    set tran [join [list ".param lf_code=$code" \
        ".options reltol=1e-5 abstol=1e-13 vntol=1e-8 method=gear [bench::op_path]" \
        ".control" \
        "tran 2u [format %g $t_end] 0 2u" \
        "let vo = v(outp) - v(outn)" \
        "wrdata [file join $dir out_$name.txt] vo" \
        "wrdata [file join $dir vcm_$name.txt] v(vcm)" \
        ".endc"] \n]
    bench::run [bench::deck overload_$name frozen [list clk low release never sig [tone $big $t_drop $t_end]] $tran]
}

set over [meas::read_table [file join $dir out_over.txt] 2]
set plain [meas::read_table [file join $dir out_plain.txt] 2]
set step 2e-6
set n [expr {int(floor(($t_end - $t_drop) / $step))}]
set a [meas::resample $over $t_drop $t_end $n]
set b [meas::resample $plain $t_drop $t_end $n]
set amp [meas::amplitude $plain 1000 [expr {$t_end - 2e-3}] 2]
set recover 0
set resid 0
for {set k 0} {$k < $n} {incr k} {
    set d [expr {abs([lindex $a $k] - [lindex $b $k])}]
    if {$d > 0.01 * $amp} {
        set recover [expr {$k * $step}]
    }
    if {$k * $step >= 5e-3} {
        set resid [expr {max($resid, $d)}]
    }
}
set peak 0
foreach row $over {
    if {[lindex $row 0] >= 1e-3 && [lindex $row 0] < $t_drop} {
        set peak [expr {max($peak, abs([lindex $row 1]))}]
    }
}
set vcm [meas::read_table [file join $dir vcm_over.txt] 2]
set vcm0 [lindex [meas::resample $vcm 1e-3 1.001e-3 1] 0]
set excursion 0
foreach row $vcm {
    if {[lindex $row 0] >= 1e-3} {
        set excursion [expr {max($excursion, abs([lindex $row 1] - $vcm0))}]
    }
}
bench::figure out_peak_mv [expr {1e3 * $peak}]
bench::figure recover_ms [expr {1e3 * $recover}]
bench::figure resid_pct [expr {100 * $resid / $amp}]
bench::figure vcm_peak_mv [expr {1e3 * $excursion}]
