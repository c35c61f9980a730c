# ota_loop: the loop gain of each of the filter's five OTAs in its own position,
# differential mode and common mode, broken at the OTA's outputs by a
# Middlebrook probe (a series voltage source and a shunt current source on each
# side; four AC runs; T = (Tv Ti - 1) / (Tv + Ti + 2)). The filter stands in
# its bench: vc from a source at the vc of codes 8, 64 and 119 (the tuning
# range with its 8 spare codes at each end, over which the rcells span about
# four to one), vcm 0.35 V, each OTA's 1 uA bias, the inputs at vcm through the
# preamplifier's 1 kohm, the ADC's 2 pF per output side.
# Each OTA is taken as ota_core (cells/ota.sp) behind the probes, so that its
# CMFB sense gates sit on the load side and its common-mode loop, which closes
# inside the cell, is broken too. The run folder gets copies of t1, t2, t3 and
# filter in which the five instances are probed OTAs; nothing else changes.
# With no injection the probes are shorts and opens. The load side of a probe
# is its OTA side plus the injected 1 V, so no node of the cell is named.
# Prints pm_dm_deg and pm_cm_deg for every position and vc (the worst counts),
# and each one by name for the record.
source [file join [file dirname [file dirname [file normalize [info script]]]] scripts bench.tcl]

set dir [bench::setting DIR]
# position, its cell file, its instance, its name in the deck
set positions {
    t1a t1.sp xota_a xf.xt1.xota_a
    t1b t1.sp xota_b xf.xt1.xota_b
    t2a t2.sp xota_a xf.xt2.xota_a
    t2b t2.sp xota_b xf.xt2.xota_b
    t3  t3.sp xota   xf.xt3.xota
}
# vc at codes 8, 64 and 119 (2 x (0.5 V + code x 1.758 mV))
set codes {8 1.0281 64 1.2250 119 1.4184}
set probed {
.subckt ota_probed inp inn outp outn vcm ibias vdda vssa
* a probe on each output: oa* the OTA's side, outp/outn the load's side
xcore inp inn oap oan outp outn vcm ibias vdda vssa ota_core
vzp outp oap dc 0 ac 0
vzn outn oan dc 0 ac 0
izp vssa oap dc 0 ac 0
izn vssa oan dc 0 ac 0
.ends ota_probed
}

# Copies of the filter's cells with every OTA instance probed. Their includes
# name the copies by whole paths: ngspice may find a relative one elsewhere.
set folder [file join $dir cells]
file mkdir $folder
foreach name {filter.sp t1.sp t2.sp t3.sp} {
    set fh [open [file join $bench::root cells $name]]
    set text [read $fh]
    close $fh
    set found 0
    set lines {}
    foreach line [split $text \n] {
        if {[regexp {^xota\S*\s} $line]} {
            if {![regsub {\mota$} $line ota_probed line]} {
                error "ota_loop: $name: '$line' is not an ota instance"
            }
            incr found
        }
        lappend lines $line
    }
    set text [join $lines \n]
    if {$found} {
        append text \n$probed
    }
    regsub -all -line {^\.include\s+(\S+)$} $text ".include \"[file join $folder \\1]\"" text
    set fh [open [file join $folder $name] w]
    puts -nonewline $fh $text
    close $fh
}

# The phase margin of a loop gain written as rows {hz re im}: at the last fall
# of |T| through 1, 180 deg plus its phase (wrapped into -180..180).
proc margin {rows} {
    set pi [expr {acos(-1)}]
    set last ""
    set prev ""
    foreach row $rows {
        lassign $row hz re im
        set here [list $hz [expr {hypot($re, $im)}] [expr {atan2($im, $re)}]]
        if {$prev ne "" && [lindex $prev 1] >= 1 && [lindex $here 1] < 1} {
            set last [concat $prev $here]
        }
        set prev $here
    }
    if {$last eq ""} {
        error "ota_loop: the loop gain never falls through 1"
    }
    lassign $last h0 m0 p0 h1 m1 p1
    set t [expr {log($m0) / (log($m0) - log($m1))}]
    if {$p1 - $p0 > $pi} {
        set p1 [expr {$p1 - 2 * $pi}]
    } elseif {$p0 - $p1 > $pi} {
        set p1 [expr {$p1 + 2 * $pi}]
    }
    set phase [expr {($p0 + $t * ($p1 - $p0)) * 180 / $pi}]
    while {$phase > 180} { set phase [expr {$phase - 360}] }
    while {$phase <= -180} { set phase [expr {$phase + 360}] }
    return [list [expr {$phase > 0 ? $phase - 180 : $phase + 180}] [expr {exp(log($h0) + $t * (log($h1) - log($h0)))}]]
}

