# Tests of scripts/meas.tcl: signals with known answers, worst picks in both
# orders, and inputs that must fail. Run from the project root:
#   tclsh tests/test_meas.tcl
# Last line: 'N passed, N failed'; exit 1 when any failed.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts meas.tcl]

source [file join $root tests check.tcl]

# The ideal response, typed from the specification's coefficients
# (Filter synthesis: T1, T2, T3 and the gains k1 k2 k3), scaled to 3,400 Hz.
proc cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}
proc cdiv {a b} {
    lassign $a ar ai
    lassign $b br bi
    set d [expr {$br * $br + $bi * $bi}]
    list [expr {($ar * $br + $ai * $bi) / $d}] [expr {($ai * $br - $ar * $bi) / $d}]
}
proc ideal_db {hz} {
    set w [expr {$hz / 3400.0}]
    set s2 [expr {-$w * $w}]
    set h [list [expr {0.124779 * 0.328889 * 1.077561}] 0.0]
    foreach {wz2 a1 b0} {3.751549 0.555154 0.628270 1.801726 0.137258 1.029517} {
        set h [cmul $h [cdiv [list [expr {$s2 + $wz2}] 0.0] [list [expr {$s2 + $b0}] [expr {$a1 * $w}]]]]
    }
    set h [cdiv $h [list 0.462118 $w]]
    lassign $h re im
    expr {10 * log10($re * $re + $im * $im)}
}
proc response {{fscale 1.0} {sign 1.0}} {
    set resp {}
    for {set k 0} {$k <= 3000} {incr k} {
        set hz [expr {100.0 * pow(10, 3.0 * $k / 3000)}]
        lappend resp [list [expr {$hz * $fscale}] [expr {$sign * [ideal_db $hz]}]]
    }
    return $resp
}

set ideal [response]
set e [meas::edge $ideal]
check "ideal edge 3400 Hz within 0.5%" [expr {abs($e / 3400.0 - 1) < 0.005}] "($e)"
set r [meas::ripple $ideal $e]
check "ideal ripple 0.50 dB within 0.02 dB" [expr {abs($r - 0.50) < 0.02}] "($r)"
set l [meas::stop_loss $ideal 4800 100000]
check "ideal least stop loss 41.5 dB within 0.1 dB" [expr {abs($l - 41.5) < 0.1}] "($l)"

# A factor of 2 in frequency moves the edge out of 3,400 Hz +-6%.
set e2 [meas::edge [response 2.0]]
check "a factor of 2 in frequency is caught" [expr {abs($e2 / 3400.0 - 1) > 0.06 && abs($e2 / 6800.0 - 1) < 0.005}] "($e2)"
# A swapped sign (loss written as gain) has no -0.5 dB crossing, and must not measure.
fails_with "a swapped sign is caught" {meas::edge [response 1.0 -1.0]} "*no -0.5 dB crossing*"

# The edge is the highest crossing, not the first: a passband dip below -0.5 dB
# adds two crossings near 1 kHz, and the edge must stay the last one.
set dipped {}
foreach pair $ideal {
    lassign $pair hz db
    if {$hz > 900 && $hz < 1100} {
        set db [expr {$db - 0.3}]
    }
    lappend dipped [list $hz $db]
}
set ed [meas::edge $dipped]
check "the highest crossing is the edge, not the first" [expr {abs($ed / $e - 1) < 1e-9}] "($ed)"
check "a dip below -0.5 dB widens the ripple" [expr {abs([meas::ripple $dipped $ed] - ([meas::ripple $ideal $e] + 0.3)) < 0.05}]

