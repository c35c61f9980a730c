* startup: bias start-up on a 10 ms supply ramp and from a DC start (10 us step)
*
* Three copies of bias, each loaded as in Ruftune: every output sinks from a
* diode-connected pfet_01v8_lvt to vdda through an ammeter (vm*), as the
* blocks have it: the OTA and replica lines from the OTA's 4/20 with 21 pF
* across it (cg*: the gates of the OTA's mirrors, 2545 um2 at 8.5 fF/um2), the
* vcbuf line from vcbuf's 8/2 with 1.0 pF (120 um2 of its mirror gates);
* bias_ok drives one sky130_fd_sc_hd__buf_1.
*   ramp copy (r): vdda rises 0 -> {vdd} in 10 ms through 1 ohm, holds to
*     11 ms, falls to 1.3 V by 13 ms (the falling threshold) and rises to
*     {vdd} again by 15 ms.
*   step copy (s): vdda steps 0 -> {vdd} in 10 us through 1 ohm and holds.
*   dead copy (d): vdda at {vdd} from the start, the core held by .ic in its
*     zero-current state (vp at vdda, vn at vssa) and released at t = 0. Only
*     this case needs the start-up circuit: on the ramp and the step the
*     simulator's leakage alone starts a core that has none (checked).
* Steady values: the DC operating point at {vdd} (op), each copy's own
* (they differ by mismatch in a mismatch run), which must be the running
* one (each output above 0.25 uA).
* started = 1 when, at the end of the start (10.8..11 ms for the ramp,
* 0.9..1 ms for the step and the dead copy), every output current is within
* 20 % of its steady value and bias_ok and the kit buffer's output are above
* 0.8 vdda;
* printed for the ramp, the step and the dead copy.
* Also printed: each output current (uA), the supply current (uA, the 7
* outputs included), vdda where bias_ok rose and fell, and the highest
* bias_ok while vdda was between 0.6 V and 1.40 V (it must stay low there;
* below 0.6 V no logic on the supply works), for the ramp and the step.

vr vr 0 dc {vdd} pwl(0 0 10m {vdd} 11m {vdd} 13m 1.3 15m {vdd})
rr vr vddr 1
xr ir1 ir2 ir3 ir4 ir5 ir6 ir7 okr vddr 0 bias
vmr1 vddr lr1 0
xlr1 ir1 ir1 lr1 lr1 sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
cgr1 ir1 lr1 21p
vmr2 vddr lr2 0
xlr2 ir2 ir2 lr2 lr2 sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
cgr2 ir2 lr2 21p
vmr3 vddr lr3 0
xlr3 ir3 ir3 lr3 lr3 sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
cgr3 ir3 lr3 21p
vmr4 vddr lr4 0
xlr4 ir4 ir4 lr4 lr4 sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
cgr4 ir4 lr4 21p
vmr5 vddr lr5 0
xlr5 ir5 ir5 lr5 lr5 sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
cgr5 ir5 lr5 21p
vmr6 vddr lr6 0
xlr6 ir6 ir6 lr6 lr6 sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
cgr6 ir6 lr6 21p
vmr7 vddr lr7 0
xlr7 ir7 ir7 lr7 lr7 sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
cgr7 ir7 lr7 1.0p
xbr okr 0 0 vddr vddr okbr sky130_fd_sc_hd__buf_1
cbr okbr 0 5f

vs vs 0 dc {vdd} pwl(0 0 10u {vdd})
rs vs vdds 1
xs is1 is2 is3 is4 is5 is6 is7 oks vdds 0 bias
vms1 vdds ls1 0
xls1 is1 is1 ls1 ls1 sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
cgs1 is1 ls1 21p
vms2 vdds ls2 0
xls2 is2 is2 ls2 ls2 sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
cgs2 is2 ls2 21p
vms3 vdds ls3 0
xls3 is3 is3 ls3 ls3 sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
cgs3 is3 ls3 21p
vms4 vdds ls4 0
xls4 is4 is4 ls4 ls4 sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
cgs4 is4 ls4 21p
vms5 vdds ls5 0
xls5 is5 is5 ls5 ls5 sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
cgs5 is5 ls5 21p
vms6 vdds ls6 0
xls6 is6 is6 ls6 ls6 sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
cgs6 is6 ls6 21p
vms7 vdds ls7 0
xls7 is7 is7 ls7 ls7 sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
cgs7 is7 ls7 1.0p
xbs oks 0 0 vdds vdds okbs sky130_fd_sc_hd__buf_1
cbs okbs 0 5f

vd vd 0 {vdd}
rd vd vddd 1
xd id1 id2 id3 id4 id5 id6 id7 okd vddd 0 bias
vmd1 vddd ld1 0
xld1 id1 id1 ld1 ld1 sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
cgd1 id1 ld1 21p
vmd2 vddd ld2 0
xld2 id2 id2 ld2 ld2 sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
cgd2 id2 ld2 21p
vmd3 vddd ld3 0
xld3 id3 id3 ld3 ld3 sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
cgd3 id3 ld3 21p
vmd4 vddd ld4 0
xld4 id4 id4 ld4 ld4 sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
cgd4 id4 ld4 21p
vmd5 vddd ld5 0
xld5 id5 id5 ld5 ld5 sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
cgd5 id5 ld5 21p
vmd6 vddd ld6 0
xld6 id6 id6 ld6 ld6 sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
cgd6 id6 ld6 21p
vmd7 vddd ld7 0
xld7 id7 id7 ld7 ld7 sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
cgd7 id7 ld7 1.0p
xbd okd 0 0 vddd vddd okbd sky130_fd_sc_hd__buf_1
cbd okbd 0 5f
* the zero-current state: PMOS gates at vdda, NMOS gates at vssa, released at t = 0
.ic v(xd.vp)={vdd} v(xd.vn)=0

.csparam vdd={vdd}
.control
* ---------------- steady values: the operating point at {vdd}
op
let s1 = i(vmr1)
let s2 = i(vmr2)
let s3 = i(vmr3)
let s4 = i(vmr4)
let s5 = i(vmr5)
let s6 = i(vmr6)
let s7 = i(vmr7)
let u1 = i(vms1)
let u2 = i(vms2)
let u3 = i(vms3)
let u4 = i(vms4)
let u5 = i(vms5)
let u6 = i(vms6)
let u7 = i(vms7)
let w1 = i(vmd1)
let w2 = i(vmd2)
let w3 = i(vmd3)
let w4 = i(vmd4)
let w5 = i(vmd5)
let w6 = i(vmd6)
let w7 = i(vmd7)
let smin = s1
if s2 lt smin
  let smin = s2
end
if s3 lt smin
  let smin = s3
end
if s4 lt smin
  let smin = s4
end
if s5 lt smin
  let smin = s5
end
if s6 lt smin
  let smin = s6
end
if s7 lt smin
  let smin = s7
end
if u1 lt smin
  let smin = u1
end
if u2 lt smin
  let smin = u2
end
if u3 lt smin
  let smin = u3
end
if u4 lt smin
  let smin = u4
end
if u5 lt smin
  let smin = u5
end
if u6 lt smin
  let smin = u6
end
if u7 lt smin
  let smin = u7
end
if w1 lt smin
  let smin = w1
end
if w2 lt smin
  let smin = w2
end
if w3 lt smin
  let smin = w3
end
if w4 lt smin
  let smin = w4
end
if w5 lt smin
  let smin = w5
end
if w6 lt smin
  let smin = w6
end
if w7 lt smin
  let smin = w7
end
let i_steady_min_ua = smin*1e6
print i_steady_min_ua

* ---------------- the 10 ms ramp
tran 5u 15m 0 10u
meas tran er1 avg i(vmr1) from=10.8m to=11m
meas tran er2 avg i(vmr2) from=10.8m to=11m
meas tran er3 avg i(vmr3) from=10.8m to=11m
meas tran er4 avg i(vmr4) from=10.8m to=11m
meas tran er5 avg i(vmr5) from=10.8m to=11m
meas tran er6 avg i(vmr6) from=10.8m to=11m
meas tran er7 avg i(vmr7) from=10.8m to=11m
meas tran eokr avg v(okr) from=10.8m to=11m
meas tran eokbr avg v(okbr) from=10.8m to=11m
meas tran eiddr avg i(vr) from=10.8m to=11m
let hv = vdd/2
meas tran vdda_ok_rise find v(vddr) when v(okr)=hv rise=1
meas tran vdda_ok_fall find v(vddr) when v(okr)=hv fall=1 from=11m
meas tran vdda_ok_rise2 find v(vddr) when v(okr)=hv rise=1 from=13m
let ta = 0.6/vdd*10m
let tb = 1.40/vdd*10m
meas tran ok_low_max max v(okr) from=$&ta to=$&tb
let ok = 1
if abs(er1/op1.s1 - 1) gt 0.2
  let ok = 0
end
if abs(er2/op1.s2 - 1) gt 0.2
  let ok = 0
end
if abs(er3/op1.s3 - 1) gt 0.2
  let ok = 0
end
if abs(er4/op1.s4 - 1) gt 0.2
  let ok = 0
end
if abs(er5/op1.s5 - 1) gt 0.2
  let ok = 0
end
if abs(er6/op1.s6 - 1) gt 0.2
  let ok = 0
end
if abs(er7/op1.s7 - 1) gt 0.2
  let ok = 0
end
if op1.smin lt 0.25u
  let ok = 0
end
if eokr lt 0.8*vdd
  let ok = 0
end
if eokbr lt 0.8*vdd
  let ok = 0
end
echo "ramp: 0 -> vdd in 10 ms"
let i_ota1_ua = er1*1e6
let i_ota2_ua = er2*1e6
let i_ota3_ua = er3*1e6
let i_ota4_ua = er4*1e6
let i_ota5_ua = er5*1e6
let i_rep_ua = er6*1e6
let i_vcb_ua = er7*1e6
let idd_ua = -eiddr*1e6
print i_ota1_ua i_ota2_ua i_ota3_ua i_ota4_ua i_ota5_ua i_rep_ua i_vcb_ua idd_ua
let started = ok
print started

* ---------------- the DC start (10 us step)
tran 20n 1m 0 1u
meas tran es1 avg i(vms1) from=0.9m to=1m
meas tran es2 avg i(vms2) from=0.9m to=1m
meas tran es3 avg i(vms3) from=0.9m to=1m
meas tran es4 avg i(vms4) from=0.9m to=1m
meas tran es5 avg i(vms5) from=0.9m to=1m
meas tran es6 avg i(vms6) from=0.9m to=1m
meas tran es7 avg i(vms7) from=0.9m to=1m
meas tran eoks avg v(oks) from=0.9m to=1m
meas tran eokbs avg v(okbs) from=0.9m to=1m
meas tran eidds avg i(vs) from=0.9m to=1m
let hv = vdd/2
meas tran t_ok_step when v(oks)=hv rise=1
meas tran vdda_ok_step find v(vdds) when v(oks)=hv rise=1
let tc = 0.6/vdd*10u
let td = 1.40/vdd*10u
meas tran ok_low_max max v(oks) from=$&tc to=$&td
let ok = 1
if abs(es1/op1.u1 - 1) gt 0.2
  let ok = 0
end
if abs(es2/op1.u2 - 1) gt 0.2
  let ok = 0
end
if abs(es3/op1.u3 - 1) gt 0.2
  let ok = 0
end
if abs(es4/op1.u4 - 1) gt 0.2
  let ok = 0
end
if abs(es5/op1.u5 - 1) gt 0.2
  let ok = 0
end
if abs(es6/op1.u6 - 1) gt 0.2
  let ok = 0
end
if abs(es7/op1.u7 - 1) gt 0.2
  let ok = 0
end
if op1.smin lt 0.25u
  let ok = 0
end
if eoks lt 0.8*vdd
  let ok = 0
end
if eokbs lt 0.8*vdd
  let ok = 0
end
echo "DC start: 0 -> vdd in 10 us"
let i_ota1_ua = es1*1e6
let i_ota2_ua = es2*1e6
let i_ota3_ua = es3*1e6
let i_ota4_ua = es4*1e6
let i_ota5_ua = es5*1e6
let i_rep_ua = es6*1e6
let i_vcb_ua = es7*1e6
let idd_ua = -eidds*1e6
print i_ota1_ua i_ota2_ua i_ota3_ua i_ota4_ua i_ota5_ua i_rep_ua i_vcb_ua idd_ua
let started = ok
print started

* ---------------- from the zero-current state at full supply (same run)
meas tran ed1 avg i(vmd1) from=0.9m to=1m
meas tran ed2 avg i(vmd2) from=0.9m to=1m
meas tran ed3 avg i(vmd3) from=0.9m to=1m
meas tran ed4 avg i(vmd4) from=0.9m to=1m
meas tran ed5 avg i(vmd5) from=0.9m to=1m
meas tran ed6 avg i(vmd6) from=0.9m to=1m
meas tran ed7 avg i(vmd7) from=0.9m to=1m
meas tran eokd avg v(okd) from=0.9m to=1m
meas tran eokbd avg v(okbd) from=0.9m to=1m
meas tran id_dead find i(vmd1) at=0
let ok = 1
if abs(ed1/op1.w1 - 1) gt 0.2
  let ok = 0
end
if abs(ed2/op1.w2 - 1) gt 0.2
  let ok = 0
end
if abs(ed3/op1.w3 - 1) gt 0.2
  let ok = 0
end
if abs(ed4/op1.w4 - 1) gt 0.2
  let ok = 0
end
if abs(ed5/op1.w5 - 1) gt 0.2
  let ok = 0
end
if abs(ed6/op1.w6 - 1) gt 0.2
  let ok = 0
end
if abs(ed7/op1.w7 - 1) gt 0.2
  let ok = 0
end
if op1.smin lt 0.25u
  let ok = 0
end
if eokd lt 0.8*vdd
  let ok = 0
end
if eokbd lt 0.8*vdd
  let ok = 0
end
echo "held supply, core released from the zero-current state"
let i_dead_na = id_dead*1e9
print i_dead_na
let started = ok
print started
.endc
