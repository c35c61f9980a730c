* filter: the fifth-order elliptic cascade T1 - T2 - T3 (five OTAs), unity gain
* at DC, 3,400 Hz edge once vc is calibrated. Each section inverts; T3's output
* pair is crossed here so that the filter does not invert.
* vc is the common gate of every rcell, vcm (0.35 V) the reference of every CMFB;
* ib1..ib5 are the OTAs' bias lines (1 uA sunk by the bias block each).
.include t1.sp
.include t2.sp
.include t3.sp
.subckt filter inp inn outp outn vc vcm ib1 ib2 ib3 ib4 ib5 vdda vssa
xt1 inp inn s1p s1n vc vcm ib1 ib2 vdda vssa t1
xt2 s1p s1n s2p s2n vc vcm ib3 ib4 vdda vssa t2
xt3 s2p s2n outn outp vc vcm ib5 vdda vssa t3
.ends filter
