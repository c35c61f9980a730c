* vcbuf_loop: Vc buffer stability (Tian) at 5, 25, 60 pF and vin 0.5 / 0.725 V, and its settling
*
* Six copies of vcbuf, each in its own closed loop (gain 2) with its load: vin
* from 100 kohm and 0.5 pF, ibias sunk by a 1 uA source as the bias block
* does. The DAC string's own source resistance is 0.1..1.5 Mohm, rising with
* the code; bench vcbuf_loop_ip judges the loop with the string itself and
* the rcell gates, in the whole IP. The load here is a plain capacitor for
* the rcell gates (the lead's estimate 25 pF, the design range 5..60 pF).
*
* Loop gain: Tian's method, with the break in the first segment of the gain
* divider's top leg (xrt1, between vout and t1 inside the cell): the divider
* and its lead capacitor both hang on t1, so all of the loop passes through
* it. A series source e in that segment (resistance R, no shunt part: its
* parasitics sit at its ends) is the same as a current e/R from vout into t1;
* so the two Tian runs are:
*   run 1 (voltage injection): e = 1, i.e. ie_k = 1/R from vout to t1;
*          the probe node is at v(t1) - 1, the probe current is -(v(vout) - v(t1) + 1)/R
*   run 2 (current injection): 1 A into t1;
*          the probe node is at v(t1), the probe current is -((v(vout) - v(t1))/R + 1)
*   T = -1 / (1 - 1 / (2 (I1 V2 - V1 I2) - V1 - I2))
* R is read from the operating point, so the break is exact at any corner.
* pm_deg = 180 + phase(T) at the first |T| = 1, or the least 180 + phase(T)
* anywhere |T| >= 1 if that is lower (a later crossing, e.g. a resonance
* at light load, counts), printed for each of the six cases.
*
* Settling: three more copies (5, 25, 60 pF) step vin by the search's largest
* step (0.1125 V at the DAC, 0.225 V at vc) and by 1 LSB (1.758 mV, 3.52 mV
* at vc), at the middle and both ends of the range, with 10 ns edges, and
* come back to mid-range from a trial code above the range (0.80 V at the
* DAC, more than the buffer gives at 1.62 V). Each step gets 4 us; the
* settling time is the last time |vout - final| > 0.9 mV (1/4 LSB at vc)
* after the step, final being the mean of the last 0.2 us of the window.
* Printed as settle_ns_<load>_<step> in ns.
*
* Start: one more copy (25 pF) has a supply and ibias of its own that step up
* from zero at 10 ns in 1 us, with vin at mid-range from the start.
* start_ns is the last time |vout - final| > 0.9 mV, final being the mean of
* 9.8..10 us: the whole IP's decks find their operating point by a
* pseudo-transient of about 10 us, which a slow bias line inside vcbuf would
* leave unsettled.

vsup vsup 0 {vdd}
rsup vsup vdda 1
cdec vdda 0 100p

* ---- stability cases: k = 1..6 : (5p, 0.5) (25p, 0.5) (60p, 0.5) (5p, 0.725) (25p, 0.725) (60p, 0.725)
vlo dlo 0 0.5
vhi dhi 0 0.725
ib1 ibias1 0 1u
rs1 dlo vin1 100k
cs1 vin1 0 0.5p
x1 vin1 vc1 ibias1 vdda 0 vcbuf
cl1 vc1 0 5p
ie1 vc1 x1.t1 dc 0 ac 0
ii1 0 x1.t1 dc 0 ac 0
ib2 ibias2 0 1u
rs2 dlo vin2 100k
cs2 vin2 0 0.5p
x2 vin2 vc2 ibias2 vdda 0 vcbuf
cl2 vc2 0 25p
ie2 vc2 x2.t1 dc 0 ac 0
ii2 0 x2.t1 dc 0 ac 0
ib3 ibias3 0 1u
rs3 dlo vin3 100k
cs3 vin3 0 0.5p
x3 vin3 vc3 ibias3 vdda 0 vcbuf
cl3 vc3 0 60p
ie3 vc3 x3.t1 dc 0 ac 0
ii3 0 x3.t1 dc 0 ac 0
ib4 ibias4 0 1u
rs4 dhi vin4 100k
cs4 vin4 0 0.5p
x4 vin4 vc4 ibias4 vdda 0 vcbuf
cl4 vc4 0 5p
ie4 vc4 x4.t1 dc 0 ac 0
ii4 0 x4.t1 dc 0 ac 0
* case 5 has a supply of its own, to read the cell's current at the top of its range
vsup5 vsup5 0 {vdd}
rsup5 vsup5 vdda5 1
cdec5 vdda5 0 100p
ib5 ibias5 0 1u
rs5 dhi vin5 100k
cs5 vin5 0 0.5p
x5 vin5 vc5 ibias5 vdda5 0 vcbuf
cl5 vc5 0 25p
ie5 vc5 x5.t1 dc 0 ac 0
ii5 0 x5.t1 dc 0 ac 0
ib6 ibias6 0 1u
rs6 dhi vin6 100k
cs6 vin6 0 0.5p
x6 vin6 vc6 ibias6 vdda 0 vcbuf
cl6 vc6 0 60p
ie6 vc6 x6.t1 dc 0 ac 0
ii6 0 x6.t1 dc 0 ac 0

* ---- settling cases: one DAC waveform into three loads
* 0: mid (0.6125); 10u: up large to the top (0.725); 14u: down large (0.6125);
* 18u: down large to the bottom (0.5); 22u: up large (0.6125); 26u: up 1 LSB;
* 30u: down 1 LSB; 34u: to the top (not judged); 38u: down 1 LSB; 42u: up 1 LSB;
* 46u: above the range (0.80 V, not judged); 50u: back to mid; end 54u.
vstep dstep 0 pwl(0 0.6125 10u 0.6125 10.01u 0.725 14u 0.725 14.01u 0.6125 18u 0.6125 18.01u 0.5
+ 22u 0.5 22.01u 0.6125 26u 0.6125 26.01u 0.614258 30u 0.614258 30.01u 0.6125 34u 0.6125 34.01u 0.725
+ 38u 0.725 38.01u 0.723242 42u 0.723242 42.01u 0.725 46u 0.725 46.01u 0.80 50u 0.80 50.01u 0.6125 54u 0.6125)
ib7 ibias7 0 1u
rs7 dstep vin7 100k
cs7 vin7 0 0.5p
x7 vin7 vs5 ibias7 vdda 0 vcbuf
cl7 vs5 0 5p
ib8 ibias8 0 1u
rs8 dstep vin8 100k
cs8 vin8 0 0.5p
x8 vin8 vs25 ibias8 vdda 0 vcbuf
cl8 vs25 0 25p
ib9 ibias9 0 1u
rs9 dstep vin9 100k
cs9 vin9 0 0.5p
x9 vin9 vs60 ibias9 vdda 0 vcbuf
cl9 vs60 0 60p

* ---- start case
vsup10 vsup10 0 pwl(0 0 10n 0 1.01u {vdd})
rsup10 vsup10 vdda10 1
ib10 ibias10 0 pwl(0 0 10n 0 1.01u 1u)
rs10 dstep vin10 100k
cs10 vin10 0 0.5p
x10 vin10 vst ibias10 vdda10 0 vcbuf
cl10 vst 0 25p

.control
* ---------------- stability
op
let g1 = 1/((v(vc1)-v(x1.t1))/@r.x1.xrt1.rbody[i])
let g2 = 1/((v(vc2)-v(x2.t1))/@r.x2.xrt1.rbody[i])
let g3 = 1/((v(vc3)-v(x3.t1))/@r.x3.xrt1.rbody[i])
let g4 = 1/((v(vc4)-v(x4.t1))/@r.x4.xrt1.rbody[i])
let g5 = 1/((v(vc5)-v(x5.t1))/@r.x5.xrt1.rbody[i])
let g6 = 1/((v(vc6)-v(x6.t1))/@r.x6.xrt1.rbody[i])
let vc_lo = v(vc2)
let vc_hi = v(vc5)
print vc_lo vc_hi
* the cell's supply current, its ibias (sunk by the bench) included
let idd_ua = -i(vsup5)*1e6
print idd_ua
alter ie1 acmag = $&g1
alter ie2 acmag = $&g2
alter ie3 acmag = $&g3
alter ie4 acmag = $&g4
alter ie5 acmag = $&g5
alter ie6 acmag = $&g6
ac dec 50 10 1g
let v11 = v(x1.t1) - 1
let v12 = v(x2.t1) - 1
let v13 = v(x3.t1) - 1
let v14 = v(x4.t1) - 1
let v15 = v(x5.t1) - 1
let v16 = v(x6.t1) - 1
let i11 = -(v(vc1) - v(x1.t1) + 1)*op1.g1
let i12 = -(v(vc2) - v(x2.t1) + 1)*op1.g2
let i13 = -(v(vc3) - v(x3.t1) + 1)*op1.g3
let i14 = -(v(vc4) - v(x4.t1) + 1)*op1.g4
let i15 = -(v(vc5) - v(x5.t1) + 1)*op1.g5
let i16 = -(v(vc6) - v(x6.t1) + 1)*op1.g6
alter ie1 acmag = 0
alter ie2 acmag = 0
alter ie3 acmag = 0
alter ie4 acmag = 0
alter ie5 acmag = 0
alter ie6 acmag = 0
alter ii1 acmag = 1
alter ii2 acmag = 1
alter ii3 acmag = 1
alter ii4 acmag = 1
alter ii5 acmag = 1
alter ii6 acmag = 1
ac dec 50 10 1g
let t1 = -1/(1-1/(2*(ac1.i11*v(x1.t1)-ac1.v11*(-((v(vc1)-v(x1.t1))*op1.g1+1)))-ac1.v11+((v(vc1)-v(x1.t1))*op1.g1+1)))
let t2 = -1/(1-1/(2*(ac1.i12*v(x2.t1)-ac1.v12*(-((v(vc2)-v(x2.t1))*op1.g2+1)))-ac1.v12+((v(vc2)-v(x2.t1))*op1.g2+1)))
let t3 = -1/(1-1/(2*(ac1.i13*v(x3.t1)-ac1.v13*(-((v(vc3)-v(x3.t1))*op1.g3+1)))-ac1.v13+((v(vc3)-v(x3.t1))*op1.g3+1)))
let t4 = -1/(1-1/(2*(ac1.i14*v(x4.t1)-ac1.v14*(-((v(vc4)-v(x4.t1))*op1.g4+1)))-ac1.v14+((v(vc4)-v(x4.t1))*op1.g4+1)))
let t5 = -1/(1-1/(2*(ac1.i15*v(x5.t1)-ac1.v15*(-((v(vc5)-v(x5.t1))*op1.g5+1)))-ac1.v15+((v(vc5)-v(x5.t1))*op1.g5+1)))
let t6 = -1/(1-1/(2*(ac1.i16*v(x6.t1)-ac1.v16*(-((v(vc6)-v(x6.t1))*op1.g6+1)))-ac1.v16+((v(vc6)-v(x6.t1))*op1.g6+1)))
let m1 = db(t1)
let m2 = db(t2)
let m3 = db(t3)
let m4 = db(t4)
let m5 = db(t5)
let m6 = db(t6)
let p1 = 180 + 180/pi*cph(t1)
let p2 = 180 + 180/pi*cph(t2)
let p3 = 180 + 180/pi*cph(t3)
let p4 = 180 + 180/pi*cph(t4)
let p5 = 180 + 180/pi*cph(t5)
let p6 = 180 + 180/pi*cph(t6)
meas ac a0_1 find m1 at=10
meas ac a0_6 find m6 at=10
meas ac fc1 when m1=0 fall=1
meas ac fc2 when m2=0 fall=1
meas ac fc3 when m3=0 fall=1
meas ac fc4 when m4=0 fall=1
meas ac fc5 when m5=0 fall=1
meas ac fc6 when m6=0 fall=1
meas ac pm1 find p1 at=fc1
let q1 = p1 + 1e4*(m1 lt 0)
let pw1 = vecmin(q1)
meas ac pm2 find p2 at=fc2
let q2 = p2 + 1e4*(m2 lt 0)
let pw2 = vecmin(q2)
meas ac pm3 find p3 at=fc3
let q3 = p3 + 1e4*(m3 lt 0)
let pw3 = vecmin(q3)
meas ac pm4 find p4 at=fc4
let q4 = p4 + 1e4*(m4 lt 0)
let pw4 = vecmin(q4)
meas ac pm5 find p5 at=fc5
let q5 = p5 + 1e4*(m5 lt 0)
let pw5 = vecmin(q5)
meas ac pm6 find p6 at=fc6
let q6 = p6 + 1e4*(m6 lt 0)
let pw6 = vecmin(q6)
echo "case 5 pF, vin 0.5 V"
let pm_deg = pm1
if pw1 lt pm1
  let pm_deg = pw1
end
print pm_deg
echo "case 25 pF, vin 0.5 V"
let pm_deg = pm2
if pw2 lt pm2
  let pm_deg = pw2
end
print pm_deg
echo "case 60 pF, vin 0.5 V"
let pm_deg = pm3
if pw3 lt pm3
  let pm_deg = pw3
end
print pm_deg
echo "case 5 pF, vin 0.725 V"
let pm_deg = pm4
if pw4 lt pm4
  let pm_deg = pw4
end
print pm_deg
echo "case 25 pF, vin 0.725 V"
let pm_deg = pm5
if pw5 lt pm5
  let pm_deg = pw5
end
print pm_deg
echo "case 60 pF, vin 0.725 V"
let pm_deg = pm6
if pw6 lt pm6
  let pm_deg = pw6
end
print pm_deg

* ---------------- settling
tran 2n 54u 0 5n
meas tran f_start avg v(vst) from=9.8u to=10u
let e_start = abs(v(vst) - f_start)
meas tran t_start when e_start=0.9m cross=last from=0 to=10u
let start_ns = t_start*1e9
print start_ns
meas tran f_5p_large_up_top avg v(vs5) from=13.8u to=14u
let e_5p_large_up_top = abs(v(vs5) - f_5p_large_up_top)
meas tran t_5p_large_up_top when e_5p_large_up_top=0.9m cross=last from=10u to=14u
let settle_ns_5p_large_up_top = (t_5p_large_up_top - 10u)*1e9
print settle_ns_5p_large_up_top
meas tran f_5p_large_down_mid avg v(vs5) from=17.8u to=18u
let e_5p_large_down_mid = abs(v(vs5) - f_5p_large_down_mid)
meas tran t_5p_large_down_mid when e_5p_large_down_mid=0.9m cross=last from=14u to=18u
let settle_ns_5p_large_down_mid = (t_5p_large_down_mid - 14u)*1e9
print settle_ns_5p_large_down_mid
meas tran f_5p_large_down_bottom avg v(vs5) from=21.8u to=22u
let e_5p_large_down_bottom = abs(v(vs5) - f_5p_large_down_bottom)
meas tran t_5p_large_down_bottom when e_5p_large_down_bottom=0.9m cross=last from=18u to=22u
let settle_ns_5p_large_down_bottom = (t_5p_large_down_bottom - 18u)*1e9
print settle_ns_5p_large_down_bottom
meas tran f_5p_large_up_mid avg v(vs5) from=25.8u to=26u
let e_5p_large_up_mid = abs(v(vs5) - f_5p_large_up_mid)
meas tran t_5p_large_up_mid when e_5p_large_up_mid=0.9m cross=last from=22u to=26u
let settle_ns_5p_large_up_mid = (t_5p_large_up_mid - 22u)*1e9
print settle_ns_5p_large_up_mid
meas tran f_5p_lsb_up_mid avg v(vs5) from=29.8u to=30u
let e_5p_lsb_up_mid = abs(v(vs5) - f_5p_lsb_up_mid)
meas tran t_5p_lsb_up_mid when e_5p_lsb_up_mid=0.9m cross=last from=26u to=30u
let settle_ns_5p_lsb_up_mid = (t_5p_lsb_up_mid - 26u)*1e9
print settle_ns_5p_lsb_up_mid
meas tran f_5p_lsb_down_mid avg v(vs5) from=33.8u to=34u
let e_5p_lsb_down_mid = abs(v(vs5) - f_5p_lsb_down_mid)
meas tran t_5p_lsb_down_mid when e_5p_lsb_down_mid=0.9m cross=last from=30u to=34u
let settle_ns_5p_lsb_down_mid = (t_5p_lsb_down_mid - 30u)*1e9
print settle_ns_5p_lsb_down_mid
meas tran f_5p_lsb_down_top avg v(vs5) from=41.8u to=42u
let e_5p_lsb_down_top = abs(v(vs5) - f_5p_lsb_down_top)
meas tran t_5p_lsb_down_top when e_5p_lsb_down_top=0.9m cross=last from=38u to=42u
let settle_ns_5p_lsb_down_top = (t_5p_lsb_down_top - 38u)*1e9
print settle_ns_5p_lsb_down_top
meas tran f_5p_lsb_up_top avg v(vs5) from=45.8u to=46u
let e_5p_lsb_up_top = abs(v(vs5) - f_5p_lsb_up_top)
meas tran t_5p_lsb_up_top when e_5p_lsb_up_top=0.9m cross=last from=42u to=46u
let settle_ns_5p_lsb_up_top = (t_5p_lsb_up_top - 42u)*1e9
print settle_ns_5p_lsb_up_top
meas tran f_5p_recover_mid avg v(vs5) from=53.8u to=54u
let e_5p_recover_mid = abs(v(vs5) - f_5p_recover_mid)
meas tran t_5p_recover_mid when e_5p_recover_mid=0.9m cross=last from=50u to=54u
let settle_ns_5p_recover_mid = (t_5p_recover_mid - 50u)*1e9
print settle_ns_5p_recover_mid
meas tran f_25p_large_up_top avg v(vs25) from=13.8u to=14u
let e_25p_large_up_top = abs(v(vs25) - f_25p_large_up_top)
meas tran t_25p_large_up_top when e_25p_large_up_top=0.9m cross=last from=10u to=14u
let settle_ns_25p_large_up_top = (t_25p_large_up_top - 10u)*1e9
print settle_ns_25p_large_up_top
meas tran f_25p_large_down_mid avg v(vs25) from=17.8u to=18u
let e_25p_large_down_mid = abs(v(vs25) - f_25p_large_down_mid)
meas tran t_25p_large_down_mid when e_25p_large_down_mid=0.9m cross=last from=14u to=18u
let settle_ns_25p_large_down_mid = (t_25p_large_down_mid - 14u)*1e9
print settle_ns_25p_large_down_mid
meas tran f_25p_large_down_bottom avg v(vs25) from=21.8u to=22u
let e_25p_large_down_bottom = abs(v(vs25) - f_25p_large_down_bottom)
meas tran t_25p_large_down_bottom when e_25p_large_down_bottom=0.9m cross=last from=18u to=22u
let settle_ns_25p_large_down_bottom = (t_25p_large_down_bottom - 18u)*1e9
print settle_ns_25p_large_down_bottom
meas tran f_25p_large_up_mid avg v(vs25) from=25.8u to=26u
let e_25p_large_up_mid = abs(v(vs25) - f_25p_large_up_mid)
meas tran t_25p_large_up_mid when e_25p_large_up_mid=0.9m cross=last from=22u to=26u
let settle_ns_25p_large_up_mid = (t_25p_large_up_mid - 22u)*1e9
print settle_ns_25p_large_up_mid
meas tran f_25p_lsb_up_mid avg v(vs25) from=29.8u to=30u
let e_25p_lsb_up_mid = abs(v(vs25) - f_25p_lsb_up_mid)
meas tran t_25p_lsb_up_mid when e_25p_lsb_up_mid=0.9m cross=last from=26u to=30u
let settle_ns_25p_lsb_up_mid = (t_25p_lsb_up_mid - 26u)*1e9
print settle_ns_25p_lsb_up_mid
meas tran f_25p_lsb_down_mid avg v(vs25) from=33.8u to=34u
let e_25p_lsb_down_mid = abs(v(vs25) - f_25p_lsb_down_mid)
meas tran t_25p_lsb_down_mid when e_25p_lsb_down_mid=0.9m cross=last from=30u to=34u
let settle_ns_25p_lsb_down_mid = (t_25p_lsb_down_mid - 30u)*1e9
print settle_ns_25p_lsb_down_mid
meas tran f_25p_lsb_down_top avg v(vs25) from=41.8u to=42u
let e_25p_lsb_down_top = abs(v(vs25) - f_25p_lsb_down_top)
meas tran t_25p_lsb_down_top when e_25p_lsb_down_top=0.9m cross=last from=38u to=42u
let settle_ns_25p_lsb_down_top = (t_25p_lsb_down_top - 38u)*1e9
print settle_ns_25p_lsb_down_top
meas tran f_25p_lsb_up_top avg v(vs25) from=45.8u to=46u
let e_25p_lsb_up_top = abs(v(vs25) - f_25p_lsb_up_top)
meas tran t_25p_lsb_up_top when e_25p_lsb_up_top=0.9m cross=last from=42u to=46u
let settle_ns_25p_lsb_up_top = (t_25p_lsb_up_top - 42u)*1e9
print settle_ns_25p_lsb_up_top
meas tran f_25p_recover_mid avg v(vs25) from=53.8u to=54u
let e_25p_recover_mid = abs(v(vs25) - f_25p_recover_mid)
meas tran t_25p_recover_mid when e_25p_recover_mid=0.9m cross=last from=50u to=54u
let settle_ns_25p_recover_mid = (t_25p_recover_mid - 50u)*1e9
print settle_ns_25p_recover_mid
meas tran f_60p_large_up_top avg v(vs60) from=13.8u to=14u
let e_60p_large_up_top = abs(v(vs60) - f_60p_large_up_top)
meas tran t_60p_large_up_top when e_60p_large_up_top=0.9m cross=last from=10u to=14u
let settle_ns_60p_large_up_top = (t_60p_large_up_top - 10u)*1e9
print settle_ns_60p_large_up_top
meas tran f_60p_large_down_mid avg v(vs60) from=17.8u to=18u
let e_60p_large_down_mid = abs(v(vs60) - f_60p_large_down_mid)
meas tran t_60p_large_down_mid when e_60p_large_down_mid=0.9m cross=last from=14u to=18u
let settle_ns_60p_large_down_mid = (t_60p_large_down_mid - 14u)*1e9
print settle_ns_60p_large_down_mid
meas tran f_60p_large_down_bottom avg v(vs60) from=21.8u to=22u
let e_60p_large_down_bottom = abs(v(vs60) - f_60p_large_down_bottom)
meas tran t_60p_large_down_bottom when e_60p_large_down_bottom=0.9m cross=last from=18u to=22u
let settle_ns_60p_large_down_bottom = (t_60p_large_down_bottom - 18u)*1e9
print settle_ns_60p_large_down_bottom
meas tran f_60p_large_up_mid avg v(vs60) from=25.8u to=26u
let e_60p_large_up_mid = abs(v(vs60) - f_60p_large_up_mid)
meas tran t_60p_large_up_mid when e_60p_large_up_mid=0.9m cross=last from=22u to=26u
let settle_ns_60p_large_up_mid = (t_60p_large_up_mid - 22u)*1e9
print settle_ns_60p_large_up_mid
meas tran f_60p_lsb_up_mid avg v(vs60) from=29.8u to=30u
let e_60p_lsb_up_mid = abs(v(vs60) - f_60p_lsb_up_mid)
meas tran t_60p_lsb_up_mid when e_60p_lsb_up_mid=0.9m cross=last from=26u to=30u
let settle_ns_60p_lsb_up_mid = (t_60p_lsb_up_mid - 26u)*1e9
print settle_ns_60p_lsb_up_mid
meas tran f_60p_lsb_down_mid avg v(vs60) from=33.8u to=34u
let e_60p_lsb_down_mid = abs(v(vs60) - f_60p_lsb_down_mid)
meas tran t_60p_lsb_down_mid when e_60p_lsb_down_mid=0.9m cross=last from=30u to=34u
let settle_ns_60p_lsb_down_mid = (t_60p_lsb_down_mid - 30u)*1e9
print settle_ns_60p_lsb_down_mid
meas tran f_60p_lsb_down_top avg v(vs60) from=41.8u to=42u
let e_60p_lsb_down_top = abs(v(vs60) - f_60p_lsb_down_top)
meas tran t_60p_lsb_down_top when e_60p_lsb_down_top=0.9m cross=last from=38u to=42u
let settle_ns_60p_lsb_down_top = (t_60p_lsb_down_top - 38u)*1e9
print settle_ns_60p_lsb_down_top
meas tran f_60p_lsb_up_top avg v(vs60) from=45.8u to=46u
let e_60p_lsb_up_top = abs(v(vs60) - f_60p_lsb_up_top)
meas tran t_60p_lsb_up_top when e_60p_lsb_up_top=0.9m cross=last from=42u to=46u
let settle_ns_60p_lsb_up_top = (t_60p_lsb_up_top - 42u)*1e9
print settle_ns_60p_lsb_up_top
meas tran f_60p_recover_mid avg v(vs60) from=53.8u to=54u
let e_60p_recover_mid = abs(v(vs60) - f_60p_recover_mid)
meas tran t_60p_recover_mid when e_60p_recover_mid=0.9m cross=last from=50u to=54u
let settle_ns_60p_recover_mid = (t_60p_recover_mid - 50u)*1e9
print settle_ns_60p_recover_mid
.endc
