* dac: the string DAC's half step (second review, case 2). The search runs at
* mid-steps (lower half unit shorted), the frozen code half a step up (upper
* half unit shorted); the string's current never changes. Prints, at codes 8,
* 64 and 119 (the planned range with 8 codes to spare), the rise at freeze in
* LSBs (half_step_lsb), and the LSB itself in mV at the DAC (dac_lsb_mv).
* Gates from {vdd} as the kit's inverters drive them; vref through its 1 kohm.
.param c=64 h=0
.func bit(c,i) {floor(c/2**i) - 2*floor(c/2**(i+1))}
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
xd vref g0 g1 g2 g3 g4 g5 g6 g0b g1b g2b g3b g4b g5b g6b half halfb out 0 dacstr
cload out 0 0.2p
.control
alterparam c=0
alterparam h=0
reset
op
set lo = "$&v(out)"
alterparam c=127
reset
op
let dac_lsb_mv = 1000 * (v(out) - $lo) / 127
print dac_lsb_mv
set lsb = "$&dac_lsb_mv"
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
.endc
.end
