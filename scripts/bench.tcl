# bench.tcl: decks of the whole circuit for Ruftune's command benches.
#
# The sign-off tool runs a command bench once for each corner and mismatch
# sample, from the project's root, with SIGNOFF_HEADER (models, temperature,
# seed, vdd and the corner's parameters), SIGNOFF_NETLIST (the leaf cells),
# SIGNOFF_DIR (this run's folder) and SIGNOFF_VDD set. Every deck of one bench
# run is built by bench::deck around one fixture, so all of them hold the same
# device list: one mismatch draw for the calibration and the measurement.
#
#   bench::deck NAME LOGIC STIMULUS ANALYSIS   write NAME.sp, return its path
#   bench::run PATH                            run ngspice; error on any failure
#   bench::value LOG NAME                      a 'name = number' the deck printed
#   bench::calibrate ?AT?                      the logic's calibration; a dict
#                                              (one run's, shared: bench::reused)
#   bench::response NAME CODE FILE ...         the frozen IP's AC response
#   bench::figure NAME VALUE                   print a figure for the tool
#   bench::level WAVE T0 T1                    mean of a waveform over T0..T1
#   bench::excursion WAVE T0 T1 REF            largest |v - REF| in T0..T1
#   bench::settling WAVE T0 PERIOD LIMIT AFTER  a periodic output's settling

namespace eval bench {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable period 1e-6
    variable t_release 3e-6
}

source [file join $bench::root scripts meas.tcl]

proc bench::setting {name} {
    if {![info exists ::env(SIGNOFF_$name)] || $::env(SIGNOFF_$name) eq ""} {
        error "bench: SIGNOFF_$name is not set: run this through signoff (make sim BENCH=... CORNER=...)"
    }
    return $::env(SIGNOFF_$name)
}

proc bench::figure {name value} {
    puts [format "%s = %.6g" $name $value]
}

# The logic: live (d_cosim on Icarus), frozen (static outputs at a code), or a
# single ramp of the replica at a code. The live one names the built .vvp by a
# link in the run folder: ngspice lowers the case of that path.
proc bench::logic {kind} {
    variable root
    set dir [bench::setting DIR]
    switch -- $kind {
        live {
            set vvp [file join $root build rtl ruftune_cosim.vvp]
            if {![file exists $vvp]} {
                error "bench: $vvp is missing: run make rtl"
            }
            set link [file join $dir ruftune_cosim.vvp]
            file delete $link
            file link -symbolic $link $vvp
            set fh [open [file join $root benches logic_live.sp]]
            set text [read $fh]
            close $fh
            return [string map [list {$ROOT/build/rtl/ruftune_cosim.vvp} ./ruftune_cosim.vvp] $text]
        }
        frozen - ramp {
            return ".include \"[file join $root benches logic_$kind.sp]\""
        }
        default {
            error "bench: no logic of kind $kind"
        }
    }
}

