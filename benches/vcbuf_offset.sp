* vcbuf_offset: the Vc buffer's error at mid-range, referred to its input
*
* One copy of vcbuf at vin = 0.6125 V (code 64 at 27 C), ibias sunk by 1 uA,
* no load. vcbuf_offset_mv = vout/2 - vin in mV: its spread over a mismatch
* run is the pivot error of the vc path (input offset and divider ratio).
vsup vsup 0 {vdd}
rsup vsup vdda 1
vin vin 0 0.6125
ib ibias 0 1u
x1 vin vout ibias vdda 0 vcbuf
.control
op
let vcbuf_offset_mv = (v(vout)/2 - v(vin))*1000
print vcbuf_offset_mv
.endc
