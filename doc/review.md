# Ruftune review table

The project's own answer to each finding of the design review of the plan
(Design review of the plan, its table R1..R10) and to each case of the second
review of the plan (issue 4), with the test or run that answers it and its
state. "Answered" means the named test or run exists and its figure is
printed in every run of it; whether the figure meets its limit is in the
results table of the README and in signoff/pending.

## First review (R1..R10)

| # | finding | test or run | state |
|---|---|---|---|
| R1 | rcell conductance follows the common mode of its ends | the `ac` bench at ff_cold runs two more decks after its own, with the input common mode at vcm + 1 mV and vcm - 1 mV (rows edge_cm_hi, edge_cm_lo, ripple_cm_hi and ripple_cm_lo of the project's own configuration); `ac` prints the output common-mode error of each OTA position (`cm_err_*_mv`) | answered: edge 3,201 and 3,211 Hz, ripple 0.59 and 0.67 dB at ff_cold; cm_err -0.07..+0.13 mV in the nominal draws (the whole sign-off run of 2026-12-24, schematic); the edge's margin there is 5 Hz |
| R2 | tau budget left out the replica OTA's offset; a slope-based figure hides it | `cal` prints tau_err_pct as the replica's own R C at the frozen code (the voltage across its rcells over its output slope, in a ramp at that code, one mismatch draw with the calibration); tests/test_draws.tcl shows that the calibration deck and a measurement deck of one seed draw alike | answered, but for the test that plants a known offset in a copy and sees it in the figure: open, not written yet |
| R3 | a 0.4 V threshold needs twice the OTA's swing | `cal` at every corner prints the replica's output extremes during the search (`replica_yp_max` ...) and the replica OTA's gain in the ramp (`ota_gain_db`) | answered: thresholds are 0.3 V; gain in the ramp 65.5 dB (ss_cold) .. 75.1 dB (ff_cold); at ff_cold the first trials (codes far above the answer) swing 0.16..0.53 V a side, past the 0.20..0.50 V window, while the comparator's input there is far from zero; the frozen code still gives tau +1.3% (the whole sign-off run of 2026-12-24, schematic) |
| R4 | binary search rounds down by up to a full step | the DAC searches at mid-steps (two half units, one bypassed at a time, each with its path switch: `dac` bench, `half_step_lsb`); `cal` at ff_cold | the logic bench's nearest-code case is open: it comes with the logic bench |
| R5 | start-up and failure handling were open loop | `startup` (bias on a 10 ms ramp, a step start and a forced dead start, bias_ok threshold) | open for rst_n released part-way up the ramp with the whole circuit, and for the logic bench's stuck-comparator and railed-code cases: they come with the logic bench |
| R6 | the replica's tap current loads the DAC string and vanishes at power-down | the replica's taps are on their own string (`refstr`), with a dummy load at power-down; `cal` prints `vc_step_mv` in each corner's nominal draw, vc at the frozen code with the replica running against vc with it powered down | answered: 1..3 uV (the whole sign-off run of 2026-12-24, schematic) |
| R7 | the frozen code does not hold the edge when the die temperature moves | recorded run: calibrate at one temperature end, run at the other | open: comes with the corners issue (see also the second review, case 1) |
| R8 | no ripple budget | `make synth`: scripts/synth.py's rounded response against the ideal, measured by scripts/meas.tcl; `ac` at every corner | answered |
| R9 | the calibration bench measured a state the filter never runs in | `cal` ramps the replica at the frozen code in the same draw; tests/test_draws.tcl | answered |
| R10 | comparator off-state, THD window, overload recovery, vcbuf load | `cal` prints the comparator's output when powered down (`cmp_off_v`); `thd` starts its window 5 ms after the tone; vcbuf settling and phase margin over 5..60 pF in `vcbuf_loop` | overload recovery at twice full scale: open, not run yet |

## Second review (issue 4)

| # | case | shortest run | state |
|---|---|---|---|
| 1 | the frozen code lets the cutoff drift when the temperature moves after start-up | `make drift` (benches/temp_drift.sp, a recorded run at ss_hot, schematic): one rcell segment pair at the vc that calibration gives it at 85 C, then at -20 C with vc held: its resistance moves -31.8%, which would take the edge to about 4,985 Hz; the case holds, and is worse than the review estimated | still open, listed in signoff/pending (temp_drift); the datasheet tells users to recalibrate after a temperature change |
| 2 | shorting one half unit does not move the DAC by half a step | bench `dac`, row `dac_half_step` of the project's configuration at every corner (codes 8, 64, 119): two half units, one above and one below the taps, one bypassed at a time, so the string's resistance never changes; each half unit is two units in parallel with its own path switch (docs/failures.md) | fixed: 0.497..0.500 LSB at the four corners (signoff sim, schematic, 2026-12-24) |
| 3 | the tau budget omits the replica OTA's ramp lag | bench `cal`, rows `tau` and `tau_mismatch` at every corner and sample: tau_err_pct is the replica's own R C at the frozen code, measured from its ramp in the same draw, so the ramp lag, the DAC step and every offset are in the figure; the filter OTA's GBW (4.7..8 MHz into 3.8 pF) makes the lag about 0.5% | already handled: the rows hold the whole error; tau_err_pct at the four corners and 40 mismatch samples lies in -0.12..+2.94% against +-4% (the whole sign-off run of 2026-12-24, schematic); its typical part (+1.0..+2.5% at the nominal draws) could still be cancelled in the tap ratio, which goes with the corners issue |
| 4 | bias_ok can start the only calibration below the minimum supply | the datasheet's port table: rst_n may rise only after vdda is at least 1.62 V and vref has settled; bias_ok stays a check on the bias (bench `startup`: it rises at 1.46..1.50 V) | fixed in the datasheet; the whole-circuit run with rst_n part-way up the ramp is listed open (signoff/pending, review_r5_rst_partway) |