# The fixture: the architecture's port table, around the whole IP (kind whole)
# or around the tuner alone (kind tuner: the calibration decks, with the
# filter's loads stood in). Supply through 1 ohm, vref through 1 kohm, the
# inputs through 1 kohm per side from a source that follows vcm (the
# preamplifier's common mode), vcm loaded by 1 pF, the outputs by the ADC's 2 pF
# per side, the status pins by 5 fF, clk and rst_n through 50 ohm, 2 ns edges.
# STIMULUS gives the sources' values:
#   supply   the vdda source (default dc {vdd}); supply2 a second one in series (dc 0)
#   sig      the differential input's value (default dc 0)
#   cm       the input common mode's offset from vcm (default 0)
#   clk      running | low | N (N cycles, then low); clk_start its first edge
#   release  rst_n's release time (default t_release), or "never"
proc bench::fixture {stim kind} {
    variable period
    variable t_release
    set half [expr {$period / 2}]
    set s [dict merge [dict create supply "dc {vdd}" supply2 "dc 0" sig "dc 0" cm 0 clk running clk_start $half \
        release $t_release] $stim]
    set td [dict get $s clk_start]
    if {[dict get $s clk] eq "running"} {
        set clk "pulse(0 {vdd} $td 2n 2n [expr {$half - 2e-9}] $period)"
    } elseif {[string is integer -strict [dict get $s clk]]} {
        set clk "pulse(0 {vdd} $td 2n 2n [expr {$half - 2e-9}] $period [dict get $s clk])"
    } else {
        set clk "dc 0"
    }
    set rel [dict get $s release]
    if {$rel eq "never"} {
        set rst "dc 0"
    } else {
        set rst "pwl(0 0 $rel 0 [expr {$rel + 2e-9}] {vdd})"
    }
    set pins "vref clk rst_n cal_done cal_err code0 code1 code2 code3 code4 code5 code6"
    if {$kind eq "whole"} {
        set dut [list "xdut vdda 0 inp inn vcm outp outn $pins ruftune" \
            "rinp sig_p inp 1k" \
            "rinn sig_n inn 1k" \
            "coutp outp 0 2p" \
            "coutn outn 0 2p"]
    } elseif {$kind eq "tuner"} {
        # The tuner alone, for calibration: the filter's load on vc (its rcell
        # gates, 6.5 pF) and on vcm (its CMFB gates, 26 pF), both from an AC run
        # of the filter at tt, and its OTAs' bias diodes (1 uA at 0.3 V below vdda).
        set dut [list "xdut vdda 0 vcm vc $pins ib1 ib2 ib3 ib4 ib5 tuner" \
            "cfvc vc 0 6.8p" \
            "cfvcm vcm 0 26p" \
            "rfb1 vdda ib1 300k" "rfb2 vdda ib2 300k" "rfb3 vdda ib3 300k" "rfb4 vdda ib4 300k" "rfb5 vdda ib5 300k"]
    } else {
        error "bench: no fixture of kind $kind"
    }
    return [join [concat $dut [list \
        "vsup vdda_s 0 [dict get $s supply]" \
        "vsup2 vdda_s2 vdda_s [dict get $s supply2]" \
        "rsup vdda_s2 vdda 1" \
        "vref vref_s 0 {vref}" \
        "rref vref_s vref 1k" \
        "ecm cm_s 0 vcm 0 1" \
        "vcmo cm_o cm_s dc [dict get $s cm]" \
        "vsig sig_p cm_o [dict get $s sig]" \
        "esig sig_n cm_o sig_p cm_o -1" \
        "cvcm vcm 0 1p" \
        "vclk clk_s 0 $clk" \
        "rclk clk_s clk 50" \
        "vrst rst_s 0 $rst" \
        "rrst rst_s rst_n 50" \
        "cdone cal_done 0 5f" \
        "cerr cal_err 0 5f" \
        "cc0 code0 0 5f" "cc1 code1 0 5f" "cc2 code2 0 5f" "cc3 code3 0 5f" \
        "cc4 code4 0 5f" "cc5 code5 0 5f" "cc6 code6 0 5f"]] \n]
}

# AT moves a deck away from the corner's own temperature and supply (a dict
# of temp and vdd, either or both): the lines come after the header, and the
# last .temp and .param of a name win. The device list, and with it the
# mismatch draw, is the same as at the corner's own.
proc bench::deck {name logic stim analysis {kind whole} {at {}}} {
    variable root
    set dir [bench::setting DIR]
    set path [file join $dir $name.sp]
    set fh [open $path w]
    puts $fh "* Ruftune $name deck, written by scripts/bench.tcl at [bench::setting CORNER][bench::at_words $at]"
    puts $fh ".include \"[bench::setting HEADER]\""
    if {[dict exists $at temp]} {
        puts $fh ".temp [dict get $at temp]"
    }
    if {[dict exists $at vdd]} {
        puts $fh ".param vdd=[dict get $at vdd]"
    }
    puts $fh ".include \"[bench::setting NETLIST]\""
    puts $fh ".include \"[file join $root cells ruftune.sp]\""
    puts $fh [bench::logic $logic]
    puts $fh [bench::fixture $stim $kind]
    puts $fh $analysis
    puts $fh ".end"
    close $fh
    return $path
}

