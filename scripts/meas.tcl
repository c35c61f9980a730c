# meas.tcl: Ruftune's measurements of a filter response and of a tone.
#
#   meas::read_table PATH NCOLS     rows of numbers from a text file (ngspice wrdata),
#                                   rising in the first column; of two rows at one
#                                   abscissa the later stands
#   meas::edge RESP                 highest -0.5 dB crossing, Hz (against 0 dB of unity gain)
#   meas::ripple RESP EDGE          max - min of the gain from the lowest frequency to EDGE, dB
#   meas::stop_loss RESP F1 F2      least loss from F1 to F2, dB (positive)
#   meas::thd WAVE F0 T0 NPER       THD of the tone F0 over NPER periods from T0, dB
#   meas::amplitude WAVE F0 T0 NPER the peak amplitude of the component at F0
#   meas::amplitude_detrended ...   the same with a straight-line drift fitted out
#
# RESP is a list of {hz db} pairs in rising frequency; WAVE a list of {s volts}
# pairs in rising time. Every proc fails (error) with a message that says what
# was wrong rather than return a number it could not measure.

namespace eval meas {
    variable crossing -0.5
}

proc meas::read_table {path ncols} {
    if {![file exists $path]} {
        error "meas: no file $path"
    }
    set fh [open $path r]
    set text [read $fh]
    close $fh
    set rows {}
    set lineno 0
    foreach line [split $text \n] {
        incr lineno
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {[llength $line] < $ncols} {
            error "meas: $path line $lineno has [llength $line] columns, not $ncols: '$line'"
        }
        set row {}
        foreach word [lrange $line 0 [expr {$ncols - 1}]] {
            if {![string is double -strict $word] || [string match -nocase *nan* $word] || [string match -nocase *inf* $word]} {
                error "meas: $path line $lineno: '$word' is not a number"
            }
            lappend row [expr {double($word)}]
        }
        lappend rows $row
    }
    if {[llength $rows] < 2} {
        error "meas: $path holds [llength $rows] rows of numbers, too few to measure"
    }
    # ngspice's transient may print a breakpoint and the step after it at one
    # time to the digits of wrdata: the later row of such a pair stands.
    set kept {}
    set last ""
    foreach row $rows {
        set x [lindex $row 0]
        if {$last ne "" && $x < $last} {
            error "meas: $path: the first column does not rise ($last then $x)"
        }
        if {$last ne "" && $x == $last} {
            set kept [lreplace $kept end end $row]
        } else {
            lappend kept $row
        }
        set last $x
    }
    if {[llength $kept] < 2} {
        error "meas: $path holds [llength $kept] distinct rows of numbers, too few to measure"
    }
    return $kept
}

# Where the straight line through (x1,y1) (x2,y2) reaches level y; x on a log axis when logx.
proc meas::cross_at {x1 y1 x2 y2 y logx} {
    if {$y1 == $y2} {
        return $x1
    }
    set t [expr {($y - $y1) / ($y2 - $y1)}]
    if {$logx} {
        return [expr {exp(log($x1) + $t * (log($x2) - log($x1)))}]
    }
    return [expr {$x1 + $t * ($x2 - $x1)}]
}

# The gain at frequency f, interpolated on a log-frequency axis.
proc meas::gain_at {resp f} {
    set prev ""
    foreach pair $resp {
        lassign $pair hz db
        if {$hz == $f} {
            return $db
        }
        if {$prev ne "" && $hz > $f} {
            lassign $prev h0 d0
            return [expr {$d0 + (log($f) - log($h0)) / (log($hz) - log($h0)) * ($db - $d0)}]
        }
        set prev $pair
    }
    error "meas: $f Hz lies outside the response ([lindex $resp 0 0] .. [lindex $resp end 0] Hz)"
}

proc meas::edge {resp} {
    variable crossing
    set found ""
    set prev ""
    foreach pair $resp {
        if {$prev ne ""} {
            lassign $prev h0 d0
            lassign $pair h1 d1
            set a [expr {$d0 - $crossing}]
            set b [expr {$d1 - $crossing}]
            if {($a >= 0 && $b < 0) || ($a < 0 && $b >= 0)} {
                set found [meas::cross_at $h0 $d0 $h1 $d1 $crossing 1]
            }
        }
        set prev $pair
    }
    if {$found eq ""} {
        error "meas: the response has no -0.5 dB crossing"
    }
    if {[lindex $resp 0 1] < $crossing} {
        error "meas: the response starts below -0.5 dB ([lindex $resp 0 1] dB at [lindex $resp 0 0] Hz), so its crossings are not the passband edge"
    }
    return $found
}

proc meas::ripple {resp edge} {
    set hi -1e300
    set lo 1e300
    foreach pair $resp {
        lassign $pair hz db
        if {$hz > $edge} break
        set hi [expr {max($hi, $db)}]
        set lo [expr {min($lo, $db)}]
    }
    set at_edge [meas::gain_at $resp $edge]
    set hi [expr {max($hi, $at_edge)}]
    set lo [expr {min($lo, $at_edge)}]
    return [expr {$hi - $lo}]
}

