ota_loop: loop gain of the filter OTA in closed loop as an integrator (differential and common mode)
* The OTA is the representative integrator of the filter: per side an input
* resistor of 4 rseg segments (gates at vc = 1.165 V, about 2.8 Mohm at tt) from
* a 0.35 V source into the virtual ground, a 15 pF cap_mim_m3_1 from the virtual
* ground to the opposite output, and on each output a second 4-segment resistor
* to a 0.35 V source and the ADC's 2 pF to ground.
* The loop is broken at the OTA outputs by a Middlebrook probe on each side: a
* series voltage source vz* (OTA side o*a, load side o*b) and a shunt current
* source iz* into the OTA side. The OTA is instantiated as ota_core (cell ota
* is ota_core with senp/senn tied to outp/outn), so that its CMFB sense gates
* sit on the load side of the probe and the common-mode loop, which closes
* inside the cell, is broken at the outputs too. Four AC runs inject the
* voltage and then the current, first in antiphase (differential mode) and
* then in phase (common mode); the two return ratios combine to
* T = (Tv Ti - 1) / (Tv + Ti + 2). Each measure starts from a sentinel; if
* one fails, the pm_* figures are not printed and the bench says why.
* Models, temperature and .param vdd come from the caller.

* ---- supply, references, bias (bench sources)
vsup vsup 0 {vdd}
rsup vsup vdda 1
vss  vssa 0 0
vcm  vcm 0 0.35
vsig vsig 0 0.35
vrl  vrl 0 0.35
vc   vc 0 1.165
ib   ibias vssa dc 1u

* ---- the OTA under test (driver side oap/oan, CMFB sense on the load side)
xdut inp inn oap oan obp obn vcm ibias vdda vssa ota_core

* ---- probes at the outputs
vzp obp oap dc 0 ac 0
vzn obn oan dc 0 ac 0
izp vssa oap dc 0 ac 0
izn vssa oan dc 0 ac 0

* ---- integrator network
* input resistors: the positive half into inn, the negative half into inp
xri1 vsig vsig ri1p ri1n vc vssa rseg
xri2 ri1p ri1n ri2p ri2n vc vssa rseg
xri3 ri2p ri2n ri3p ri3n vc vssa rseg
xri4 ri3p ri3n inn inp vc vssa rseg
* integrating capacitors: inn to outp, inp to outn
xcip inn obp sky130_fd_pr__cap_mim_m3_1 w=86.45 l=86.45
xcin inp obn sky130_fd_pr__cap_mim_m3_1 w=86.45 l=86.45
* No DC path closes this integrator's differential mode (in the filter the
* section's other integrator does): the bench is symmetric and runs without
* mismatch, so the operating point sits at the common mode.
* output loads: second resistor of 4 segments to 0.35 V, ADC 2 pF
xro1 obp obn ro1p ro1n vc vssa rseg
xro2 ro1p ro1n ro2p ro2n vc vssa rseg
xro3 ro2p ro2n ro3p ro3n vc vssa rseg
xro4 ro3p ro3n vrl vrl vc vssa rseg
cadcp obp vssa 2p
cadcn obn vssa 2p

.control
set units=degrees
op
let vout_cm = (v(oap)+v(oan))/2
let idd_ua = -1e6*i(vsup)
echo "ota_vout_cm_v = $&vout_cm"
echo "ota_idd_ua = $&idd_ua"

* run 1 and 2: differential mode (p side +1, n side -1)
alter vzp acmag=1
alter vzn acmag=1
alter vzn acphase=180
ac dec 40 10 1g
alter vzp acmag=0
alter vzn acmag=0
alter izp acmag=1
alter izn acmag=1
alter izn acphase=180
ac dec 40 10 1g
* run 3 and 4: common mode (both sides +1)
alter izp acmag=0
alter izn acmag=0
alter izn acphase=0
alter vzp acmag=1
alter vzn acmag=1
alter vzn acphase=0
ac dec 40 10 1g
alter vzp acmag=0
alter vzn acmag=0
alter izp acmag=1
alter izn acmag=1
ac dec 40 10 1g

* differential-mode return ratios
let tv_dm = -(ac1.v(oap)-ac1.v(oan))/(ac1.v(obp)-ac1.v(obn))
let ia_dm = 1 + (ac2.i(vzp)-ac2.i(vzn))/2
let ib_dm = -(ac2.i(vzp)-ac2.i(vzn))/2
let ti_dm = ia_dm/ib_dm
let t_dm = (tv_dm*ti_dm - 1)/(tv_dm + ti_dm + 2)
* common-mode return ratios
let tv_cm = -(ac3.v(oap)+ac3.v(oan))/(ac3.v(obp)+ac3.v(obn))
let ia_cm = 1 + (ac4.i(vzp)+ac4.i(vzn))/2
let ib_cm = -(ac4.i(vzp)+ac4.i(vzn))/2
let ti_cm = ia_cm/ib_cm
let t_cm = (tv_cm*ti_cm - 1)/(tv_cm + ti_cm + 2)
let tdm_db = db(t_dm)
let tcm_db = db(t_cm)
let tdm_ph = ph(t_dm)
let tcm_ph = ph(t_cm)

* a failed measure keeps its old value: start each from a sentinel
let ugf_dm_hz = -1
let ugf_cm_hz = -1
let ph_dm = 999
let ph_cm = 999
let t0_dm_db = -999
let t0_cm_db = -999
meas ac ugf_dm_hz when tdm_db=0 fall=last
meas ac ugf_cm_hz when tcm_db=0 fall=last
meas ac t0_dm_db find tdm_db at=1e3
meas ac t0_cm_db find tcm_db at=1e3
if ugf_dm_hz gt 0
  meas ac ph_dm find tdm_ph at=$&ugf_dm_hz
end
if ugf_cm_hz gt 0
  meas ac ph_cm find tcm_ph at=$&ugf_cm_hz
end
let ok = (ugf_dm_hz gt 0) & (ugf_cm_hz gt 0) & (ph_dm lt 998) & (ph_cm lt 998)
if ok
  * phase margin from the wrapped phase at the crossing
  let pm_dm_deg = ph_dm + 180
  if ph_dm gt 0
    let pm_dm_deg = ph_dm - 180
  end
  let pm_cm_deg = ph_cm + 180
  if ph_cm gt 0
    let pm_cm_deg = ph_cm - 180
  end
  echo "pm_dm_deg = $&pm_dm_deg"
  echo "pm_cm_deg = $&pm_cm_deg"
  echo "ugf_dm_hz = $&ugf_dm_hz"
  echo "ugf_cm_hz = $&ugf_cm_hz"
  echo "t1k_dm_db = $&t0_dm_db"
  echo "t1k_cm_db = $&t0_cm_db"
else
  echo "error: ota_loop: a loop-gain measure failed (no unity crossing or phase)"
end
.endc
.end