proc bench::at_words {at} {
    set words {}
    dict for {key value} $at {
        lappend words "$key $value"
    }
    if {$words eq {}} {
        return ""
    }
    return ", [join $words {, }]"
}

# The supply of a deck: the corner's, or the one AT sets.
proc bench::vdd {{at {}}} {
    if {[dict exists $at vdd]} {
        return [dict get $at vdd]
    }
    return [bench::setting VDD]
}

# The response of the whole IP at the frozen code CODE, in deck NAME, written
# to FILE (frequency, dB of the differential output over the differential
# input): .ac after the settled operating point. STIM adds to the fixture's
# settings (cm, the input common mode's offset from vcm), EXTRA are lines run
# at the AC analysis's own operating point (setplot op1, kept by keepopinfo).
# Returns the deck's log and the response.
proc bench::response {name code file {stim {}} {extra {}} {at {}}} {
    set dir [bench::setting DIR]
    set lines [concat [list ".param lf_code=$code" ".options keepopinfo" ".control" [bench::settle_op] \
        "ac dec 200 100 100k" \
        "let h = vdb(outp, outn) - vdb(sig_p, sig_n)" \
        "wrdata [file join $dir $file] h" \
        "setplot op1"] $extra [list ".endc"]]
    set text [bench::run [bench::deck $name frozen [dict merge {clk low release never sig {dc 0 ac 0.5}} $stim] \
        [join $lines \n] whole $at]]
    return [list $text [meas::read_table [file join $dir $file] 2]]
}

# Run one deck in the run folder (its working directory: the live logic names
# its .vvp there). Only the measures named in may_fail may fail; the caller
# then must not read them. Any error line, a non-zero exit or a failed
# measure makes the bench fail: nothing is measured from a broken run.
#
# A deck that fails at its start (its pseudo-transient, or the first steps
# after it) runs again in a copy beside it (NAME_op1.sp ...), first with the
# logic's outputs at 0 V until its first event, then with a pseudo-transient
# twice as long whose supplies ramp over 20 us. The bench's output says which
# copy ran. A deck that fails later, or both ways, still fails.
proc bench::run {path {may_fail {}} {minutes 30}} {
    set undef {{out_undef=\{vdd/2\}} {out_undef=0}}
    set ramp [list "^[bench::started_op]\$" "optran 0 0 0 1u 400u 20u"]
    set tries [list {} [list $undef] [list $ramp]]
    set start {Transient op failed|solution alternations|Timestep too small; time = [0-9.]+e-(0[7-9]|[1-9][0-9])}
    set deck $path
    for {set k 0} {1} {incr k} {
        if {![catch {bench::run_once $deck $may_fail $minutes} text]} {
            if {$k > 0} {
                puts "note: [file tail $path] failed at its start and ran as [file tail $deck]"
            }
            return $text
        }
        set message $text
        set fh [open [file rootname $deck].log]
        set log [read $fh]
        close $fh
        if {![regexp $start $log]} {
            error $message
        }
        set fh [open $path]
        set body [read $fh]
        close $fh
        # the next try whose every change applies to this deck
        set changed {}
        while {[incr k] < [llength $tries]} {
            set changed $body
            foreach edit [lindex $tries $k] {
                lassign $edit pattern replacement
                if {![regsub -line -all $pattern $changed $replacement changed]} {
                    set changed {}
                    break
                }
            }
            if {$changed ne {}} {
                break
            }
        }
        if {$changed eq {}} {
            error $message
        }
        set deck [file rootname $path]_op$k.sp
        set fh [open $deck w]
        puts -nonewline $fh $changed
        close $fh
        incr k -1
    }
}

