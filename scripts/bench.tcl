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
#   bench::calibrate                           the logic's calibration; a dict
#   bench::figure NAME VALUE                   print a figure for the tool

namespace eval bench {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable period 1e-6
    variable t_release 3e-6
}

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

proc bench::deck {name logic stim analysis {kind whole}} {
    variable root
    set dir [bench::setting DIR]
    set path [file join $dir $name.sp]
    set fh [open $path w]
    puts $fh "* Ruftune $name deck, written by scripts/bench.tcl at [bench::setting CORNER]"
    puts $fh ".include \"[bench::setting HEADER]\""
    puts $fh ".include \"[bench::setting NETLIST]\""
    puts $fh ".include \"[file join $root cells ruftune.sp]\""
    puts $fh [bench::logic $logic]
    puts $fh [bench::fixture $stim $kind]
    puts $fh $analysis
    puts $fh ".end"
    close $fh
    return $path
}

# Run one deck in the run folder (its working directory: the live logic names
# its .vvp there). Only the measures named in may_fail may fail; the caller
# then must not read them. Any error line, a non-zero exit or a failed
# measure makes the bench fail: nothing is measured from a broken run.
proc bench::run {path {may_fail {}} {minutes 30}} {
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
            if {[regexp "(measure\\s+|\\.meas\\w*\\s+\\w+\\s+)$name\\s" $line]} {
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

proc bench::value {text name} {
    if {![regexp -line "^\\s*$name\\s*=\\s*(\\S+)" $text -> v] || ![string is double -strict $v]} {
        error "bench: the deck printed no number for $name"
    }
    return $v
}

# The calibration: reset, then the logic's search through d_cosim, on the tuner
# alone at this corner and sample. The deck runs 72 cycles past the release
# (the search takes 66); a search that is not done by then (a retry takes 129)
# is run again for 140. Returns code, cal_cycles, err and the replica's output
# extremes. xtrtol = 7 keeps ngspice's usual truncation error control, which it
# otherwise tightens to 1 for the d_cosim bridges; the 5 ns step limit lets
# the comparator's latch regenerate (1..2 ns in weak inversion) on the
# simulator's time grid: with longer steps a decision on a few mV follows
# numerical error (cells/strongarm.sp). rshunt (1e12 ohm from every node) and
# itl1 help KLU to the operating point.
proc bench::calibrate {} {
    variable period
    variable t_release
    foreach cycles {72 140} {
        set stop [expr {$t_release + $cycles * $period}]
        set end [expr {$stop + $period / 2}]
        set analysis [join [list \
            ".options method=gear klu rshunt=1e12 itl1=500 xtrtol=7" \
            ".tran 100n $end 0 5n" \
            ".meas tran t_rel when v(rst_n)={vdd/2} rise=1" \
            ".meas tran t_done when v(cal_done)={vdd/2} rise=1" \
            ".meas tran done_level find v(cal_done) at=$stop" \
            ".meas tran err_level find v(cal_err) at=$stop" \
            ".meas tran c0 find v(code0) at=$stop" ".meas tran c1 find v(code1) at=$stop" \
            ".meas tran c2 find v(code2) at=$stop" ".meas tran c3 find v(code3) at=$stop" \
            ".meas tran c4 find v(code4) at=$stop" ".meas tran c5 find v(code5) at=$stop" \
            ".meas tran c6 find v(code6) at=$stop" \
            ".meas tran yp_max max v(xdut.yp) from=$t_release to=$stop" \
            ".meas tran yp_min min v(xdut.yp) from=$t_release to=$stop" \
            ".meas tran yn_max max v(xdut.yn) from=$t_release to=$stop" \
            ".meas tran yn_min min v(xdut.yn) from=$t_release to=$stop"] \n]
        set text [bench::run [bench::deck cal live {} $analysis tuner] {t_done}]
        set vdd [bench::setting VDD]
        if {[bench::value $text done_level] > $vdd / 2} {
            break
        }
    }
    if {[bench::value $text done_level] < $vdd / 2} {
        error "bench: cal_done never rose in $cycles cycles: the calibration did not end"
    }
    set code 0
    for {set i 0} {$i < 7} {incr i} {
        if {[bench::value $text c$i] > $vdd / 2} {
            incr code [expr {1 << $i}]
        }
    }
    set result [dict create code $code err [expr {[bench::value $text err_level] > $vdd / 2}] \
        cal_cycles [expr {([bench::value $text t_done] - [bench::value $text t_rel]) / $period}]]
    foreach name {yp_max yp_min yn_max yn_min} {
        dict set result $name [bench::value $text $name]
    }
    return $result
}
