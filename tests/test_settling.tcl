# Tests of bench::excursion and bench::settling (scripts/bench.tcl), which the
# function bench uses for vcm's excursions and the output's settling after
# cal_done: signals with known answers, both orders, and inputs that must fail.
# Run from the project root:
#   tclsh tests/test_settling.tcl
# Last line: 'N passed, N failed'; exit 1 when any failed.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts bench.tcl]

source [file join $root tests check.tcl]
proc near {a b tol} {
    expr {abs($a - $b) <= $tol}
}

# ---- excursion: a 0.35 V level with a dip of 0.8 mV at 20 us and a rise of
# 0.5 mV at 40 us (and the other way round), every 0.1 us over 0..60 us
proc level {dip_at rise_at} {
    set wave {}
    for {set k 0} {$k <= 600} {incr k} {
        set t [expr {$k * 1e-7}]
        set v 0.35
        if {abs($t - $dip_at) < 1e-9} {
            set v [expr {0.35 - 0.8e-3}]
        }
        if {abs($t - $rise_at) < 1e-9} {
            set v [expr {0.35 + 0.5e-3}]
        }
        lappend wave [list $t $v]
    }
    return $wave
}
set a [level 20e-6 40e-6]
set b [level 40e-6 20e-6]
set x [bench::excursion $a 0 60e-6 0.35]
check "excursion: the dip, below" [near $x 0.8e-3 1e-9] "(gave $x)"
set x [bench::excursion $b 0 60e-6 0.35]
check "excursion: the dip, other order" [near $x 0.8e-3 1e-9] "(gave $x)"
set x [bench::excursion $a 30e-6 60e-6 0.35]
check "excursion: the window leaves the dip out" [near $x 0.5e-3 1e-9] "(gave $x)"
set x [bench::excursion $a 0 60e-6 0.3498]
check "excursion: against its reference" [near $x 0.7e-3 1e-9] "(gave $x)"
fails_with "excursion: no point in the window" {bench::excursion $a 70e-6 80e-6 0.35} "*no waveform point*"
fails_with "excursion: garbled point" {bench::excursion {{0 0.35} {1e-6 x}} 0 1e-6 0.35} "*not a waveform point*"

# ---- level: the mean of a ramp, and of a window that holds the dip
set ramp {{0 0.0} {1e-6 1.0} {2e-6 2.0}}
set x [bench::level $ramp 0 2e-6]
check "level: mean of a ramp" [near $x 0.99 1e-9] "(gave $x)"
set x [bench::level $ramp 1e-6 2e-6]
check "level: mean of its second half" [near $x 1.495 1e-9] "(gave $x)"
fails_with "level: window outside the waveform" {bench::level $ramp 1e-6 3e-6} "*not inside the waveform*"

# ---- settling: a 1 kHz tone of amplitude 1 with a disturbance of 0.05 that
# ends at TE (a step) or decays as exp(-t / 0.5 ms), sampled every 0.5 us
# over 4.5 ms; the limit is 1% of the amplitude.
proc tone {kind arg} {
    set pi [expr {acos(-1)}]
    set wave {}
    for {set k 0} {$k <= 9000} {incr k} {
        set t [expr {$k * 0.5e-6}]
        set v [expr {sin(2 * $pi * 1000 * $t)}]
        if {$kind eq "step" && $t < $arg} {
            set v [expr {$v + 0.05}]
        }
        if {$kind eq "decay"} {
            set v [expr {$v + 0.05 * exp(-$t / $arg)}]
        }
        lappend wave [list $t $v]
    }
    return $wave
}
lassign [bench::settling [tone step 0.8e-3] 0 1e-3 0.01 2e-3] settle resid
check "settling: a step that ends at 0.8 ms" [near $settle 0.8e-3 2e-6] "(gave $settle)"
check "settling: nothing left after 2 ms" [expr {$resid < 1e-9}] "(gave $resid)"
lassign [bench::settling [tone step 1.6e-3] 0 1e-3 0.01 1e-3] settle resid
check "settling: a step that ends at 1.6 ms" [near $settle 1.6e-3 2e-6] "(gave $settle)"
check "settling: the step still there after 1 ms" [near $resid 0.05 1e-6] "(gave $resid)"
lassign [bench::settling [tone step 0.8e-3] 0.2e-3 1e-3 0.01 2e-3] settle resid
check "settling: measured from its start" [near $settle 0.6e-3 2e-6] "(gave $settle)"
# exp(-t / tau) falls to 1% over 5% at tau ln(5) (the samples a period or more
# later in the last period have decayed to under 0.1% of the amplitude)
lassign [bench::settling [tone decay 0.5e-3] 0 1e-3 0.01 2e-3] settle resid
set expected [expr {0.5e-3 * log(5)}]
check "settling: an exponential decay" [near $settle $expected 5e-6] "(gave $settle, expected $expected)"
lassign [bench::settling [tone none 0] 0 1e-3 0.01 2e-3] settle resid
check "settling: a clean tone" [expr {$settle == 0 && $resid < 1e-6}] "(gave $settle, $resid)"
fails_with "settling: under two periods" {bench::settling [tone none 0] 3e-3 1e-3 0.01 2e-3} "*under two periods*"

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