proc bench::run_once {path may_fail minutes} {
    set dir [file dirname $path]
    set log [file rootname $path].log
    set seconds [expr {int($minutes * 60)}]
    set here [pwd]
    cd $dir
    set failed [catch {exec -ignorestderr timeout $seconds ngspice -b [file tail $path] >& $log} message]
    cd $here
    if {$failed} {
        error "bench: ngspice failed on [file tail $path] ($message); see $log"
    }
    set fh [open $log]
    set text [read $fh]
    close $fh
    foreach line [split $text \n] {
        set allowed 0
        foreach name $may_fail {
            if {[regexp "(measure\\s+|\\.?meas\\w*\\s+\\w+\\s+)$name\\s" $line]} {
                set allowed 1
            }
        }
        if {!$allowed && [regexp {^\s*(Error|ERROR|Fatal|FATAL)\b|[Ee]rror:|Timestep too small|simulation\(s\) aborted|no such vector|could not find a valid modelname|failed!|Unable to open} $line]} {
            error "bench: [file tail $path]: $line (see $log)"
        }
    }
    if {![regexp {Doing analysis at TEMP} $text]} {
        error "bench: [file tail $path] ran no analysis (see $log)"
    }
    return $text
}

# The operating point of the whole IP for a small-signal analysis (ac, noise,
# psrr), a .control line. Newton's method, gmin stepping and source stepping all fail
# on it, and ngspice then takes the end of a pseudo-transient as the operating
# point; its default runs 10 us, but the integrators' input common mode
# settles through their resistors (4.2 Mohm into 20 pF, 84 us) and T2 rings
# with a 0.68 ms time constant. At 10 us the state was not settled, and the
# small-signal response at ff_cold came out 0.66 dB low with a wrong shape
# (design failure notes). 5 ms in steps of at most 5 us leaves the response within
# 0.005 dB of a 15 ms run at ff_cold.
proc bench::settle_op {} {
    return "optran 0 0 0 5u 5m 0"
}

# The transient decks' way to their operating point. Newton's method, gmin
# stepping and source stepping mostly all fail on the tuner and on the whole
# IP, and ngspice then runs its pseudo-transient (10 us by default). These
# decks skip Newton's first try and gmin stepping (noopiter, gminsteps=0) and
# keep source stepping, which starts the pseudo-transient a little elsewhere:
# the calibration deck froze the same code in all 33 draws at tt, ss_cold and
# ss_hot (four of which had found their operating point by gmin stepping
# before) in about a fifth less time, and thd, psrr and function gave the
# same figures at tt (design failure notes). The cal bench's ramp and frozen decks
# keep ngspice's own sequence: the ramp's tau moved by up to 0.06% at ss_hot.
# Skipping source stepping too froze another code in one draw.
proc bench::op_path {} {
    return "noopiter gminsteps=0"
}

# Options of the decks that run the logic: Gear and ngspice's own sparse
# solver. KLU failed their first step at the span cell's pnp, and rshunt
# multiplied their iterations by 6.6 (design failure notes). xtrtol = 7 keeps
# the usual truncation error control, which d_cosim's bridges tighten to 1.
proc bench::logic_options {} {
    return "method=gear itl1=500 xtrtol=7 [bench::op_path]"
}

# Operating point of the tuner's transient decks: a 200 us pseudo-transient,
# by which every start-up is done. ngspice's default of 10 us ends before the
# span cell, the pivot and vcbuf have started (vc is within 2 mV of its later
# level 62 us after a 1 us supply ramp at ss_cold).
proc bench::started_op {} {
    return "optran 0 0 0 1u 200u 0"
}

proc bench::value {text name} {
    if {![regexp -line "^\\s*$name\\s*=\\s*(\\S+)" $text -> v] || ![string is double -strict $v]} {
        error "bench: the deck printed no number for $name"
    }
    return $v
}

