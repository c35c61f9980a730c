* temp_drift: the rcell at a frozen vc over temperature
* The second review's case 1 and design review R7, in their shortest form: one
* rcell segment pair at the filter's common mode. At the corner's own
* temperature, vc is set where a segment has the resistance that calibration
* gives it there (700 kohm / 1.115 = 627.8 kohm at a high-capacitance corner).
* With vc held, the temperature moves to -20 C (run at ss_hot: calibrated hot,
* run cold), and the segment's resistance moves with it. edge_other_hz is the
* edge that follows for a filter that was at 3,400 Hz where it was calibrated.
* A recorded run (make drift), not a row: it shows that the frozen code does
* not hold the edge over temperature.
vg g 0 1.2
vs s 0 0.35
vd d 0 0.36
vd2 d2 0 0.35
xr d s d2 s2 g 0 rseg
.control
dc vg 0.9 1.5 0.002
let r_seg = 0.01 / abs(i(vd))
meas dc vc_cal when r_seg=627.8k fall=1
set vcc = "$&vc_cal"
alter vg dc=$vcc
op
set r_hot = "$&i(vd)"
option temp=-20
op
let drift_pct = 100 * ($r_hot / i(vd) - 1)
let edge_other_hz = 3400 * i(vd) / $r_hot
echo "vc_cal = $vcc"
print drift_pct edge_other_hz
.endc
.end
