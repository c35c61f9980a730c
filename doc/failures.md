# Design failures

One short note for each design failure met, with its cause and its fix. Each
names the run that showed it (schematic level unless said).

## DAC half step 0.52 LSB instead of 0.50, then 0.41 at ss_cold
- Seen: the first cut of `dacstr` moved 0.915 mV (0.52 LSB) at freeze in a
  DC run of the string at tt (a scratch deck like benches/dac.sp). Its retune
  (half unit l = 2.92 um) gave 0.495..0.499 LSB at tt, but CI's sign-off run
  of bench `dac` gave 0.406..0.431 LSB at ss_cold and 0.436..0.451 at ss_hot.
- Cause: each half unit was a shorter resistor plus an allowance for the
  on-resistance of its shorting switch. res_high_po's heads are a
  corner-dependent part of a resistor, so a shorter one is not half of a unit
  at every corner, and the switch's 20..60 ohm move with the corner too.
- Fix: each half unit is two units in parallel, with a switch in series; a
  second switch of the same size bypasses it. One of the two is always on, so
  the on-resistance cancels (cells/gen_dacstr.py). `signoff sim ... dac`:
  0.4998..0.5001 LSB at tt, 0.4974..0.4984 at ss_cold, 0.4999..0.5002 at
  ff_cold, 0.4992..0.4993 at ss_hot.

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

## The comparator's self-timed reset fired with no decision
- Seen: the first strobe after enable left q at 0 with +44 mV at the inputs
  (calibration deck, tt, mismatch seed 4); the search kept the MSB and ended
  at code 64, tau 15% off.
- Cause: the reset's "done" latch set itself in one simulator step after a
  rejected and retried step, and cleared the StrongARM before it decided.
- Fix: no self-timed reset; two dump devices a side keep the tail from running
  to vdda after a decision (cells/strongarm.sp).

## Long simulator steps decided small inputs by numerical error
- Seen: with 100 ns steps allowed, 9 of 24 strobes of a few mV or less decided
  wrongly in the comparator's own bench at tt; with a 0.5 ns step, none.
- Cause: the latch regenerates with a 1..2 ns time constant in weak inversion;
  a 10..30 ns step cannot follow it.
- Fix: the calibration decks limit the step to 5 ns (scripts/bench.tcl), and
  the function bench holds a 5 ns step limiter through the calibration.

## KLU failed the whole IP's operating point
- Seen: 'Transient op failed, timestep too small' for the whole IP with the
  logic frozen or live, with .options klu (tt); the sparse solver converged.