# The calibration: reset, then the logic's search through d_cosim, on the tuner
# alone at this corner and sample. Returns code, cal_cycles, err and the
# replica's output extremes. Its options are bench::logic_options.
#
# Steps: the comparator decides 100..250 ns into its strobe at tt (up to
# 0.55 us for 0.2 mV at ss_cold, cells/strongarm.sp), in a slow evaluation
# that ends in a regeneration of 1..2 ns in weak inversion; with
# long steps a decision on a few mV follows numerical error
# (cells/strongarm.sp). Steps of at most 5 ns everywhere gave the same code as
# 1 ns steps in a mismatch run at tt; the deck holds steps under 5 ns only
# through each strobe's decision (bench::strobe_windows) and at most 100 ns
# elsewhere, where the clock's edges set the steps, which gave the same codes
# for less (design failure notes). A deck whose strobes did not all fall in their
# windows is run again with 5 ns steps throughout.
#
# STIM adds to the fixture's settings (a supply ramp, another release), and
# then its key from (default the release) is the time the 140 cycles count
# from, and the deck takes 5 ns steps throughout (the windows follow the
# release). DECK_NAME names the deck.
#
# Length: the deck may run 140 cycles past the release, for a search and its
# retry (the retry ends 129 cycles after the release), with windows for the
# retry's strobes too, and stops one cycle after cal_done rises (65.5 cycles
# after the release when the first search ends). A search that is retried
# thus costs one deck, not a short one and then a long one.
namespace eval bench {
    variable strobes 7
    variable strobe_edge 11
    variable search_period 9
}

# The step limiter of the windowed decks: corners every 9 ns from 50 ns before
# each strobe's rising edge to 700 ns after it, for COUNT strobes (default:
# the search's seven; a retry's seven follow in the next slots). The
# comparator decides 0.2 mV within 544 ns at the slowest corner
# (cells/strongarm.sp); the rest of the strobe cycle only holds the decision,
# and a window over the whole cycle and 50 ns past it, as first written, cost
# about a seventh more time for the same code (design failure notes). The logic
# raises the comparator's strobe on the 11th rising clock edge after the
# release and on every 9th after that (rtl/ruftune_ctrl.sv: two cycles of
# reset synchroniser, then precharge 2, ramp 6 and strobe 1 for each bit). It
# drives only its own resistor. Returns the first strobe's time and the lines.
# Each corner is a breakpoint, after which ngspice takes a tenth of its last
# step and then doubles it: about four steps from one corner to the next,
# whatever their distance. Corners every 9 ns gave steps of 0.4 to 4.8 ns
# (10 ns gave up to 5.2 ns) in a scratch deck of one RC; corners every 5 ns,
# as first written, took twice the steps for the same limit (design failure notes).
proc bench::strobe_windows {{count 0}} {
    variable period
    variable t_release
    variable strobe_edge
    variable search_period
    variable strobes
    if {$count == 0} {
        set count $strobes
    }
    set half [expr {$period / 2}]
    set first [expr {ceil(($t_release - $half) / $period) * $period + $half + ($strobe_edge - 1) * $period}]
    set corner 9e-9
    set span [expr {round(750e-9 / $corner)}]
    set pts {0 0}
    for {set s 0} {$s < $count} {incr s} {
        set t0 [expr {($first - 50e-9 + $s * $search_period * $period) * 1e9}]
        for {set k 0} {$k <= $span} {incr k} {
            lappend pts [format %.3fn [expr {$t0 + $corner * 1e9 * $k}]] [expr {$k % 2}]
        }
    }
    set body {}
    foreach {t v} $pts {
        lappend body "+ $t $v"
    }
    return [list $first [join [concat [list "vstep step 0 pwl("] $body [list "+ )" "rstep step 0 1meg"]] \n]]
}

# Whether a windowed deck's strobes (printed as strobe1 .. strobeCOUNT) all rose
# within 20 ns of their windows' schedule, and a pass's seven at least did.
proc bench::strobes_aligned {text first count} {
    variable strobes
    variable search_period
    variable period
    set seen 0
    for {set k 1} {$k <= $count} {incr k} {
        if {[catch {bench::value $text strobe$k} at]} {
            continue
        }
        incr seen
        if {abs($at - ($first + ($k - 1) * $search_period * $period)) > 20e-9} {
            return 0
        }
    }
    return [expr {$seen >= $strobes}]
}

