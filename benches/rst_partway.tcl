# rst_partway: rst_n released before the supply is up (design review R5).
# Three calibrations of one draw: at the corner's supply (the reference),
# at 1.52 V held (just above bias_ok's rising threshold, 1.46..1.50 V, where
# a calibration on a slow ramp runs), and on a 100 us ramp from 0 V with
# rst_n released at 30 us, a third of the way up, and the clock running from
# the start (the logic must wait for bias_ok). Figures: code_steady,
# code_lowv, code_ramp, and the two codes' distance from the steady one
# (dcode_lowv, dcode_ramp; the review asks for at most 1).
source [file join [file dirname [file dirname [file normalize [info script]]]] scripts bench.tcl]

set steady [dict get [bench::calibrate] code]
bench::figure code_steady $steady

set lowv [dict get [bench::calibrate {vdd 1.52} {} cal_lowv] code]
bench::figure code_lowv $lowv
bench::figure dcode_lowv [expr {abs($lowv - $steady)}]

set ramp 100e-6
set stim [dict create supply "pwl(0 0 $ramp {vdd})" release 30e-6 from $ramp]
set result [bench::calibrate {} $stim cal_ramp]
if {[dict get $result err]} {
    error "rst_partway: cal_err rose on the ramp"
}
bench::figure code_ramp [dict get $result code]
bench::figure dcode_ramp [expr {abs([dict get $result code] - $steady)}]