- Fix: rshunt = 1e12 ohm and itl1 = 500 with KLU (scripts/bench.tcl).
- Later: once the DAC had its span cell, KLU failed the first transient step
  of every calibration deck tried, and the decks that run the logic went to
  the sparse solver without rshunt ("Decks failed at their start once the
  DAC had start-up of its own").

## A bench's .meas on a node that did not exist broke the operating point
- Seen: 'singular matrix: check node xdut.xrep.oi_n' in the cal bench's ramp
  deck after the replica lost its chopper (and that node).
- Cause: ngspice made the named node, which floated.
- Fix: the measure names the OTA's inputs as they now are (benches/cal.tcl).

## The OTA's common-mode loop oscillated at power-up at ss_cold
- Seen (OTA bench, ss_cold): a step of the outputs carried the inputs' common
  mode to 0.7 V, starved the tail, and the loop ran on the pull-downs alone at
  5 MHz.
- Fix: a wider input range, degenerated pull-downs and a starved-stage
  detector (cells/ota.sp).

## The bias reference passed a start-up test it should have failed
- Seen: the ramp and step starts passed with the start-up device removed
  (startup bench, all corners).
- Cause: the simulator's leakage started the core.
- Fix: the startup bench holds a third copy forced into the dead state, which
  does fail without the start-up device.

## The Vc buffer rang at light load
- Seen: at 5 pF, plain Miller compensation with a nulling resistor sized for
  60 pF left a slow doublet (1.2 us tails); moving the compensation into the
  cascode node then oscillated at 25 MHz while the first crossing read 92 deg.
- Fix: compensation into the cascode node with 3.9 uA in the cascode, and the
  bench counts every region where |T| >= 1 (benches/vcbuf_loop.sp).

## The small-signal benches read an unsettled operating point (ff_cold)
- Seen: CI's sign-off run of bench `ac` at ff_cold found no -0.5 dB crossing:
  the response was -0.66 dB at 100 Hz and -1.13 dB at 1 kHz. The same deck
  run with ngspice's default compatibility mode gave 0.00 dB, and the two
  differed by 55 mV at the input common mode of T1's second integrator.
- Cause: Newton's method, gmin stepping and source stepping all fail on the
  whole IP, and ngspice then takes the end of a 10 us pseudo-transient
  (optran) as the operating point. The integrators' input common mode
  settles through their resistors (4.2 Mohm into 20 pF, 84 us) and T2 rings
  with a 0.68 ms time constant, so at 10 us the state was still moving and
  the small-signal response was taken around it.
- Fix: the ac, noise and psrr decks run the pseudo-transient for 5 ms in
  steps of at most 5 us (bench::settle_op in scripts/bench.tcl). At ff_cold
  the passband then agrees within 0.005 dB with a 15 ms run and with a run
  in 2 us steps (scratch copies of the ac bench's own deck, in the sign-off
  tool's compatibility mode).

## Short step windows decided some strobes differently
- Seen: to cut the calibration's cost, a deck held 5 ns steps only for 60 ns
  after each rising clock edge and allowed 100 ns elsewhere; in a mismatch
  run at tt (10 samples) the frozen codes spanned 44..52 against 43..51 with
  5 ns steps throughout. With 20 ns elsewhere, 4 of 10 samples froze a code one away
  from that of a 1 ns reference run, and 5 of 10 one away from 5 ns steps
  throughout (scratch copies of the cal bench's decks).
- Cause: the comparator decides 100..250 ns after its strobe rises at tt
  (up to 0.55 us at ss_cold; a slow evaluation in weak inversion ends in the
  regeneration), so 60 ns windows missed the regeneration.
- Fix: the windows cover each whole strobe cycle, 50 ns either side, with
  20 ns steps elsewhere (bench::strobe_windows in scripts/bench.tcl). Over the
  same 10 samples they froze the same codes as 5 ns steps throughout (which
  matched the 1 ns reference in 9 of 10; the tenth, seed 8, froze 44 against
  45), at 86 s a deck against 104 s alone on a core. The bench checks that
  every strobe rose where its window was placed, and otherwise runs the deck
  again with 5 ns steps throughout.

## THD at ff_cold: the rcells' third harmonic at the lowest overdrive
- Seen: bench `thd` at ff_cold gave -43.7 dB against the limit of -50 dB
  (CI's sign-off run and the whole sign-off run of 2026-12-24, schematic);
  -62.1 dB at tt, -69.2 at ss_cold, -74.5 at ss_hot. The error is the third
  harmonic alone (-44 dB; H5 -89 dB), a smooth odd-order nonlinearity.
- Cause: ff_cold calibrates to the lowest code (15, vc 1.05 V), so the rcells
  run at the least overdrive. A DC sweep of a six-segment rcell chain into a
  virtual ground at 400 mVpp gave H3 -51 dB at ff_cold against -62 dB at tt
  (scratch deck, schematic); the filter's inner nodes add to it.
- Attempt 1 was this analysis. Attempt 2 gave the rcells more overdrive:
  every segment sized for 636.4 kohm (700 kohm over 1.1) and every filter
  capacitor 1.1 times larger, so calibration settles 1.1 times higher in the
  rcells' overdrive and ss_hot still stays under the 1.45 V ceiling (1f2e4a2;
  from DC runs of one segment, vc 1.080 V at ff_cold, 1.194 at tt, 1.402 at
  ss_hot). THD at ff_cold went to -48.05 dB (`signoff sim` thd at ff_cold on
  1f2e4a2, code 21, schematic) and -68.1 dB at tt (the same, code 54).
- Then we looked for where the third harmonic is made, in scratch copies of
  the thd deck at ff_cold with the code frozen at 21 (schematic). The output
  read -48.6 dB, T1's output -56.1, T2's output -44.8 and T2's internal node
  -32.4. Replacing the rcells of one place by linear resistors of the same
  value moved the output to -55.5 dB for T2's input rcells, -54.9 for all of
  T1's and -50.0 for T3's. T1's output drove T2's input rcells at the same
  peak as the others (equal peaks), and the distortion current they make
  near 3 kHz sits under T2's pole (3.45 kHz, Q 7.4), which raises it.
- Attempt 3 moved gain from T1 to T2: T1's DC gain 1/2 (was 1) and T2's 6/7
  (was 3/7), so T2's input rcells see half the swing. Variants in the same
  scratch decks gave -51.2 dB (T1 0.6, T2 5/7), -52.6 (T1 0.5, T2 6/7),
  -53.2 (T1 0.375, T2 8/7, more noise) and -51.6 (T1 0.5 with T3 at 7/2).
  The middle one was taken (02170b7): scripts/synth.py places the notch zeros
  exactly for the rounded gains (they had been 0.66% and -0.72% off), and
  `make synth` gives the rounded response an edge of 3,399.1 Hz, 0.602 dB of
  ripple and 41.55 dB in the stop band. `signoff sim` thd at ff_cold on
  02170b7 reads -52.46 dB (code 21, schematic), which meets the limit of -50
  and the target of -52. With T1 at half gain, T1's own input rcells set the
  floor: making all of T1 linear gave -59.4 dB.

## The common-mode loop's margin fell under 45 degrees after the resizing
- Seen: `signoff sim` ota_loop at ff_cold on 31bfd21 (schematic) gave
  ota_pm_cm 43.8 degrees in T1's first OTA (45.5 before the capacitors grew
  by 1.1); the specification asks for 45 and the project for 50.
- Cause: the CMFB's PI zero (300 kohm, 6.1 pF, 87 kHz) sat only a factor of
  seven under the CM crossover (0.63 MHz) and cost 8 degrees there.
- Fix: Rc 200 kohm and Cc_cm 12.8 pF put the zero at 62 kHz and the
  crossover at 0.29..0.44 MHz. In a scratch copy of 31bfd21 with that change,
  `signoff sim` ota_loop gave pm_cm 55.5 degrees at ff_cold, 58.5 at tt, 59.8
  at ss_hot and 68.6 at ss_cold (schematic); 400 kohm with 9.8 pF gave 38.5
  and 200 kohm with 6.1 pF 44.2 at ff_cold. The differential margins did not
  move (66.7 degrees or more).

## The vc buffer matched for 0.7 mV settled too slowly, then started too slowly
- Seen: the first vcbuf sized for a 0.7 mV offset sigma (1200 um2 input pair)
  settled in 2.4..3.6 us against 2 us at all four corners (`signoff sim`
  vcbuf_loop on ed8c135). The pair's gate charge flows through the DAC's
  source resistance and puts a pole near 1..1.5 MHz in the loop, and the
  output could be pulled down by only about 17 uA.
- Degenerating the input pair cut the gate-charge effect but multiplied the
  loads' share of the offset: 0.81..0.87 mV sigma (scratch mismatch runs).
- Fix: a 1000 um2 pair on a 5 uA tail, a 4 pF lead capacitor across half the
  divider, and an output sink whose gate is AC-coupled from the first stage.
  Its gate was first biased through 150 Mohm, which the 10 us pseudo-transient
  left at 0.96 V instead of 0.65 V: `cal` at tt read tau -11.0% (68466c8).
  It is now biased through NMOS in triode (0.7..2.6 Mohm).
- The bias lines of the folded cascode (about 16,000 um2 of gate on 0.5 uA)
  took 30..40 us to settle after a supply step, so the cell is given two
  start-up devices, and vcbuf_loop prints the settling from a supply step
  (start_ns, 8.4..9.9 us at the four corners on 2c06182).
- Result: vcbuf_offset sigma 0.436 mV at tt over the 10 draws (`signoff sim`
  vcbuf_offset on 2c06182). Scratch runs of 120 draws put the sigma at
  0.51..0.55 mV: the ten fixed draws fall low. vc's rejection of the supply
  is 10..25 dB worse than the first cut's (scratch AC runs, -57 dB at 1 kHz
  at tt); the filter's psrr rows hold.

## The Thevenin pivot settled too slowly for the search
- Seen: with the DAC's pivot taken from a divider of vref, the span current
  could be only about a twentieth of the divider's, the taps sat at up to
  1.1 Mohm, and vc needed about 2 us after a 32-LSB step at ss_hot. `cal` at
  ss_hot read tau -3.04% (d48e5bc).
- Fix: the pivot is held by its own loop (cell pivot), so the string runs on
  a four times larger span current with a 2 kohm unit. `cal` at ss_hot then
  read +0.63% (63f5017).
- On the way: copies of the delta-Vbe current in weak inversion gave a span
  ratio spread of 1.3% sigma (a copy's error goes as 1/T there), so they run
  in strong inversion and dVbe is VT ln 72; the span OTA's tail, fed from the
  core, latched it low in one draw at -20 C, so it is fed by a resistor; one
  half unit bypassed at a time changed Rx's share of the current (half step
  0.449 LSB at code 119), so there is a half unit at each end of the string.

## Powering the replica down kicked its own common mode
- Seen: pulling the replica OTA's rail to ground at cal_done moved vcmr by
  +0.28/-0.20 V and vref by about 1 mV, because the wells of the OTA's CMFB
  sense devices sit on that rail (scratch tuner deck at tt).
- Fix: the OTA's bias is cut first and the rail's header opens about 1 us
  later, with no pull-down. vcmr then moves -59 mV and vref -0.3 mV.
- The filter's vcm followed vdda at about 0.88: the filter OTAs' sense wells
  put about 24 pF between vcm and vdda against 3 pF to vssa, and `function`
  at ff_cold read vcm_search 1.15 mV. 60 pF on vcm gives 0.47 mV.

## The replica ran slow by its rcells' large-signal conductance
- Seen: with the precharge taps equal to the input taps, tau_err_pct read
  +0.80% at tt, +0.51 ff_cold, +0.92 ss_hot and +1.55 ss_cold (`signoff sim`
  cal on b196d08); the replica's rcell conducts up to 2.5% more than a filter
  rcell (g_ls_ratio 1.0254 at ff_cold).
- Fix: the precharge taps sit at 1.020 times the input taps. `cal` on
  b94ea95: -1.30% at tt, -1.10 ff_cold, -0.30 ss_hot, +0.27 ss_cold.

## A clocked supply deck ran the machine out of memory
- Seen: `make psrr-clocked` with five draws at once lost one draw to the
  kernel's out-of-memory killer after 54 minutes: each clocked deck kept
  every node and had grown to about 5 GB.
- Fix: the deck keeps only the two outputs (ea44324).

## Decks failed at their start once the DAC had start-up of its own
- Seen: after the span, pivot and new vcbuf cells were merged, three decks
  failed before their first microsecond. `drift` at ss_hot: the calibration
  at 85 C stopped with too many analog and event-driven alternations at
  bias_ok's bridge (`signoff sim` drift on 4fcc1a8 merged with the DAC, and
  again on the merged main). Two of the first six draws of `make
  psrr-clocked` at tt (ea44324): the pseudo-transient failed with its step
  too small. With every transient deck given a 60 us pseudo-transient, the
  calibration at 85 C at ff_cold failed instead, its step too small at 1 ns
  at the span cell's pnp; it failed so with ngspice's own pseudo-transient
  too once the replica's power-down had landed.