proc bench::calibrate {{at {}} {stim {}} {deck_name {}}} {
    variable period
    variable t_release
    variable strobes
    # A temperature or supply equal to the corner's own is no move: the deck
    # is then the corner's own calibration, and may be one that already ran.
    foreach {key name} {temp TEMP vdd VDD} {
        if {[dict exists $at $key] && [dict get $at $key] == [bench::setting $name]} {
            dict unset at $key
        }
    }
    set vdd [bench::vdd $at]
    set half [expr {$vdd / 2}]
    set cycles 140
    set from $t_release
    if {[dict exists $stim from]} {
        set from [dict get $stim from]
    }
    set end [expr {$from + $cycles * $period}]
    if {$deck_name eq {}} {
        set deck_name [expr {[dict exists $at temp] ? "cal_[dict get $at temp]" : "cal"}]
    }
    set count [expr {2 * $strobes}]
    lassign [bench::strobe_windows $count] first limiter
    set strobe_names {}
    for {set k 1} {$k <= $count} {incr k} {
        lappend strobe_names strobe$k
    }
    set kinds [expr {$stim eq {} ? {windowed fine} : {fine}}]
    # The calibration that another bench run of this sign-off run made from
    # the same deck and inputs (bench::reused), or this one's.
    set key {}
    foreach kind $kinds {
        if {$kind eq "windowed"} {
            set steps [list $limiter]
            set tran "tran 100n [format %g $end] 0 100n"
        } else {
            set steps {}
            set tran "tran 100n [format %g $end] 0 5n"
        }
        # Stop one clock period after cal_done rises, so that the code bits,
        # which change on the same edge, have settled. The replica's output
        # extremes are taken up to cal_done (t_search), before its outputs
        # are parked at vssa. The deck keeps only the
        # nodes it reads: run from .control, ngspice otherwise keeps every
        # node, and a deck took 15% longer than the same run as .tran.
        set lines [concat [list ".options [bench::logic_options]" \
            ".save v(cal_done) v(cal_err) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6)\
 v(xdut.cclk) v(rst_n) v(xdut.yp) v(xdut.yn)"] \
            $steps [list ".control" [bench::started_op] "stop when v(cal_done) > $half" $tran \
            "let n_hit = length(time) - 1" \
            "let t_search = time\[n_hit\]" \
            "let done_hit = v(cal_done)\[n_hit\]" \
            "if done_hit > $half" \
            "delete all" \
            "let t_end = time\[n_hit\] + $period" \
            "stop when time > \$&t_end" \
            "resume" \
            "end" \
            "let n = length(time) - 1"]]
        foreach {name node} {done_level cal_done err_level cal_err c0 code0 c1 code1 c2 code2 \
                c3 code3 c4 code4 c5 code5 c6 code6} {
            lappend lines "let $name = v($node)\[n\]" "print $name"
        }
        for {set k 1} {$k <= $count} {incr k} {
            lappend lines "meas tran strobe$k when v(xdut.cclk)=$half rise=$k"
        }
        lappend lines \
            "meas tran t_rel when v(rst_n)=$half rise=1" \
            "meas tran t_done when v(cal_done)=$half rise=1" \
            "meas tran yp_max max v(xdut.yp) from=$from to=\$&t_search" \
            "meas tran yp_min min v(xdut.yp) from=$from to=\$&t_search" \
            "meas tran yn_max max v(xdut.yn) from=$from to=\$&t_search" \
            "meas tran yn_min min v(xdut.yn) from=$from to=\$&t_search" \
            ".endc"
        set path [bench::deck $deck_name live $stim [join $lines \n] tuner $at]
        if {$key eq {}} {
            set key [bench::deck_key $path]
            set result [bench::reused $key $path]
            if {$result ne {}} {
                return $result
            }
        }
        if {[catch {bench::run $path [concat {t_done} $strobe_names]} text]} {
            bench::release $key {}
            error $text
        }
        if {[bench::value $text done_level] < $half} {
            continue
        }
        if {$kind eq "fine" || [bench::strobes_aligned $text $first $count]} {
            break
        }
    }
    if {[bench::value $text done_level] < $half} {
        bench::release $key {}
        error "bench: cal_done never rose in $cycles cycles: the calibration did not end"
    }
    set code 0
    for {set i 0} {$i < 7} {incr i} {
        if {[bench::value $text c$i] > $half} {
            incr code [expr {1 << $i}]
        }
    }
    set result [dict create code $code err [expr {[bench::value $text err_level] > $half}] \
        cal_cycles [expr {([bench::value $text t_done] - [bench::value $text t_rel]) / $period}]]
    foreach name {yp_max yp_min yn_max yn_min} {
        dict set result $name [bench::value $text $name]
    }
    bench::release $key $result $path
    return $result
}

