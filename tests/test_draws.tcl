# Two decks of one seed draw alike (design review R2, R9). The calibration deck
# holds the tuner alone with the logic live (d_cosim); a measurement deck holds
# the whole IP, whose device list starts with the tuner, with the logic frozen.
# Both are built by scripts/bench.tcl, and every device of the tuner must get
# the same mismatch draw in both. A third deck with another seed must draw
# otherwise, which shows the draws act at all. Reads the threshold shift (delvto) that the kit's
# mismatch model gives a device, in blocks all over the circuit.
# Run from the project root after make rtl: tclsh tests/test_draws.tcl
# Last line: 'N passed, N failed'; exit 1 when any failed.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts bench.tcl]

source [file join $root tests check.tcl]

if {![info exists ::env(PDK_ROOT)]} {
    puts "FAIL  PDK_ROOT is not set"
    puts "0 passed, 1 failed"
    exit 1
}
set work [file join $root build tests draws]
file delete -force $work
file mkdir $work
set lib [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
set kit [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
set fh [open [file join $work netlist.spice] w]
foreach cell {rseg ota bias dacstr span pivot refstr vcbuf strongarm} {
    puts $fh ".include \"[file join $root cells $cell.sp]\""
}
puts $fh ".include \"$kit\""
close $fh

# Devices all over the tuner, as the tuner deck names them; the whole deck
# names them under xdut.xtun. The last is the tuner's last block.
set devices {
    m.xdut.xrep.xr3.xmn.msky130_fd_pr__nfet_01v8_lvt
    m.xdut.xrep.xr6.xmp.msky130_fd_pr__nfet_01v8_lvt
    m.xdut.xdec8.msky130_fd_pr__nfet_01v8
}
proc draws {name seed logic kind} {
    global work lib devices
    set dir [file join $work $name]
    file mkdir $dir
    set fh [open [file join $dir header.spice] w]
    puts $fh ".lib $lib tt_mm\n.option seed=$seed\n.temp 27\n.param vdd=1.8 vref=1.2"
    close $fh
    set ::env(SIGNOFF_DIR) $dir
    set ::env(SIGNOFF_HEADER) [file join $dir header.spice]
    set ::env(SIGNOFF_NETLIST) [file join $work netlist.spice]
    set ::env(SIGNOFF_CORNER) tt
    set ::env(SIGNOFF_VDD) 1.8
    if {$kind eq "whole"} {
        set names [lmap d $devices {string map {m.xdut. m.xdut.xtun.} $d}]
    } else {
        set names $devices
    }
    set print [join [lmap d $names {string cat "@" $d {[delvto]}}] " "]
    set text [bench::run [bench::deck $name $logic {} ".param lf_code=64\n.control\ntran 1n 4n\nprint $print\n.endc" $kind]]
    set found {}
    foreach d $names {
        set v ""
        foreach line [split $text \n] {
            if {[string first "@$d\[delvto\] = " $line] == 0} {
                set v [lindex $line end]
            }
        }
        if {![string is double -strict $v]} {
            error "no delvto printed for $d in $name"
        }
        lappend found $v
    }
    return $found
}

if {[catch {
    set live [draws live 4242 live tuner]
    set frozen [draws frozen 4242 frozen whole]
    set other [draws other 4243 frozen whole]
} message]} {
    check "the decks ran" 0 "($message)"
} else {
    check "the tuner's calibration deck and a whole-IP deck of one seed draw alike" [expr {$live eq $frozen}] "(live $live, frozen $frozen)"
    check "another seed draws otherwise" [expr {$live ne $other}] "(both $other)"
    check "the draws are not zero" [expr {[lsearch -real $live 0.0] < 0}] "($live)"
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