- Cause: ngspice stands a 10 us pseudo-transient in for the operating point
  of these decks, and the span and pivot cells and vcbuf need about 20 us to
  start, so each deck began from a state that was still moving; which
  numerical path got through it differed from deck to deck. Scratch copies of
  the failing decks (run with the sign-off's own ngspice settings): the
  ss_hot calibration passed with a 60 us pseudo-transient, the psrr_clocked
  draw only with the supplies ramped over its first 20 us, and the ff_cold
  calibration with ngspice's own sparse solver in place of KLU (longer or
  ramped pseudo-transients, itl4 = 100, trapezoidal integration and
  dropping the 1e12 ohm shunts all failed there; 1 fF from every node got
  past the start but ran over 14 minutes). CI's run of d7a67ee then showed
  the same stop at the span cell's pnp at the first step (1 ns) in the
  calibrations of ac at ss_cold and of psrr's first draw at tt, and the
  sparse solver got those, and the calibration at -20 C at ss_hot, past
  their start too (scratch copies of the decks).
  In CI's run of e1cfa62 the calibrations of ac and thd at ss_cold still
  failed every way: bias_ok sat at the logic's threshold (too many analog
  and event-driven alternations) with either solver, and the span cell's
  pnp stopped the longer pseudo-transients. In a scratch copy, setting the
  logic's outputs to 0 V until its first event, in place of half the
  supply, got it past its start with either solver.
- Then: bench::run ran a deck that failed at its start again with the
  logic's outputs at 0 V until its first event, then with the sparse
  solver, then both, then with a 60 us pseudo-transient, then with a ramped
  one. CI's run of eab5dca still failed the calibrations of ac, thd and psrr
  at ss_cold in all six ways, and did not finish: a failing try at ff_cold
  ran 7 minutes before it failed.