proc read_rows {path} {
    set fh [open $path]
    set text [string trim [read $fh]]
    close $fh
    set rows {}
    foreach row [split $text \n] {
        if {[llength $row] < 3 || ![string is double -strict [lindex $row 0]] || ![string is double -strict [lindex $row 2]]} {
            error "ota_loop: unreadable line '$row' in $path"
        }
        lappend rows [lrange $row 0 2]
    }
    if {[llength $rows] < 10} {
        error "ota_loop: $path holds [llength $rows] rows"
    }
    return $rows
}

foreach {code vc} $codes {
    set lines [list "* Ruftune ota_loop deck at vc $vc (code $code), written by benches/ota_loop.tcl" \
        ".include \"[bench::setting HEADER]\"" ".include \"[bench::setting NETLIST]\"" \
        ".include \"[file join $folder filter.sp]\"" \
        "vsup vdda_s 0 {vdd}" "rsup vdda_s vdda 1" \
        "vc vc 0 $vc" "vcm vcm 0 0.35" \
        "vip ip_s 0 0.35" "vin in_s 0 0.35" "rip ip_s inp 1k" "rin in_s inn 1k" \
        "xf inp inn outp outn vc vcm ib1 ib2 ib3 ib4 ib5 vdda 0 filter" \
        "i1 ib1 0 1u" "i2 ib2 0 1u" "i3 ib3 0 1u" "i4 ib4 0 1u" "i5 ib5 0 1u" \
        "coutp outp 0 2p" "coutn outn 0 2p" \
        ".control" "op"]
    set k 0
    foreach {pos file inst name} $positions {
        set v "v.$name.vz"
        set i "i.$name.iz"
        set p "$name.oap"
        set n "$name.oan"
        lappend lines \
            "alter ${v}p acmag=1" "alter ${v}n acmag=1" "alter ${v}n acphase=180" "ac dec 8 10k 300meg" \
            "let va = v($p) - v($n)" "let vb = va + 2" \
            "alter ${v}p acmag=0" "alter ${v}n acmag=0" \
            "alter ${i}p acmag=1" "alter ${i}n acmag=1" "alter ${i}n acphase=180" "ac dec 8 10k 300meg" \
            "let ib = -(i(${v}p) - i(${v}n)) / 2" \
            "alter ${i}p acmag=0" "alter ${i}n acmag=0" "alter ${i}n acphase=0" \
            "alter ${v}p acmag=1" "alter ${v}n acmag=1" "alter ${v}n acphase=0" "ac dec 8 10k 300meg" \
            "let va = v($p) + v($n)" "let vb = va + 2" \
            "alter ${v}p acmag=0" "alter ${v}n acmag=0" \
            "alter ${i}p acmag=1" "alter ${i}n acmag=1" "ac dec 8 10k 300meg" \
            "let ib = -(i(${v}p) + i(${v}n)) / 2" \
            "alter ${i}p acmag=0" "alter ${i}n acmag=0" \
            "let tv_dm = -ac[expr {$k + 1}].va / ac[expr {$k + 1}].vb" \
            "let ti_dm = (1 - ac[expr {$k + 2}].ib) / ac[expr {$k + 2}].ib" \
            "let t_dm = (tv_dm * ti_dm - 1) / (tv_dm + ti_dm + 2)" \
            "let tv_cm = -ac[expr {$k + 3}].va / ac[expr {$k + 3}].vb" \
            "let ti_cm = (1 - ac[expr {$k + 4}].ib) / ac[expr {$k + 4}].ib" \
            "let t_cm = (tv_cm * ti_cm - 1) / (tv_cm + ti_cm + 2)" \
            "wrdata [file join $dir t_dm_${pos}_$code.txt] t_dm" \
            "wrdata [file join $dir t_cm_${pos}_$code.txt] t_cm"
        incr k 4
    }
    lappend lines ".endc" ".end"
    set deck [file join $dir loop_$code.sp]
    set fh [open $deck w]
    puts $fh [join $lines \n]
    close $fh
    bench::run $deck
    foreach {pos file inst name} $positions {
        foreach mode {dm cm} {
            lassign [margin [read_rows [file join $dir t_${mode}_${pos}_$code.txt]]] pm ugf
            bench::figure pm_${mode}_deg $pm
            bench::figure pm_${mode}_${pos}_$code $pm
            bench::figure ugf_${mode}_${pos}_${code}_hz $ugf
        }
    }
}
