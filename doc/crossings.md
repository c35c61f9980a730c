# Corner crossings

The specification's four corners cover process and temperature at one
supply each. We also ran each block's shortest bench once at the crossings
that the specification names: ff at 85 C and 1.62 V, ss at -20 C with R and C
low, ff at 85 C with R and C high, and tt at 1.62 and 1.98 V. The corners are
in `benches/crossings.toml` (the project's configuration with five more
corners), and `make crossings` runs the benches there. These are recorded
runs, schematic level, outside CI. Each table names the commit it ran on; a
block changed after that commit is run again on the later one.

## OTA loops and bias start-up

`ota_loop` and `startup`, on 7266572 with `make crossings
CROSSING_BENCHES="startup ota_loop cal ac thd"` (2026-12-26, schematic).
Margins are the least over the five OTA positions and the codes 8, 64 and
119; the bias current is the least of its seven outputs. The run on 13dea4e
below gave the same figures.

| crossing | pm_dm (deg) | pm_cm (deg) | bias current (uA) | bias_ok rises / falls (V) | startup |
|---|---|---|---|---|---|
| ff, 85 C, 1.62 V | 61.3 | **48.0** | 1.415 | 1.491 / 1.465 | met |
| ss, -20 C, RC low | 65.9 | 59.2 | 1.093 | **1.562** / 1.535 | met |
| ff, 85 C, RC high | 55.4 | 57.9 | 0.937 | 1.398 / 1.374 | met |
| tt, 1.62 V | 66.5 | 59.1 | 1.011 | 1.481 / 1.455 | met |
| tt, 1.98 V | 64.2 | 58.4 | 1.032 | 1.482 / 1.457 | met |

