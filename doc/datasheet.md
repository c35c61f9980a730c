# Ruftune datasheet

Self-tuning fifth-order elliptic low-pass MOSFET-C filter, SKY130 (sky130A),
3,400 Hz passband edge: the anti-alias channel between a MEMS microphone
preamplifier and an ADC. Fully differential, 0.35 V common mode, 1.62..1.98 V,
-20..85 C. Its resistors are nfet_01v8_lvt devices in triode whose common gate
voltage vc is set once, after reset, by a 7-bit binary search of a replica
integrator against the clock period; the code then freezes and the tuning
circuits power down, so no clock reaches the signal path.

State: every block on transistors at schematic level, with vc following
temperature and the replica powered down after calibration; no block is
drawn yet. Every figure below names the run that made it and says that it is
a schematic figure. Not met yet, or not built yet: see `signoff/pending`.

## Ports

| port | dir | level | notes |
|---|---|---|---|
| vdda, vssa | supply | 1.62..1.98 V | decoupling on chip (cells/ruftune.sp) |
| inp, inn | in | common mode vcm +- 1 mV; 400 mVpp differential full scale | from the preamplifier, 1 kohm per side |
| vcm | out | 0.35 V | the filter's common mode, for the preamplifier's common-mode input (a gate, about 1 pF); no DC load |
| outp, outn | out | common mode 0.35 V, 400 mVpp differential full scale | into the ADC's 2 pF per side |
| vref | in | 1.2 V | from a bandgap buffer (1 kohm); about 10 uA into refstr's two strings and the DAC pivot's divider (9.0 uA and 0.55 uA at tt, scratch DC runs of the two cells, schematic) |
| clk | in | 1 MHz, rail to rail | the calibration's time base: R C is set to 6 clock periods, so the edge follows the clock's frequency |
| rst_n | in | active low | **rst_n may rise only 150 us or more after vdda has reached 1.62 V and vref has settled; an earlier release calibrates wrongly (a release 2 us after a 1 us ramp froze a wrong code at ss_cold)**; low for at least 10 us and high again starts a new calibration (a 2 us pulse calibrated wrongly at ss_cold); see below |
| cal_done | out | rail to rail | high once the code is frozen |
| cal_err | out | rail to rail | high with cal_done when the search railed (code 0 or 127) or the comparator never changed, after one retry; the code stays frozen |
| code[6:0] | out | rail to rail | the frozen code (64 from reset) |

Rules of use:
- rst_n may rise only 150 us or more after vdda has reached 1.62 V and vref
  has settled; an earlier release calibrates wrongly (a release 2 us after a
  1 us ramp froze a wrong code at ss_cold). rst_n low for at least 10 us and
  high again starts a new calibration (a 2 us pulse calibrated wrongly at
  ss_cold). The 150 us and the 10 us come from one-off runs of the tuner's
  calibration deck (its fixture and live logic as scripts/bench.tcl writes
  them; not a bench of CI; schematic, on 13dea4e) at ss_cold, where the
  corner's own calibration, from a settled start, freezes 88. With vdda and
  vref up in 1 us, releases 2, 20, 40 and 60 us after the ramp froze 63, 87,
  87 and 87, and releases 80, 100 and 150 us after it froze 88; vc, at code
  64 in reset, was within 2 mV of its level at 151 us from 62 us after the
  ramp. After a first calibration (88), rst_n low for 2 us gave 63, and low
  for 5, 10 and 20 us gave 88. The calibration runs once after rst_n rises,
  and its code holds until the next reset; a search at a lower supply may
  rail the code (second review of the plan, case 4). The internal `bias_ok`
  (bias current present and vdda above its threshold) holds the search while
  the bias is not up: it is a check on the bias, not a permission to
  calibrate below 1.62 V. bias_ok rose at 1.462 (ss_hot) .. 1.501 V
  (ff_cold) and fell 26..27 mV lower (bench `startup`, schematic, the whole
  sign-off run of 2026-12-24).
- The code is found once and holds over -20..85 C: vc itself follows
  temperature as vc = 0.97 V + S(code) (T / 300.15 K)^1.2, the law that
  holds an rcell's resistance at every process corner. vc is twice the DAC's
  output through vcbuf, within 0.7..1.8 mV at the four corners and 3.9 mV at
  ff, 85 C, 1.98 V (see the main figures); the part of that error that moves
  with temperature is a pivot error after a temperature step. The DAC's span
  above its 0.485 V pivot comes from a delta-Vbe current defined across
  units of its own string, less a flat part (cells span.sp and pivot.sp). A
  part calibrated at one end of the range and run at the other is checked by
  the drift rows (see the results table).
- The input common mode must follow vcm within +-1 mV: the rcells'
  conductance follows the common mode of their ends (design review R1; rows
  edge_cm_hi and edge_cm_lo at ff_cold).

## Operation

