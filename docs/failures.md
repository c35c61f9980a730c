# Design failures

One short note for each design failure met, with its cause and its fix. Each
names the run that showed it (schematic level unless said).

## DAC half step 0.52 LSB instead of 0.50
- Seen: the first cut of `dacstr` moved 0.915 mV (0.52 LSB) at freeze in a
  DC run of the string at tt (a scratch deck like benches/dac.sp).
- Cause: the half units were sized as half a unit plus the estimated 25 ohm of
  their shorting switch; the 40 um switch has less than that, and res_high_po's
  head resistance made the piece longer than its length alone says.
- Fix: half unit l = 2.92 um (cells/gen_dacstr.py); benches/dac.sp now shows
  0.495..0.499 LSB at codes 8, 64 and 119 at tt.

## The replica's OTA latched low in unity gain
- Seen: in a transient of the replica alone at tt (its precharge puts the OTA
  in unity gain), the outputs and both inputs stayed at 0.015 V for good, and
  with the inputs pinned to vcm the OTA dragged the shared vcm node to 0.04 V.
  The DC operating point was the right one (0.35 V); a start from 0 V found the
  other.
- Cause: the OTA's common-mode loop had too little authority to pull its
  outputs up; in unity gain the input common mode follows the outputs down.
- Fix: the OTA's common-mode loop was reworked (cells/ota.sp, its comments say
  how); the replica precharges in plain unity gain with nothing pinned to vcm.

## Powering the replica's OTA down and up kicked vcm and spoiled the first bit
- Seen: with the OTA's bias line cut at power-down, its bias node took over
  20 us to settle after enable, so the first precharges ran on an unbiased
  OTA (calibration deck at tt). With a supply header instead, the OTA's
  power-up coupled 0.5 V into vcm and into its own inputs (replica alone, tt).
- Cause: the OTA's large matched devices (input pair, CMFB sense gates on vcm)
  couple any fast change of its supply or bias into its inputs and into vcm,
  which six CMFBs share through a 25 kohm tap.
- Fix: the replica's OTA stays powered and parks in its precharge state when
  the logic turns the replica off; the rcells then see the same virtual
  grounds at all times, so the taps' load never steps. Cost: the OTA's 33 uA
  stays in the supply current (the plan had the replica off after calibration).

## A chopper in the replica made the ramp jump at mid-ramp
- Seen: swapping the OTA's inputs and outputs at mid-ramp made the ramp jump
  by 90 mV and take 1 us to recover (replica alone, tt).
- Cause: after the swap each OTA output must drive the other side's output
  level: a step of the ramp's full differential value.
- Fix: no chopping. The precharge in unity gain stores the OTA's offset on the
  integrating capacitors (auto-zero), so the offset enters only as Vos/Vin in
  the slope (0.2% for 0.6 mV), which needs no chopper.

## The precharge taps overcompensated a ramp lag that was not there
- Seen: tau_err_pct -2.2% at tt (cal bench) with the precharge taps 3.1 mV
  inside the input taps.
- Cause: the offset was sized for an estimated 1% OTA lag and 0.7% tap drop;
  the auto-zeroed replica starts its ramp within 16 ns of its switch edge, and
  the tap drop enters Vin and Vth alike when both come from one tap.
- Fix: the replica precharges from the input taps themselves (cells/refstr.sp);
  the cal bench then read -1.0% at tt, within the half step's +-0.7%.

## The logic opened the replica's integrator during the strobe
- Seen: rep_run fell on the strobe's edge, and the replica's outputs ran away
  to 0.6 V during the comparator's decision (calibration deck, tt, seed 4).
- Cause: with both the run and precharge switches open, the integrating
  capacitors float and the OTA has no feedback.
- Fix: rep_run stays high through the strobe cycle (rtl/ruftune_ctrl.sv).