Every margin meets the specification's 45 degrees. The common-mode margin at
ff, 85 C, 1.62 V (48.0 degrees, T1's first OTA) is under the project's own
50 degrees, which row ota_pm_cm_margin holds at the four corners. On the OTA
before 7266572 (47.6 degrees there), a scratch copy with Rc at 150 kohm gave
46.0 degrees, so the fix is not a simple retune of the CMFB's PI, and the
case is listed in `signoff/pending` (crossing_ota_cm). bias_ok rises at
1.562 V at ss, -20 C with R and C low, above the 1.46..1.50 V of the four
corners and still under 1.62 V.

## vcbuf

`vcbuf_loop` (the buffer alone, vin from 100 kohm, 5..60 pF on vc) and
`vcbuf_loop_ip` (the whole IP at the crossing's own frozen code and at code
127, vin from the DAC string, vc on the rcell gates), on 13dea4e with `make
crossings` (2026-12-26, schematic). The slowest step is the slowest of the
large steps and the recovery from above the range, over the three loads.

| crossing | pm, alone (deg) | loop gain at 10 Hz, vin 0.5 V (dB) | slowest large step (ns) | code | pm in the IP, frozen / 127 (deg) | vc - 2 DAC (mV) |
|---|---|---|---|---|---|---|
| ff, 85 C, 1.62 V | 62.9 | 63.4 | 1,597 | 30 | 68.6 / 72.2 | 2.57 |
| ss, -20 C, RC low | 68.3 | 74.2 | 1,510 | 66 | 75.1 / 77.8 | 0.36 |
| ff, 85 C, RC high | 68.4 | 62.4 | 1,761 | 51 | 75.0 / 76.3 | 2.34 |
| tt, 1.62 V | 68.7 | 73.3 | 1,313 | 55 | 74.8 / 76.7 | 1.00 |
| tt, 1.98 V | 69.2 | 73.6 | 1,342 | 55 | 75.9 / 76.3 | 1.92 |

Every loop meets the specification's 45 degrees, and every large step
settles within the 2 us of a trial's precharge. Before vcbuf's input pair
had its own n-well and its top sources W/L 11 (4fcc1a8, `make crossings`),
the same crossings gave 52.4..60.6 degrees alone; at ff, 85 C, 1.62 V the
loop gain was 38.9 dB and vc sat 13 mV above twice its input at the bottom
of the range, and the slowest large step there took 2,971 ns (60 pF, the
large step down to the bottom, `signoff sim` vcbuf_loop on 003ecf3, the same
cell; this table then gave the large step to the top at 5 pF, 2,073 ns). The
same bench at ff, 85 C, 1.98 V (`signoff sim` vcbuf_loop_ip at ff_cold with
temp 85, on 13dea4e, schematic; code 30) gives 69.8 / 71.3 degrees and 3.85
mV. The 1 LSB steps settle in 532..663 ns at the crossings.

## DAC, calibration and response

`dac` (nominal draw; it also prints its mismatch run of 10 draws, for its
pivot) on a33e215 (2026-12-25, schematic; the DAC, span and pivot cells
have not changed since); `cal` and `ac` on 13dea4e in the vcbuf run above
(2026-12-26, schematic). The span ratio is the DAC's span above the pivot
at -20 and 85 C over its value at 27 C against (T / 300.15 K)^1.2, at the
crossing's supply.

| crossing | span_err_cold (%) | span_err_hot (%) | code | tau_err (%) | vc (V) | edge (Hz) | ripple (dB) |
|---|---|---|---|---|---|---|---|
| ff, 85 C, 1.62 V | -0.28 | **-0.67** | 30 | -0.87 | 1.132 | 3,406 | 0.61 |
| ss, -20 C, RC low | +0.01 | -0.25 | 66 | -0.54 | 1.171 | 3,374 | 0.64 |
| ff, 85 C, RC high | -0.25 | **-0.54** | 51 | -0.96 | 1.225 | 3,449 | 0.63 |
| tt, 1.62 V | -0.33 | -0.47 | 55 | -0.88 | 1.187 | 3,421 | 0.65 |
| tt, 1.98 V | -0.35 | -0.30 | 55 | -1.47 | 1.189 | 3,441 | 0.63 |

The calibration and the response meet their rows at every crossing: tau
within -1.5..-0.5% (limit +-4%), the edge 3,374..3,449 Hz (limit
3,196..3,604 Hz), ripple at most 0.65 dB (limit 0.8), every search done in
65.5 cycles, the code 30..66 (8 to spare at each end is the plan). The DAC's
span at 85 C falls short at 1.62 V: -0.47% at tt, -0.54% and -0.67% at ff
with R and C high and low, against +-0.5%, where the four corners give -0.31
to -0.36% and tt at 1.98 V gives -0.30%. The shortfall grows as the supply
falls, so it is the span cell's output stack (two 4/20 lvt PMOS at about
0.6 V of overdrive, into a string top near 0.8 V at 85 C) running short of
headroom, not the delta-Vbe law. It is not mended yet and stands in
`signoff/pending` (crossing_span_hot). Its weight on the product shows in
the drift rows at ff, which step between -20 C at 1.98 V and 85 C at 1.62 V
(both ways), and from -20 C to 85 C at 1.98 V, with the code held, and met
with edges of 3,469, 3,318 and 3,339 Hz (`signoff sim` drift at ff_cold on
13dea4e, schematic).

The first start of these runs, on a33e215's Makefile, ran the cal bench's
whole mismatch run (11 draws) at each crossing and was stopped; the
crossings target now runs the nominal draw alone (`--samples 0 -j 1`). The
dac runs above at four crossings are from that start, the one at tt,
1.98 V from a run of its own; their mismatch spreads are printed in their
logs, not judged.

## THD

`thd` on 13dea4e in the vcbuf run above (2026-12-26, schematic): 1 kHz,
400 mVpp differential, at the code that the crossing's own calibration froze.

| crossing | code | THD (dB) |
|---|---|---|
| ff, 85 C, 1.62 V | 30 | -58.9 |
| ss, -20 C, RC low | 66 | -60.4 |
| ff, 85 C, RC high | 51 | -67.5 |
| tt, 1.62 V | 55 | -67.9 |
| tt, 1.98 V | 55 | -66.9 |

Every crossing meets the specification's -50 dB. Fast process at 85 C and
1.62 V is the case of row thd_hot_lowv, which CI runs.
