# The rounding script's response (scripts/synth.py) against the ideal, with the
# project's own measurements: tclsh scripts/synth_meas.tcl RESPONSE
source [file join [file dirname [file normalize [info script]]] meas.tcl]
set rows [meas::read_table [lindex $argv 0] 3]
foreach {name col} {rounded 1 ideal 2} {
    set resp {}
    foreach row $rows {
        lappend resp [list [lindex $row 0] [lindex $row $col]]
    }
    set e [meas::edge $resp]
    puts [format "%-8s edge %7.1f Hz  ripple %.3f dB  least stop loss %.2f dB  1 kHz %.3f dB" \
        $name $e [meas::ripple $resp $e] [meas::stop_loss $resp 4800 100000] [meas::gain_at $resp 1000]]
}
