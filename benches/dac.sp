* dac: the vc DAC (dacstr, fed by span, held at the pivot by pivot) at DC
* At the corner's own temperature: the LSB in mV at the DAC (dac_lsb_mv); the
* rise at freeze in LSBs at codes 8, 64 and 119 (half_step_lsb), the search
* running at mid-steps and the frozen code half a step up; the pivot
* extrapolated from codes 0 and 127 (pivot_mv), V(0) - (V(127) - V(0)) 15 / 223.2.
* Then at 27, -20 and 85 C, at the corner's process, supply and passives: the
* span above 0.485 V at frozen code 64 against its value at 27 C, as the error
* from (T / 300.15 K)^1.2 in % (span_err_cold_pct, span_err_hot_pct).
* Gates from {vdd} as the kit's inverters drive them; vref through its 1 kohm.
.param c=64 h=0
.func bit(c,i) {floor(c/2**i) - 2*floor(c/2**(i+1))}
vsup vdda 0 {vdd}
vref vref_s 0 {vref}
rref vref_s vref 1k
v0 g0 0 {vdd*bit(c,0)}
v1 g1 0 {vdd*bit(c,1)}
v2 g2 0 {vdd*bit(c,2)}
v3 g3 0 {vdd*bit(c,3)}
v4 g4 0 {vdd*bit(c,4)}
v5 g5 0 {vdd*bit(c,5)}
v6 g6 0 {vdd*bit(c,6)}
v0b g0b 0 {vdd-vdd*bit(c,0)}
v1b g1b 0 {vdd-vdd*bit(c,1)}
v2b g2b 0 {vdd-vdd*bit(c,2)}
v3b g3b 0 {vdd-vdd*bit(c,3)}
v4b g4b 0 {vdd-vdd*bit(c,4)}
v5b g5b 0 {vdd-vdd*bit(c,5)}
v6b g6b 0 {vdd-vdd*bit(c,6)}
vh half 0 {vdd*h}
vhb halfb 0 {vdd-vdd*h}
xs top vdda 0 span
xp p vref vdda 0 pivot
xd top p g0 g1 g2 g3 g4 g5 g6 g0b g1b g2b g3b g4b g5b g6b half halfb out 0 dacstr
cload out 0 0.2p
.control
* codes 0 and 127, frozen
alterparam c=0
alterparam h=0
reset
op
set lo = "$&v(out)"
alterparam c=127
reset
op
set hi = "$&v(out)"
let dac_lsb_mv = 1000 * ($hi - $lo) / 127
let pivot_mv = 1000 * ($lo - ($hi - $lo) * 15 / 223.2)
let idd_ua = -1e6 * i(vsup)
let iref_ua = -1e6 * i(vref)
print dac_lsb_mv pivot_mv idd_ua iref_ua
set lsb = "$&dac_lsb_mv"

* half step
foreach code 8 64 119
  alterparam c=$code
  alterparam h=0
  reset
  op
  set fz = "$&v(out)"
  alterparam h=1
  reset
  op
  let half_step_lsb = 1000 * ($fz - v(out)) / $lsb
  print half_step_lsb
end

* span ratio at code 64, frozen
alterparam c=64
alterparam h=0
reset
option temp=27
op
set s27 = "$&v(out)"
option temp=-20
op
let span_err_cold_pct = 100 * ((v(out) - 0.485) / ($s27 - 0.485) / (253.15 / 300.15)^1.2 - 1)
print span_err_cold_pct
option temp=85
op
let span_err_hot_pct = 100 * ((v(out) - 0.485) / ($s27 - 0.485) / (358.15 / 300.15)^1.2 - 1)
print span_err_hot_pct
.endc
.end