# Calibrations shared between bench runs. Several benches calibrate the
# same draw at the same corner (ac, thd, psrr, noise and cal at each corner's
# nominal draw; psrr and cal in the ten draws at tt), each with a deck that
# ngspice runs the same way to the last digit. The first run to reach a deck
# runs it and files its result under the deck's key in build/calcache (which
# make clean empties, and CI starts without); a run that reaches the same key
# later takes that result, and one that reaches it while the deck runs waits
# for it. The
# key is the SHA-256 of the deck with its run folder's path taken out, of
# every file that it includes outside the kit (recursively: the header with
# the corner and seed, the cells, the logic's deck), of the logic's .vvp and
# of ngspice's start-up file, comment lines left out: a deck that differs in
# any other line of them is run again. A run that reuses a result says so in its output and keeps a note
# (NAME.reused) and a copy of the log (NAME.reused.log) in its folder.
namespace eval bench {
    variable cache [file join $root build calcache]
    variable polls 1800
}

proc bench::deck_key {path} {
    set dir [file dirname $path]
    set parts [list [bench::deck_text $path $dir]]
    set vvp [file join $dir ruftune_cosim.vvp]
    if {[file exists $vvp]} {
        lappend parts [bench::sha256 [file normalize [file readlink $vvp]]]
    }
    if {[info exists ::env(SPICE_USERINIT_DIR)]} {
        set init [file join $::env(SPICE_USERINIT_DIR) .spiceinit]
        if {[file exists $init]} {
            lappend parts [bench::read_file $init]
        }
    }
    set fh [file tempfile tmp]
    fconfigure $fh -translation binary
    puts -nonewline $fh [encoding convertto utf-8 [join $parts "\n==== part\n"]]
    close $fh
    set key [bench::sha256 $tmp]
    file delete $tmp
    return $key
}

# A deck's text with every file it includes outside the kit in its place, the
# run folder's path as RUN, and no comment line (the netlist's first line
# names its bench).
proc bench::deck_text {path dir} {
    set kit [expr {[info exists ::env(PDK_ROOT)] ? [file normalize $::env(PDK_ROOT)] : "/nonexistent"}]
    set out {}
    foreach line [split [bench::read_file $path] \n] {
        if {[regexp {^\s*\*} $line]} {
            continue
        }
        lappend out [string map [list $dir RUN] $line]
        if {[regexp -nocase {^\s*\.include\s+"?([^"\s]+)"?} $line -> name]} {
            set file [file normalize [file join [file dirname $path] $name]]
            if {[string first $kit/ $file] == 0} {
                continue
            }
            if {![file exists $file]} {
                error "bench: $path includes $file, which is missing"
            }
            lappend out "==== [string map [list $dir RUN] $name]" [bench::deck_text $file $dir] "==== end"
        }
    }
    return [join $out \n]
}

proc bench::read_file {path} {
    set fh [open $path]
    set text [read $fh]
    close $fh
    return $text
}

proc bench::sha256 {path} {
    return [lindex [exec sha256sum $path] 0]
}