# Worst picks with unequal values in both orders.
set two_peaks_a {{1000 0} {3000 -0.4} {4800 -45} {5000 -38} {8000 -60} {20000 -40} {50000 -70} {100000 -80}}
set two_peaks_b {{1000 0} {3000 -0.4} {4800 -45} {5000 -40} {8000 -60} {20000 -38} {50000 -70} {100000 -80}}
check "least stop loss, higher peak first" [expr {abs([meas::stop_loss $two_peaks_a 4800 100000] - 38) < 1e-9}] "([meas::stop_loss $two_peaks_a 4800 100000])"
check "least stop loss, higher peak last" [expr {abs([meas::stop_loss $two_peaks_b 4800 100000] - 38) < 1e-9}] "([meas::stop_loss $two_peaks_b 4800 100000])"
set rip_a {{100 0.2} {500 -0.1} {1000 -0.3} {2000 0.1} {3000 -0.2} {3400 -0.6} {4000 -10}}
set rip_b {{100 -0.3} {500 0.1} {1000 0.2} {2000 -0.1} {3000 -0.2} {3400 -0.6} {4000 -10}}
set ea [meas::edge $rip_a]
set eb [meas::edge $rip_b]
check "ripple, maximum before minimum" [expr {abs([meas::ripple $rip_a $ea] - 0.7) < 1e-9}] "([meas::ripple $rip_a $ea])"
check "ripple, minimum before maximum" [expr {abs([meas::ripple $rip_b $eb] - 0.7) < 1e-9}] "([meas::ripple $rip_b $eb])"

# THD of a known tone: 1 kHz with 0.3% second and 0.4% third harmonic is -46.02 dB.
set pi [expr {acos(-1)}]
set wave {}
for {set k 0} {$k <= 20000} {incr k} {
    set t [expr {$k * 2e-6 / 1.37}]
    lappend wave [list $t [expr {0.2 * sin(2 * $pi * 1000 * $t) + 0.0006 * sin(4 * $pi * 1000 * $t) + 0.0008 * cos(6 * $pi * 1000 * $t)}]]
}
set thd [meas::thd $wave 1000 2e-3 10]
check "THD of a known tone -46.02 dB within 0.1 dB" [expr {abs($thd + 46.02) < 0.1}] "($thd)"
set thd2 [meas::thd $wave 2000 2e-3 10]
check "THD at twice the tone's frequency does not read the tone's -46 dB" [expr {abs($thd2 + 46.02) > 10}] "($thd2)"
set amp [meas::amplitude $wave 1000 2e-3 10]
check "amplitude of a known 0.2 V tone within 0.05%" [expr {abs($amp / 0.2 - 1) < 5e-4}] "($amp)"
set amp3 [meas::amplitude $wave 3000 2e-3 30]
check "amplitude of its 0.8 mV third harmonic within 1%" [expr {abs($amp3 / 0.0008 - 1) < 0.01}] "($amp3)"
set drifting {}
foreach pair $wave {
    lassign $pair t v
    lappend drifting [list $t [expr {$v * 0.01 + 0.5 * $t}]]
}
set plain [meas::amplitude $drifting 1000 2e-3 10]
set flat [meas::amplitude_detrended $drifting 1000 2e-3 10]
check "a 2 mV tone on a 2.5 mV/ms drift: the detrended amplitude within 0.5%" [expr {abs($flat / 0.002 - 1) < 5e-3}] "($flat)"
check "...where the plain one is off by more than 5%" [expr {abs($plain / 0.002 - 1) > 0.05}] "($plain)"
fails_with "a THD window past the waveform fails" {meas::thd $wave 1000 2e-3 100} "*not inside the waveform*"

# Inputs that must fail with a clear message.
set cases [file join $root tests cases]
fails_with "a missing file fails" {meas::read_table [file join $cases no_such_file.txt] 2} "*no file*"
fails_with "a garbled file fails" {meas::read_table [file join $cases garbled_response.txt] 2} "*is not a number*"
fails_with "a file with a short line fails" {meas::read_table [file join $cases short_line_response.txt] 2} "*columns*"
fails_with "a file with falling frequency fails" {meas::read_table [file join $cases unsorted_response.txt] 2} "*does not rise*"
set repeated [meas::read_table [file join $cases repeated_time.txt] 2]
check "a repeated time point keeps the later row" \
    [expr {[llength $repeated] == 3 && [lindex $repeated 1 0] == 2e-6 && [lindex $repeated 1 1] == 0.25}] $repeated
fails_with "a response with no crossing fails" {meas::edge {{100 0} {1000 -0.1} {10000 -0.2}}} "*no -0.5 dB crossing*"
fails_with "a stopband outside the response fails" {meas::stop_loss $two_peaks_a 4800 200000} "*not inside the response*"

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