- Cause, found on scratch copies of the failing decks of that run
  (cal.sp of psrr's eighth draw and of cal's first at tt, of ac at ss_cold
  and at ff_cold, with the sign-off's .spiceinit): two things, neither in
  the span cell. KLU failed the first step after the operating point at the
  span cell's pnp in every one of the four decks, at the same iteration
  (1,826), also from a settled operating point and with the logic's outputs
  at 0 V; with the 1e12 ohm shunts it got past in some decks, but the tt
  calibration then took 276,978 iterations against 41,741 with ngspice's
  own sparse solver (582 s against 209 s). And ngspice's own
  pseudo-transient (10 us) ended before the span cell, the pivot and vcbuf
  had started: where the shunts were on, the operating point at ss_cold
  alternated with the logic at bias_ok's input, with either solver.
- Fix: the decks that run the logic use the sparse solver without shunts
  (bench::logic_options) and a 200 us pseudo-transient in 1 us steps for
  their operating point (bench::logic_op). All four decks then ran through,
  at 151..194 s each with eight at once, with the codes that the sparse
  solver had given (54, 54, 88, 28). `signoff sim` cal at ss_cold, 11 draws,
  on the fix: every draw calibrated at its first try (codes 86..89, tau
  -1.20..+0.82%), its deck 167..187 s with eight at once. bench::run keeps
  two retries (the outputs at 0 V, a ramped pseudo-transient twice as long)
  and says when one ran.

## The clocked supply decks began from a filter still ringing
- Seen: `make psrr-clocked` on ea44324 (tt, schematic) gave 44.9..94.0 dB at
  1 kHz in the draws that ran, clock on and clock still within 0.2 dB of
  each other, against at least 84.8 dB from the AC analysis of the same
  draws.
- Cause: the clocked decks took ngspice's 10 us pseudo-transient for their
  operating point, so the filter started far from its settled state. In the
  fourth draw's clock-still output (read from its table) T2 rang at
  3.3 kHz, 8 mV in the window at 1 ms and still 0.11 mV at 4 ms; fitted over
  2..5 ms with that ring and a slow drift, the 1 kHz part was 7.4 uV
  (68.6 dB), with 49 uV rms left unfitted. The figure read the ring's
  leakage into a one-period fit, not the supply path.
- Fix: the clocked decks (psrr_clocked, and psrr's 100 kHz check) start from
  the settled operating point of the small-signal benches
  (bench::settle_op, 5 ms of pseudo-transient) before their ripple and
  clock.
- Then: `make psrr-clocked` on 2a68899 (tt, 10 draws, run niced beside a CI
  run) gave no figure. Draws 1..6 stopped at their calibration's 30-minute
  time-out, and draws 7..10 calibrated and ran their clocked deck into its
  90-minute time-out after about 75 minutes of CPU each.
- Fix: the clocked deck's time-out is 180 minutes and the bench's 240. The
  run is not repeated yet (signoff/pending, psrr_1k_clocked).

## The replica's ramp at the frozen code began from an unsettled state
- Seen: CI's run of 489188d gave tau_err_pct +3.68% in the ninth draw at
  ss_hot (the issue's target is within +-3%), with the replica's common mode
  62 mV under vcmr there, 49 mV in the nominal draw and 53 mV in the fifth,
  against 9..10 mV in the other draws.
- Cause: the cal bench's ramp and frozen decks took ngspice's 10 us
  pseudo-transient for their operating point. In the ninth draw's ramp deck
  (a scratch copy) the replica's virtual grounds were at 0.221 V in the ramp
  against 0.340 V from a 200 us pseudo-transient, and the ramp's slope read
  4% low: tau +3.68% against -0.45%.
- Fix: both decks start from bench::started_op, as the calibration does.
  `signoff sim` cal at ss_hot, 11 draws, on the fix: tau_err_pct
  -1.40..+0.39%, the replica's common mode 3.4..4.2 mV under vcmr in every
  draw, vc after power-down within 0.002 mV of vc with the replica running
  (1.0 mV before).

## The crossings ran the cal bench's whole mismatch run
- Seen: `make crossings` on a33e215 loaded the machine 33 deep: each of its
  cal runs was running 11 draws.
- Cause: cal carries rows with samples (tau_mismatch, vc_window), and
  `signoff sim` runs a bench's samples wherever it is asked for a corner;
  with each of seven runs at once taking eight workers, every deck ran at a
  quarter speed, near the decks' time-outs.
- Fix: the crossings target runs the nominal draw alone, one worker a run
  (`--samples 0 -j 1`). The dac runs already done were kept; their mismatch
  spreads stand in their logs, unjudged.

## A calibration at 1.52 V stopped on d_cosim's time reversal
- Seen: `make review-r5` on a33e215 failed at ss_cold: the calibration held
  at 1.52 V printed "Error: time reversal (5.50239e-06->5.502360161e-06) in
  Icarus Shim VPI!" 21 times, each about 0.5 us after a clock edge, and the
  bench fails any error line. Its search ran to cal_done at 68.5 us as the
  others did. No other deck of that run, of the crossings or of CI's runs
  holds the line.
- Cause: ngspice rejected a time step after d_cosim had let Icarus run past
  it (by 30 ps here); the shim reports it and goes on. Whether it happens
  depends on the step sequence, not on the circuit's state.
- Tried: running such a deck again in 5 ns steps throughout, as
  bench::calibrate does for a deck whose strobes missed their windows. On
  1facd05 the 5 ns deck stopped the same way, at the same time (29 lines),
  so the retry was taken out again. On ba9a7fd, with the windows' new step
  limits, the deck stopped there too (5.50239 us).
- Not fixed: R5 at ss_cold has no figure (signoff/pending,
  review_r5_rst_partway). The bench still fails any error line of a log.

## A search on a supply ramp froze 63 against 93 at ss_hot
- Seen: `make review-r5` on a33e215 (bench rst_partway, schematic): at
  ss_hot, on a 100 us supply ramp with rst_n released at 30 us, the search
  froze 63, where the same draw froze 93 at 1.62 V and 94 held at 1.52 V.
  tt and ff_cold froze the same code all three ways.
- Cause: the logic started its search as soon as bias_ok rose (1.46..1.56 V),
  while the supply was still climbing; its first strobe fell at 101.5 us,
  with the span, pivot and vcbuf cells, which settle some 20 us after the
  supply, not yet settled, so the first bits were decided on a wrong vc.
- Fix: when the logic has seen bias_ok low out of reset, it waits 32 cycles
  after bias_ok rises before it starts (the logic's header, "bias_ok rising
  late"); with bias_ok high at the release it starts as before. On e528744
  at ss_hot: 93 steady, 94 at 1.52 V, 93 on the ramp.

## The ripple passes 0.8 dB in some draws of the mismatch run
- Seen: `make drift-mismatch` on ba9a7fd (bench drift over the nominal draw
  and 10 mismatch draws at ss_hot and ff_cold, schematic): every edge stayed
  inside 3,196..3,604 Hz (ss_hot 3,502..3,575 Hz calibrated hot and run
  cold, 3,269..3,337 Hz the other way; ff 3,246..3,353 and 3,423..3,518 Hz),
  but the ripple passed 0.8 dB in 7 of the 40 cases: 0.828 and 0.822 dB at
  ss_hot hot to cold (draws 1 and 8), and at ff 0.915, 0.896 and 0.806 dB
  hot to cold (draws 1, 8, 9), 1.069 and 0.801 dB cold to hot (draws 1, 7).
  The nominal draws gave 0.62..0.65 dB. `signoff sim` ac at ff_cold over
  draws 1 and 2 (ba9a7fd) gave 0.915 dB in draw 1 with no temperature step
  at all, the same figure as drift's case at the same code (27).
- Cause: the mismatch of the filter's coefficients, not the temperature
  step: draw 1 misses with the code found at its own temperature. The
  nominal ripple is 0.63 dB against the design's 0.5 dB, which leaves
  0.17 dB for the rcell segments' and capacitors' mismatch; T2's pole
  (Q 7.4) is where a coefficient error shows most. In draw 1's response
  (the ac run above) the gain at 100 Hz is +0.11 dB against -0.02 dB
  nominal, and the last peak, at 3,236 Hz, +0.42 dB against +0.12 dB; the
  ripple runs from that peak down to the -0.5 dB crossing, so a passband
  gain error counts in full, and the peak's rise points at the Q of the
  highest-Q pole pair (T2's). Which ratios set the two in draw 1 is not
  found yet.
- Not fixed: the specification's ripple row is judged in the nominal draw,
  which meets it; the miss over the mismatch run is listed in
  signoff/pending (ripple_mismatch, drift_mismatch).

## CI over its 35 minutes
- Seen: on a clean clone of 489188d, .ci/run's make check took 3,530 s
  (the sign-off's spec check 3,104 s, its faults 343 s; the verdict failed
  only on a pending row under which nothing failed any more), against the
  35 minutes that the corners issue aims at; the bench folders add up to 22,300 s, of
  which the cal bench's 44 runs 11,126 s and psrr's 14 runs 4,091 s.
- Cause: the calibration deck, one in each of about 80 bench runs, costs
  twice what it did in the first cut: 4,583 circuit equations against 3,654
  (the span and pivot cells, the second string of refstr, the larger vcbuf),
  the same 41,700 iterations, and ngspice's sparse solver in place of KLU
  (its factor time 38 s against 11 s for the deck at tt). The tt deck ran
  209 s against 117 s for the first cut's, the two run side by side.
- Not fixed: KLU fails these decks at their first step ("Decks failed at
  their start once the DAC had start-up of its own"), and device bypass
  (.options bypass=1) ran the tt deck 25% faster but froze code 55 where the
  full evaluation froze 54, so it is not used. The rows' sample counts are
  the specification's. CI stays over its 35 minutes.
- Then: the project's CI (on its own machine, with a limit of 7,200 s) did
  not finish on a commit of this issue. Scratch copies of the tt calibration
  deck of a33e215's parent (`signoff sim` cal at tt, schematic): its 250 s
  are 154 s of device evaluation (666 BSIM4 devices, 258 of them the DAC's
  switch tree), 54 s of factoring and 14 s of solving, over 12,165 time
  points and 44,194 iterations. KLU again stopped at 1 ns ("Timestep too
  small", the span cell's pnp) after 18,050 iterations of operating point;
  a 40 ns step limit outside the strobe windows, in place of 20 ns, took
  10,862 points and 188 s against 205 s, too little to be worth a second
  look at the replica's extremes.
- Fix: the calibration is run once for each deck and shared. About 80 bench
  runs calibrate, but ac, thd, psrr, noise and cal each calibrate the
  nominal draw at each corner, psrr and cal the same ten draws at tt, and
  drift's calibration at the corner's own temperature and supply is the
  corner's: some 30 of the 80 decks are the same, to the byte, as another.
  bench::calibrate keys its deck by the SHA-256 of its text and of all it
  includes outside the kit (header, netlist, cells, the logic's .vvp and
  ngspice's start-up file); the first run to reach a key runs the deck and
  files its result in build/calcache, and a later one takes it, saying so in
  its output, with a note and a copy of the log in its folder
  (tests/test_cache.tcl). `signoff sim` noise then thd at tt (schematic):
  thd took noise's calibration (code 55), noise 105.92 uVrms as before.
- Then: the cache leaves a calibration in each of the cal bench's 44 runs
  (40 of them mismatch draws that only psrr shares) and in the function
  bench's whole-circuit deck. A scratch copy of the tt calibration deck of
  e528744, run alone: 10,848 accepted points, 4,577 of them in the strobe
  windows (1.1 us each), 3,278 within 15 ns of a clock edge (the kit cells'
  edges, then ngspice doubling its step back up) and 2,802 at the 20 ns
  limit. KLU stopped at 1 ns again, also with gmin at 1e-10, with rshunt at
  1e15 and with a 100 ns step for the pseudo-transient.
- Fix: a window ends 700 ns after its strobe's rising edge, where the
  comparator has decided 0.2 mV at every corner (544 ns the slowest, at
  ss_cold), and the steps elsewhere are limited to 100 ns, where the clock's
  edges set them anyway; the function deck's second limiter follows (corners
  every 200 ns). The scratch tt deck: 8,670 points and 229 s against 12,165
  and 278 s, code 55 both ways, the replica's extremes within 0.02 mV.
  `signoff sim`, one bench at one corner (schematic, after the change): cal
  froze 88 at ss_cold and 28 at ff_cold with tau_err_pct 0.3234 and -1.437,
  and function at tt gave -0.4437 dB, vcm 0.332 and 0.342 mV, 0.926 ms and
  228.5 uA, all as in CI's run of d6c0851. Function at tt took 663 s and thd
  at tt 583 s, 240 s of it its calibration.
- Then: CI's run of c52e338 (.ci/run on a clean clone, 8 cores) took
  4,800 s for make check (spec check 4,095 s, faults 582 s), still over the
  35 minutes. Its figures are those of CI's run of d6c0851 but for two
  mismatch draws a code apart (tau_mismatch's worst at ss_hot -1.471%
  against -1.399%, vc_window's least at tt 1.185 V against 1.183 V) and
  vcm_search at ss_cold (0.237 mV against 0.235). Under the whole run's
  load a calibration of a mismatch draw took 275..472 s with its ramp (cal
  at ss_hot and ss_cold), where 489188d's run averaged 253 s a cal run with
  the longer deck, and the tt deck alone took 278 s against the 250 s of
  the profile above: the machine ran the same work more slowly. The runs
  that took a shared calibration were timed from the copied log's own time,
  which inflated the bench sums that CI printed (noise 13,520 s for 4 runs);
  the copy now takes the time it is made.
- Not fixed: the rest is the mismatch draws' calibrations (40 decks that no
  other bench shares), the function bench's whole-circuit decks (about
  900 s each under load), and the 5 ms pseudo-transient that every
  small-signal deck (ac, noise, psrr, drift) runs for its operating point
  (about 150 s each under load, 85 s alone, 9,800 iterations whatever its
  step). Those decks could share one operating point a draw, but not by
  running their analyses in one deck: a second ac analysis there ran the
  pseudo-transient again (19,602 iterations against 9,801, a scratch copy
  of drift's ac deck at ss_hot). Not built.

## CI's report of the bench times crashed
- Seen: .ci/run ended with a Python StopIteration after the sign-off run
  (CI's run of stop 3).
- Cause: it walked every entry of the run's spec folder as a bench folder,
  and that folder also holds table.md and values.csv.
- Fix: it takes folders only, and times each run from the first file the
  bench wrote to the last (.ci/run).

## CI over its 30 minutes
- Seen: .ci/run on a clean clone of a5e3a2a took 2,508 s (sign-off spec
  check 2,029 s, faults 370 s) against the 30 minutes the whole-circuit issue
  aims at.
- Cause: most of the time is the calibration deck, one in each bench run
  that calibrates (76 in a whole run then). Three things cost time there and
  in the other decks without changing a figure: Newton's first try and gmin
  stepping, which mostly fail on the tuner and on the whole IP before source
  stepping and the pseudo-transient take over; the strobe windows' step
  limiter with corners every 5 ns (ngspice takes about four steps from one
  corner to the next whatever the distance, so its steps were near 1 ns); and
  a second 5 ms pseudo-transient in the ac deck for the common-mode errors.
  A retried search also ran a short deck and then a long one.
- Fix: the calibration, thd, psrr (clocked check) and function decks skip
  Newton's first try and gmin stepping (bench::op_path), the strobe windows'
  corners are 9 ns apart (steps under 4.8 ns), and the ac deck reads the
  common-mode errors at the AC analysis's own operating point. Runs of
  `signoff sim` of 2026-12-24, six to eight at once, schematic, old against
  new: cal at tt and at ss_cold (11 draws each) froze the same codes with the
  same tau_err_pct to the digits printed, its deck 100 s against 81 s at tt;
  thd at tt -62.124 dB in both, 271 s against 240 s; psrr at tt (nominal) the
  same three figures, 253 s against 208 s; function at tt -0.45687 dB in both,
  331 s against 255 s; ac at ff_cold the same edge, ripple, stopband and
  common-mode errors, 288 s against 188 s. At ss_hot (11 draws) the codes
  were the same again, but with the same change the cal bench's ramp deck
  moved tau_err_pct in two draws (0.985 to 1.048% and 0.597 to 0.642%; in one
  the old sequence had found its operating point by gmin stepping), so the
  ramp and frozen decks keep ngspice's own sequence.
- Then the calibration became one deck that may run 140 cycles (a search and
  its retry) and stops one cycle after cal_done rises, keeping only the nodes
  it reads: a retried search, as in the planted fault, no longer runs a short
  deck first. At tt (11 draws, `signoff sim` cal, schematic) it froze the
  same codes with the same replica extremes and tau_err_pct as the two decks;
  at ss_hot (11 draws, the same) the codes were those of a5e3a2a. The planted
  fault's runs took 218..287 s at the four corners (`signoff run --only
  faults`, stopped once the patched runs were done; four at once with four
  other runs), where the fault check took 370 s and 403 s in the two CI runs
  before. R1's two common-mode cases became two more decks of the ac bench at
  ff_cold, on its calibration: the same edges and ripples as before (3,201.1
  and 3,211.3 Hz, 0.587 and 0.674 dB; `signoff sim` ac at ff_cold and CI's
  runs, schematic), and two calibrations fewer.
- Not taken: skipping source stepping too (srcsteps=0) started the
  pseudo-transient elsewhere, and in sample 4 at tt the deck froze code 44
  against 45 (1 ns steps from either start froze 45); 50 ns steps outside the
  windows froze the same 22 codes but moved the replica's extremes by up to
  0.9 mV at ss_cold (scratch copies of the cal bench's decks). ota_loop went
  to source stepping at once too (223 s against 62 s at tt, the same margins
  within 0.01 degree), but in CI's run of d6d6a52 (schematic; 1,658 s in all: spec check
  1,373 s, faults 195 s) its margins moved by 0.01 degree at ss_hot and
  ff_cold and at ss_cold, pm_cm of t1a, from 61.81 to 60.90 degrees at codes
  64 and 119: there gmin stepping finds the true operating point and source
  stepping fails, so the AC analysis was taken around the end of a 10 us
  pseudo-transient. ota_loop keeps ngspice's own sequence. In the same run the function bench's gain at ss_cold moved by
  0.0002 dB (-0.4543 to -0.4545 dB); every other row's figure was the same to
  the four digits of the README's table.
- Result: .ci/run on a clean clone of b0c72a8, with ota_loop as before,
  took 1,647 s (spec check 1,336 s, faults 223 s), its figures (schematic) as
  in the README's table.

## THD at ff, 85 C, 1.62 V: the CMFB's sense devices left saturation
- Seen: THD at 1 kHz and 400 mVpp differential was -45.3 dB against at most
  -50 dB at fast process, 85 C, 1.62 V with R and C low (`signoff sim` thd
  at ff_cold with temp 85 and vdd 1.62 on 52a32e0, code 27, schematic).
  Row thd runs at the four corners only, where ff is cold at 1.98 V
  (-53.0 dB), and the crossings run had no thd. Row thd_hot_lowv now holds
  that case.
- Cause: the OTAs' CMFB sense devices (lvt W=100 L=20, n-wells on vdda) had
  0.13 V between their common source sa (0.848 V) and the mirror diode r
  (0.719 V) there: the bias block gives 1.44 uA at ff, 85 C, which lifts r,
  and the low supply shrinks the sense devices' body effect, which lowers
  sa. On the output swing the device on the low output left saturation
  over part of each cycle, and the CMFB fed a second harmonic into the
  first stage's tail, which mixed into a third. T2's output carried most
  of it (-45.4 dB at T2's output, -51.3 dB at T1's, in a scratch run of the
  filter alone at code 27's vc).
- Fix: the mirror halves went from two W=10 L=20 in series (W/L 0.25) to
  two W=14 L=14 (W/L 0.5, 392 um2): r falls about 0.07 V, to 0.645 V there,
  and the sense drains keep 0.20 V (0.32..0.44 V at the four corners). The
  tail-control pair xq1/xq2 went from W=5 to W=20 so that its sinks keep
  their drain voltage, the fast-path sinks xm9/xm10 from W=1.2 to W=3.6 so
  that their current at balance and the CM loop's margin stay, and the r
  detector's copy with the mirror. On 7266572 the same run gave -59.1 dB
  (code 27). Scratch runs of the filter alone (fixed vc, each corner's bias
  current; T1's first OTA's loops at code 8 by the ota_loop bench's deck):
  CM margins 58.9, 60.7, 69.9 and 55.5 degrees at tt, ss_hot, ss_cold and
  ff_cold (58.5, 59.8, 68.7, 55.5 before), 48.0 at ff, 85 C, 1.62 V (47.6);
  the output common-mode error's sigma over 40 mismatch draws at tt
  0.350 mV (0.345 mV before). CI's run of 50290a8 (schematic): row
  thd_hot_lowv -59.15 dB, thd -53.0..-86.5 dB at the four corners,
  ota_pm_cm 55.4..69.8 degrees (55.5..68.6 before), every row of the four
  corners met as before.
- Not taken (scratch, schematic): each sense device as three lvt W=33 L=20
  in series (the same area, W/L 0.55) put sa 0.18 V higher and gave
  -56.0 dB, but ota_loop (`signoff sim`) gave CM margins of 40.9 degrees at
  tt, 43.2 at ss_hot and 26.8 at ff, 85 C, 1.62 V. The likely cause, the
  60 um channel's lag at the CM crossover, was not isolated. Standard-threshold PMOS sense devices (a
  better matching constant, about 0.5 V more Vsg, tail sources biased
  from pt for headroom) gave -63..-65 dB and 24..36 degrees. The mirror at
  W/L 1 gave -64 dB and 37.6..43.4 degrees at ff, 85 C, 1.62 V.

## vcbuf: the edge after a temperature rise at 1.98 V, and its loop behind the DAC
- Seen: a part calibrated at ff, -20 C, 1.98 V (code 28) and run at 85 C,
  1.98 V had its edge at 3,633.7 Hz against at most 3,604 (`signoff sim`
  drift at ff_cold with that case added, on the cells of 003ecf3,
  schematic); the drift rows stepped to 85 C at 1.62 V only, where the
  error is about half. And vcbuf's loop in the whole IP, driven by the DAC
  string and loaded by the rcell gates, had 43.70 degrees at ss_hot at the
  frozen code 93 and 34.66 at code 127 (`signoff sim` vcbuf_loop_ip at
  ss_hot, same cells), where the buffer's own loop bench, with an ideal
  100 kohm source, read 62.3. Rows drift_edge_cold_hot_hv,
  drift_ripple_cold_hot_hv, vcbuf_pm_ip and vcbuf_pm_ip_top (878ac15) now
  hold both cases.
- Cause of the first: vc less twice the DAC was +60 mV at code 0 and +31 mV
  at code 28 at ff, 85 C, 1.98 V, against 1.3 mV at -20 C (scratch runs of
  span, pivot, dacstr and vcbuf alone, each corner's bias current, 7 pF on
  vc, schematic). Two headroom losses hot at fast process: the input pair's
  common source cs sat 0.07 V above the folding node f2 at code 0 (0.13 V
  with 1 uA of bias; m2, in weak inversion, at the edge of saturation), and
  the output side's top sources (three lvt 90/20 in series, W/L 1.5, 0.55 V
  of overdrive) had only mpo's Vsg, 0.32 V, and ran in triode. The loop gain
  at 1 kHz was 35.0 dB there (59 dB at -20 C). The calibration takes the
  error in where it runs; its change with temperature is a pivot error.
- Cause of the second: the DAC string's source resistance at vin rises with
  the code, 0.09, 0.34, 0.60 and 1.5 Mohm at codes 0, 64, 93 and 127 at
  ss_hot (scratch AC runs of span, pivot and dacstr, schematic). With the
  pair's bulk on cs, its whole gate capacitance tied vin to cs, which
  follows fb; behind that resistance vin followed cs near the crossover and
  halved the pair's drive there. The buffer's bench drove vin from 100 kohm.
- Fix (13dea4e): the pair's bulk on nw, its own n-well, fed from vdda by
  2 Mohm of xhigh_po, held by 6.6 pF of NMOS gate, with a diode-connected
  lvt PMOS for power-up; the top sources as two lvt 270/12 in series (W/L
  11). On 13dea4e (`signoff sim`, schematic): vcbuf_loop_ip at ss_hot 76.42
  degrees at code 93 and 80.05 at code 127; drift at ff_cold 3,338.9 Hz
  for that case. In the scratch runs above, vc less twice the DAC at code
  28 is 1.8 mV at ff, -20 C and 3.9 mV at 85 C, both at 1.98 V.
- Not taken (scratch, schematic): a capacitor from cs to vssa (2, 5 and
  10 pF gave 45.0, 48.1 and 54.4 degrees at ss_hot, code 93: cs is a
  source follower's output, about 10 kohm); the bulk on vdda (81 degrees,
  but vc followed vdda at 100 kHz, 0 dB at ss_hot against -15.2 dB
  before); nw fed by 250 kohm or 1 Mohm (vc at 100 kHz -5.9 and -12.5 dB
  at ss_hot; 2 Mohm gives -14.4 dB); the pair's bulk moved alone (20.9 mV
  and 35.8 dB at code 28 at ff, 85 C, 1.98 V).
- What it costs (scratch and `signoff sim` vcbuf_loop on the same devices):
  vc's supply rejection at 1 kHz -43.1 dB at tt (-46.9 dB before); after a 1
  us supply ramp vc is within 2 mV of its 200 us level after 20.9 us at
  ss_hot and 30.4 us at ss_cold (19.0 and 9.6 us before), nw's time constant
  through 2 Mohm. In the tuner's calibration deck at ss_cold with vdda and
  vref up in 1 us, vc (code 64, held in reset) is within 2 mV of its level
  at 151 us only 62 us after the ramp, and a search released 20..60 us after
  the ramp froze 87 against the corner's 88 (80 us and later: 88); on the
  cell before, a release 29 us after the same ramp froze 88 (as reported
  when the release rule was asked for; not rerun here). The datasheet's rule
  of use for rst_n follows these runs. The offset's sigma over 10 draws at
  tt 0.488 mV (0.436 mV on 2c06182, limit 0.7). With the 100 kohm source,
  the large steps down at ss_cold settle in 1,552 ns (1,099 ns before), the
  recovery from above the range in 1,693 ns (1,282 ns) and the 1 LSB steps
  10..15% slower, at most 668 ns; the slowest large step at ff, 85 C, 1.62 V
  fell to 1,597 ns from 2,971 ns (60 pF, the large step down to the bottom:
  the crossings table had given the large step to the top at 5 pF, 2,073
  ns).
- CI's run of f32b3dc: every row met, but row tau_mismatch's worst at
  ss_hot is -3.12% (-1.47% in CI's run of 50290a8, limit +-4%): one of the
  ten draws froze 96 against 91..94 in the others. In a copy of that draw's
  calibration deck with vc and the DAC traced (schematic), the trial at 96
  went up: the DAC node was still creeping at its strobe (0.7024 V at
  20.0 us, 0.7027 V at the strobe at 22.4 us) and vc with it,
  likely because the DAC now charges the pair's gate-to-bulk capacitance
  (not isolated). In that draw nw sat 7..41 mV above vdda (1.627..1.661 V),
  a current into the well through the 2 Mohm whose source was not found.
  Listed in `signoff/pending` (cal_dac_settle). make drift-mismatch on
  7a30259 (the cells of 13dea4e, schematic) shows what it costs: that draw,
  calibrated at 85 C and run at -20 C, has its edge at 3,666.2 Hz, over
  3,604; the other 54 cases lie in 3,270..3,583 Hz.
- The design review's R5 run (make review-r5 on d607b51, schematic): at
  ss_hot the calibration held at 1.52 V froze 96 against 93 at 1.62 V
  (94 before), 3 codes off against the review's 1; tt and ff_cold held
  (55 and 28 in all three cases). In a scratch copy of that deck the DAC
  node still crept up at the strobe of the trial at 96, where before it had
  rung to 0.740 V and back (the old loop had 31.6 degrees there). Listed in
  `signoff/pending` (review_r5_rst_partway); 1.52 V is under the specified
  supply.
- Seen, not pursued (no other work in that issue): with the DAC string as
  the source, vc settles within 0.9 mV 2.2..5.2 us after a search step at
  ss_hot (4.3..8.0 us before), the string's own node 4..8 us, against the
  2 us precharge (scratch transients of span, pivot, dacstr and vcbuf).