# The result filed under KEY, after waiting for a run that holds its lock;
# or {} with the lock now this run's (it then runs the deck and calls
# bench::release). A lock whose run has ended without a result is taken over.
proc bench::reused {key path} {
    variable cache
    variable polls
    file mkdir $cache
    set result [file join $cache $key.result]
    set lock [file join $cache $key.lock]
    for {set k 0} {$k < $polls} {incr k} {
        if {[file exists $result]} {
            set filed [bench::read_file $result]
            set from [dict get $filed folder]
            set name [file rootname [file tail $path]]
            set fh [open [file join [file dirname $path] $name.reused] w]
            puts $fh "[file tail $path] is the deck that ran in $from (key $key); its result is taken from there"
            close $fh
            # the copy takes the time it is made: CI times a run by its folder
            if {[file exists [file join $from $name.log]]} {
                set copy [file join [file dirname $path] $name.reused.log]
                file copy -force [file join $from $name.log] $copy
                file mtime $copy [clock seconds]
            }
            puts "note: [file tail $path] ran in $from with the same text and inputs; its calibration is taken from there"
            return [dict get $filed result]
        }
        if {![catch {open $lock {WRONLY CREAT EXCL}} fh]} {
            puts $fh [bench::process [pid]]
            close $fh
            return {}
        }
        if {[catch {string trim [bench::read_file $lock]} owner] || ($owner ne "" && [bench::process [lindex $owner 0]] ne $owner)} {
            file delete $lock
            continue
        }
        after 2000
    }
    error "bench: the calibration filed as $key in $cache did not end in $polls polls"
}

# A process as its id and start time (in clock ticks after boot, from
# /proc), so that a lock is not held by a later process that got its id; or
# {} when it has ended.
proc bench::process {id} {
    if {[catch {bench::read_file /proc/$id/stat} stat]} {
        return {}
    }
    set fields [split [string trim [string range $stat [string last ")" $stat] end]]]
    return [list $id [lindex $fields 20]]
}

# File RESULT (from the deck at PATH) under KEY, or give up KEY's lock with
# nothing filed when RESULT is empty (the calibration failed here).
proc bench::release {key result {path {}}} {
    variable cache
    if {$key eq {}} {
        return
    }
    if {$result ne {}} {
        set tmp [file join $cache $key.[pid]]
        set fh [open $tmp w]
        puts $fh [list folder [file dirname $path] result $result]
        close $fh
        file rename -force $tmp [file join $cache $key.result]
    }
    file delete [file join $cache $key.lock]
}

# The mean of a waveform {{t v} ...} over T0..T1, from 100 points.
proc bench::level {wave t0 t1} {
    set sum 0.0
    set samples [meas::resample $wave $t0 $t1 100]
    foreach v $samples {
        set sum [expr {$sum + $v}]
    }
    return [expr {$sum / [llength $samples]}]
}

# The largest departure of a waveform {{t v} ...} from REF between T0 and T1.
proc bench::excursion {wave t0 t1 ref} {
    set peak -1
    foreach row $wave {
        lassign $row t v
        if {![string is double -strict $t] || ![string is double -strict $v]} {
            error "bench: not a waveform point: '$row'"
        }
        if {$t >= $t0 && $t <= $t1} {
            set peak [expr {max($peak, abs($v - $ref))}]
        }
    }
    if {$peak < 0} {
        error "bench: no waveform point between $t0 and $t1 s"
    }
    return $peak
}

# How a waveform that repeats every PERIOD in steady state settles after T0.
# It is sampled every microsecond from T0 to its end, and each sample is
# compared with the one a whole number of periods later that falls in the
# record's last period. Returns the time from T0 to the last sample that
# differs by more than LIMIT (0 if none), and the largest difference from
# AFTER past T0 on. The record must hold at least two periods after T0.
proc bench::settling {wave t0 period limit after} {
    set step 1e-6
    set t_end [lindex $wave end 0]
    set n [expr {int(floor(($t_end - $t0) / $step))}]
    set per [expr {int(round($period / $step))}]
    if {$n < 2 * $per} {
        error "bench: the waveform ends [expr {$t_end - $t0}] s after $t0 s, under two periods of $period s"
    }
    set samples [meas::resample $wave $t0 [expr {$t0 + $n * $step}] $n]
    set last [expr {$n - $per}]
    set settle 0
    set resid 0
    for {set k 0} {$k < $last} {incr k} {
        set j [expr {$k + (($last - $k + $per - 1) / $per) * $per}]
        set d [expr {abs([lindex $samples $k] - [lindex $samples $j])}]
        if {$d > $limit} {
            set settle [expr {$k * $step}]
        }
        if {$k * $step >= $after} {
            set resid [expr {max($resid, $d)}]
        }
    }
    return [list $settle $resid]
}