After rst_n rises (two-flop synchroniser) and bias_ok is high, the logic
searches 7 bits, MSB first. For each bit it sets the trial code with the DAC
half a step low (mid-step), precharges the replica integrator for 2 clock
periods (auto-zeroed: its OTA in unity gain, from the same taps that feed the
ramp), lets it ramp for 6 periods and strobes the StrongARM comparator for
one. The frozen code is the nearest one: at freeze the DAC rises by half a
step. Then the comparator powers down and the replica's OTA loses its bias,
and about 1 us later its rail (its virtual grounds held at its own common
mode, vcmr, so the filter's vcm does not move); cal_done rises, and the logic
gates its own clock with the kit's ICG. The search takes 66 cycles from
rst_n's release to cal_done (65.5 measured at every corner, bench `cal`,
schematic, CI's run of f32b3dc).

The sequence of one bit, in clock cycles after the bit starts: 0..1
precharge, 2..7 ramp, 8 strobe (the comparator decides 100..250 ns into it at
tt, measured in scratch copies of the cal bench's decks, schematic; up to
0.55 us at ss_cold for 0.2 mV, cells/strongarm.sp; and holds its decision in an SR latch until the logic samples it on the
edge that ends the cycle).

## Characteristics

The full table of rows, corners and mismatch samples is the README's results
table, generated from the whole sign-off run that it names. The response at
the four corners after calibration (bench `ac`, schematic, from that run;
drawn by scripts/plot_datasheet.py, `make plots`):

![response at the four corners](response.png)

Main figures, schematic, from CI's run of f32b3dc that the README's table
names (tt unless said):

| figure | value | bench |
|---|---|---|
| passband edge (highest -0.5 dB crossing) | 3,431 Hz; 3,364..3,443 Hz over the four corners | ac |
| ripple, DC to the edge | 0.63 dB; 0.63..0.66 dB over the corners; not met over mismatch: 0.915 dB in draw 1 at ff_cold (signoff sim ac, draws 1 and 2, on ba9a7fd) | ac |
| least stopband loss, 4.8 to 100 kHz | 41.5 dB at every corner | ac |
| gain at 1 kHz, after the whole start-up | -0.44 dB (the ideal response: -0.44 dB) | function |
| THD, 1 kHz, 400 mVpp differential | -67.3 dB; -53.1 dB at ff_cold, the worst corner; -58.9 dB at ff, 85 C, 1.62 V with R and C low (row thd_hot_lowv) | thd |
| calibrated at one end of -20..85 C and run at the other (ss_hot, ff_cold) | edge 3,316..3,552 Hz, ripple at most 0.66 dB; at ff from -20 C to 85 C at 1.98 V: 3,339 Hz, 0.60 dB; over 10 mismatch draws (make drift-mismatch on 7a30259) edge 3,270..3,583 Hz but 3,666 Hz in the one draw at ss_hot whose calibration froze 96 (`signoff/pending`, cal_dac_settle), ripple up to 0.82 dB, over 0.8 dB in 2 of 50 cases (the draws' own ripple, not the step) | drift |
| output noise, 300 to 3,400 Hz (.noise, code frozen) | 106 uVrms; 96..110 uVrms over the corners | noise |
| supply current after calibration, replica powered down | 228 uA | function |
| calibration time, rst_n to cal_done | 65.5 clock cycles at every corner | cal |
| replica time constant against 6 us | -1.2%; -3.1..+1.1% over the corners and 40 mismatch samples (-3.1% in one draw at ss_hot, frozen at 96 against 91..94 in the others) | cal |
| frozen code | 55; 28 (ff_cold) .. 93 (ss_hot); 26..96 over the mismatch samples | cal |
| vc at the frozen code | 1.19 V; 1.07..1.41 V over the corners and samples | cal |
| Vc buffer's loop in the whole IP (vin from the DAC string, vc on the rcell gates) | 75.4 degrees at the frozen code, 74.9..79.3 over the corners; 75.9, and 75.5..80.0 over the corners, at code 127 | vcbuf_loop_ip |
| Vc buffer's error, vc less twice the DAC, at the frozen code | 1.44 mV; 0.69..1.80 mV over the corners; 3.85 mV at ff, 85 C, 1.98 V (signoff sim vcbuf_loop_ip at ff_cold with temp 85, on 13dea4e) | vcbuf_loop_ip |
| supply rejection at 1 kHz (AC, clock still) | over 88 dB in every sample at tt; 85.5 dB and 87.6 dB the least of 10 samples at ss_cold and ff_cold (make psrr-mismatch on a33e215) | psrr |

## Blocks

| block | file | what it is |
|---|---|---|
| rseg | cells/rseg.sp | one series segment pair of the rcells: two nfet_01v8_lvt W 0.42 L 20 in triode, gates on vc |
| ota | cells/ota.sp | fully differential two-stage Miller OTA, PMOS lvt input, continuous CMFB to vcm, about 35 uA (at tt, the designer's run in cells/ota.sp) |
| t1, t2, t3, filter | cells/t1.sp ... | Tow-Thomas biquads with feed-forward notch, the lossy integrator, the cascade |
| bias | cells/bias.sp | self-biased reference with start-up and bias_ok, seven 1 uA outputs |
| dacstr | cells/dacstr.sp (typed by cells/gen_dacstr.tcl) | 7-bit res_high_po string fed by the span current above the pivot, switch tree, two switched half units for the mid-step |
| span | cells/span.sp | the DAC's span current: a delta-Vbe current across units of the string, less a flat part, so the span follows (T / 300.15 K)^1.2 |
| pivot | cells/pivot.sp | holds the string's foot at 0.485 V from a divider of vref, with its own loop |
| refstr | cells/refstr.sp | two strings: vcm for the filter and the pin, and vcmr with the replica's taps |
| vcbuf | cells/vcbuf.sp | gain-2 buffer from the DAC to vc: two-stage Miller op-amp, lvt PMOS input pair on its own n-well (fed from vdda through 2 Mohm, held by 6.6 pF), common-source PMOS output, about 36 uA (bench vcbuf_loop at tt, ibias included, CI's run of f32b3dc, schematic) |
| replica | cells/replica.sp | the replica integrator: six rcell segment pairs, 1.5714 pF, one filter OTA on its own switched rail, powered down after calibration |
| strongarm | cells/strongarm.sp | StrongARM latch comparator, PMOS input, SR latch |
| ruftune | cells/ruftune.sp | the tuner (bias, strings, vcbuf, replica, comparator, kit cells, the logic) and the filter |
| logic | rtl/ruftune_ctrl.sv | synchroniser, binary search, freeze, power-down, clock gate |