proc meas::stop_loss {resp f1 f2} {
    if {$f1 < [lindex $resp 0 0] || $f2 > [lindex $resp end 0]} {
        error "meas: the stopband $f1..$f2 Hz is not inside the response ([lindex $resp 0 0] .. [lindex $resp end 0] Hz)"
    }
    set hi [expr {max([meas::gain_at $resp $f1], [meas::gain_at $resp $f2])}]
    foreach pair $resp {
        lassign $pair hz db
        if {$hz > $f1 && $hz < $f2} {
            set hi [expr {max($hi, $db)}]
        }
    }
    return [expr {-$hi}]
}

# A tone's amplitude: the waveform is resampled on a uniform grid of the window
# (linear interpolation between simulator points) and each component taken by a
# single-bin DFT over a whole number of periods of the tone.
proc meas::resample {wave t0 t1 n} {
    if {$t0 < [lindex $wave 0 0] || $t1 > [lindex $wave end 0]} {
        error "meas: the window $t0..$t1 s is not inside the waveform ([lindex $wave 0 0] .. [lindex $wave end 0] s)"
    }
    set dt [expr {($t1 - $t0) / $n}]
    set samples {}
    set i 0
    set len [llength $wave]
    for {set k 0} {$k < $n} {incr k} {
        set t [expr {$t0 + $k * $dt}]
        while {$i < $len - 2 && [lindex $wave [expr {$i + 1}] 0] <= $t} {
            incr i
        }
        lassign [lindex $wave $i] ta va
        lassign [lindex $wave [expr {$i + 1}]] tb vb
        lappend samples [expr {$va + ($t - $ta) / ($tb - $ta) * ($vb - $va)}]
    }
    return $samples
}

# Amplitude (peak) of the component that makes `cycles` periods in the samples.
proc meas::bin {samples cycles} {
    set pi [expr {acos(-1)}]
    set n [llength $samples]
    set re 0.0
    set im 0.0
    set k 0
    foreach v $samples {
        set ph [expr {2 * $pi * $cycles * $k / double($n)}]
        set re [expr {$re + $v * cos($ph)}]
        set im [expr {$im + $v * sin($ph)}]
        incr k
    }
    return [expr {2 * sqrt($re * $re + $im * $im) / $n}]
}

proc meas::amplitude {wave f0 t0 nper {points 256}} {
    set t1 [expr {$t0 + $nper / double($f0)}]
    return [meas::bin [meas::resample $wave $t0 $t1 [expr {$nper * $points}]] $nper]
}

# The same, with a slow drift fitted out: least squares of a + b t +
# c cos(w t) + d sin(w t) over the window (a straight line alone, taken out
# first, would also take the part of the tone that correlates with it).
proc meas::amplitude_detrended {wave f0 t0 nper {points 256}} {
    set t1 [expr {$t0 + $nper / double($f0)}]
    set samples [meas::resample $wave $t0 $t1 [expr {$nper * $points}]]
    set n [llength $samples]
    set pi [expr {acos(-1)}]
    # normal equations A x = y for the basis {1, k/n, cos, sin}
    for {set i 0} {$i < 4} {incr i} {
        set y($i) 0.0
        for {set j 0} {$j < 4} {incr j} {
            set a($i,$j) 0.0
        }
    }
    set k 0
    foreach v $samples {
        set ph [expr {2 * $pi * $nper * $k / double($n)}]
        set f [list 1.0 [expr {$k / double($n)}] [expr {cos($ph)}] [expr {sin($ph)}]]
        for {set i 0} {$i < 4} {incr i} {
            set y($i) [expr {$y($i) + [lindex $f $i] * $v}]
            for {set j 0} {$j < 4} {incr j} {
                set a($i,$j) [expr {$a($i,$j) + [lindex $f $i] * [lindex $f $j]}]
            }
        }
        incr k
    }
    # Gaussian elimination (the matrix is positive definite)
    for {set i 0} {$i < 4} {incr i} {
        for {set r [expr {$i + 1}]} {$r < 4} {incr r} {
            set m [expr {$a($r,$i) / $a($i,$i)}]
            for {set j $i} {$j < 4} {incr j} {
                set a($r,$j) [expr {$a($r,$j) - $m * $a($i,$j)}]
            }
            set y($r) [expr {$y($r) - $m * $y($i)}]
        }
    }
    for {set i 3} {$i >= 0} {incr i -1} {
        set x($i) $y($i)
        for {set j [expr {$i + 1}]} {$j < 4} {incr j} {
            set x($i) [expr {$x($i) - $a($i,$j) * $x($j)}]
        }
        set x($i) [expr {$x($i) / $a($i,$i)}]
    }
    return [expr {hypot($x(2), $x(3))}]
}

proc meas::thd {wave f0 t0 nper {nharm 9}} {
    set t1 [expr {$t0 + $nper / double($f0)}]
    set samples [meas::resample $wave $t0 $t1 [expr {$nper * 64 * $nharm}]]
    set fund [meas::bin $samples $nper]
    if {$fund <= 0} {
        error "meas: the waveform holds no tone at $f0 Hz"
    }
    set rest 0.0
    for {set h 2} {$h <= $nharm} {incr h} {
        set rest [expr {$rest + [meas::bin $samples [expr {$h * $nper}]] ** 2}]
    }
    if {$rest <= 0} {
        return -400.0
    }
    return [expr {10 * log10($rest / ($fund * $fund))}]
}
