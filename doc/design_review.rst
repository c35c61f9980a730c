Ruftune design review table
===========================

This is our answer to every case raised about the design: the ten findings of
the design review of the plan (R1..R10), the four cases of the second review
of the plan (1..4), and the second round held after the first cut, on the
first cut (S1..S6) and on the revised vc path (V1..V5). Each row gives the
failing case, how much it matters, what we changed (or why nothing), and the
test or recorded run that shows it. Whether a row's figure meets its limit at
every corner is in the README's results table and in ``signoff/pending``.
Figures are from the schematic unless a row says otherwise.

Severity is ours: *high* where the case breaks a limit of the specification
at some corner or in some state the part can reach, *medium* where it eats a
budget that other errors share, *low* where it is a hazard with margin left.

First review of the plan
------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 22 7 30 36

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - R1
     - An rcell's conductance follows the common mode of its ends: the input
       common mode 50 mV off moved T1's input rcells 15..24%.
     - high
     - One ``vcm`` from ``refstr`` is every CMFB's reference and an output
       the preamplifier follows (input common mode vcm +-1 mV); every OTA's
       output common-mode error is printed.
     - ``ac`` at ff_cold runs two more decks with the input common mode at
       vcm +1 mV and -1 mV (rows edge_cm_hi, edge_cm_lo, ripple_cm_hi,
       ripple_cm_lo); ``ac`` prints ``cm_err_*_mv`` for each OTA position.
   * - R2
     - The tau budget left out the replica OTA's offset, and a slope-based
       figure hides it.
     - high
     - The replica auto-zeroes its OTA during precharge, so the offset enters
       once, as Vos/Vin in the slope. ``cal`` takes tau as the replica's own
       R C at the frozen code, in a ramp at that code.
     - Rows tau and tau_mismatch (``cal``, every corner and sample).
       ``make review-r2`` plants a known offset in the replica's OTA in a
       copy and compares the shift in tau_err_pct with the one expected:
       a 6 mV offset moved tau_err_pct from -1.295% to
       +0.753% at tt (code 56 to 54), +2.048% against the +2.000% expected
       from Vos/Vin (`make review-r2` on b94ea95, schematic).
   * - R3
     - A 0.4 V differential threshold needs twice the OTA's swing.
     - high
     - Vin = Vth = 0.3 V, a two-input StrongARM decides the zero crossing.
     - ``cal`` prints the replica's output extremes during the search and the
       OTA's gain in the ramp (``ota_gain_db``) at every corner.
   * - R4
     - The binary search rounds down by up to a full step.
     - medium
     - The DAC searches at mid-steps: a half unit is bypassed during the
       search and the other after it, so the frozen code is the nearest.
     - Row dac_half_step (``dac``, codes 8, 64, 119, every corner). The logic
       bench's nearest-code case comes with the logic bench (listed in
       ``signoff/pending``).
   * - R5
     - Start-up and failure handling were open loop: rst_n released during
       the supply ramp or before the bias starts could rail the code.
     - high
     - ``bias_ok`` gates the logic; reset values are defined; ``cal_err``
       flags a railed code or a stuck comparator after one retry; the
       datasheet asks for rst_n only after vdda reaches 1.62 V.
     - ``startup`` (bias on a 10 ms ramp, a step start, a forced dead start,
       bias_ok's threshold). ``make review-r5`` (bench ``rst_partway``,
       schematic): the code calibrated at the corner's supply, held at
       1.52 V, and on a 100 us supply ramp with rst_n released at 30 us; the
       review asks for at most 1 apart. With the logic's wait after a late
       bias_ok (1facd05 on): 55, 55, 55 at tt (1facd05); 93, 94, 93 at
       ss_hot and 28, 28, 28 at ff_cold (e528744; at ff_cold the ramp's
       deck ran on past the bench's 30-minute time-out, and its code is
       read from its log). Before that wait, ss_hot froze 63 on the ramp
       (a33e215; design failure notes). At ss_cold the deck held at 1.52 V
       stops on d_cosim's time reversal (a33e215, 1facd05, ba9a7fd), so that
       corner has no figure (``signoff/pending``, review_r5_rst_partway).
       The logic bench's stuck-comparator and railed-code cases come with
       the logic bench.
   * - R6
     - The replica's tap current loaded the DAC string and vanished at
       power-down.
     - medium
     - The replica's taps are on their own string in ``refstr``.
     - ``cal`` prints ``vc_step_mv``, vc with the replica running against vc
       after power-down, in each corner's nominal draw.
   * - R7
     - A frozen code does not hold the edge when the die temperature moves.
     - high
     - Reopened as S1 below: vc follows temperature.
     - See S1.
   * - R8
     - No ripple budget: rounding and excess phase break 0.8 dB.
     - high
     - Every coefficient within +-0.25% after rounding; the typical excess
       phase of each rcell is cancelled by a small MIM.
     - ``make synth`` (the rounded response against the ideal); ``ac`` at
       every corner.
   * - R9
     - The calibration bench measured a state the filter never runs in.
     - medium
     - ``cal`` ramps the replica at the frozen code in the same mismatch
       draw.
     - tests/test_draws.tcl shows that two decks of one seed draw alike.
   * - R10
     - Smaller items: the comparator's output floating when off, a THD window
       that reads T2's ring, overload recovery unchecked, vcbuf's load.
     - low
     - The comparator's output sits at a rail when off; the THD window opens
       5 ms after the tone; vcbuf is checked over 5..60 pF.
     - ``cal`` prints ``cmp_off_v``; ``thd``; ``vcbuf_loop``. ``make
       review-r10`` (bench ``overload``) on a33e215 at the four corners
       (2026-12-25, schematic): 800 mVpp for 3 ms gave a differential
       output peak of 381..390 mV; 2.29..2.34 ms after the drop the output
       was within 1% of the deck that never overloaded (T2's own ring from
       the amplitude step included), 0.021..0.023% from 5 ms on, and vcm
       moved 0.03..0.07 mV (codes 55, 93, 88, 28 at tt, ss_hot, ss_cold,
       ff_cold).

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 22 7 30 36

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - 1
     - The frozen code lets the cutoff drift when the temperature moves
       after start-up.
     - high
     - The same case as S1.
     - See S1.
   * - 2
     - Shorting one half unit does not move the DAC by half a step.
     - medium
     - Two half units, one below and one above the taps, one bypassed at a
       time, each with its own path switch so the on-resistance cancels.
     - Row dac_half_step at every corner.
   * - 3
     - The tau budget omits the replica OTA's ramp lag.
     - medium
     - None needed: tau_err_pct is measured from the replica's own ramp at the
       frozen code, so the lag, the DAC step and every offset are in it.
     - Rows tau and tau_mismatch.
   * - 4
     - bias_ok can start the only calibration below the minimum supply.
     - medium
     - The datasheet's port table asks for rst_n only after vdda is at least
       1.62 V and vref has settled; bias_ok stays a check on the bias.
     - ``startup``; ``make review-r5`` (see R5).

Second round, on the first cut and the revised vc path
------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 22 7 30 36

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - S1
     - A frozen vc does not hold the edge over temperature: at ss_hot the
       rcell moves -31.8% from 85 C to -20 C.
     - high
     - vc = 0.97 V + S(code) (T / 300.15 K)^1.2: the DAC's string hangs
       from a 0.485 V pivot held by its own loop (cell pivot) and carries a
       delta-Vbe current defined across units of the string, less a flat
       part (cell span), so its span follows the law.
     - Rows drift_edge_hot_cold, drift_ripple_hot_cold, drift_edge_cold_hot
       and drift_ripple_cold_hot (bench ``drift``, ss_hot and ff_cold), met
       in CI's run of 489188d: edge 3,305..3,551 Hz, ripple at most 0.65 dB.
       ``make drift-mismatch`` on ba9a7fd (10 draws at ss_hot and ff_cold,
       schematic): every edge inside the limits (3,246..3,575 Hz), the
       ripple over 0.8 dB in 7 of the 40 cases (1.069 dB the worst), which
       draw 1 at ff_cold shows with no step at all (``signoff/pending``,
       drift_mismatch and ripple_mismatch).
   * - S2
     - THD misses at ff_cold (-43.7 dB against -50).
     - high
     - The rcells got 1.1 times the overdrive (segments and capacitors
       resized), and T1 runs at half gain with T2 at 6/7, so T2's input
       rcells see half the swing (per-section THD found them the source).
     - Row thd at every corner (-53.0 dB at ff_cold, the worst, in CI's run
       of 489188d); the per-section runs are in the design failure notes.
   * - S3
     - The replica measures a large-signal conductance, so the filter ran 3%
       slow at ff_cold.
     - medium
     - The replica's precharge taps sit at 1.020 times its input taps,
       which centres the typical tau error and the large-signal part
       (CI's run of d6c0851: tau_err_pct -1.13% at tt, -1.44 ff_cold, -0.71
       ss_hot, +0.32 ss_cold, and -2.05..+1.35% over the 40 mismatch
       draws; g_ls_ratio 1.004 at tt, 1.025 at ff_cold).
     - ``cal`` prints ``g_ls_ratio``; rows tau and tau_mismatch; ``ac``'s edge
       at every corner with its margin.
   * - S4
     - The replica's OTA stayed powered and kicked the filter's vcm by 28 mV
       at every trial.
     - high
     - After cal_done the replica OTA's bias is cut and its rail's header
       opens about 1 us later; its common mode comes from its own tap
       (vcmr) on a second string of ``refstr``; vcm carries 60 pF against
       the supply's steps through the CMFB sense wells.
     - ``function`` prints vcm_search_mv, vcm_off_mv, out_settle_ms, and
       idd_ua after power-down: vcm_search 0.34, 0.47 and 0.22 mV, vcm_off 0.43, 0.63 and 0.27
       mV, out_settle 0.92, 0.95 and 0.93 ms at tt, ff_cold and ss_hot
       (``signoff sim`` function on b94ea95); at ss_cold 0.22 mV, 0.29 mV
       and 0.93 ms, idd 162 uA (the same on the merged main of 4fcc1a8 and
       h-replica); rows vcm_search, vcm_off and out_settle at every corner
       in CI (CI's run of 489188d: vcm_search 0.19..0.49 mV, vcm_off
       0.21..0.59 mV, out_settle 0.92..0.95 ms).
   * - S5
     - The psrr rows never saw the clock, and nominal draws mean nothing for a
       symmetric circuit.
     - medium
     - ``psrr`` runs over the mismatch run in CI; the clocked 1 kHz figure is
       a recorded run over the whole mismatch run.
     - ``make psrr-clocked``: no figure yet. ``signoff/pending``,
       psrr_1k_clocked, says what its runs on ea44324 and 2a68899 gave.
       ``make psrr-mismatch`` on a33e215 (2026-12-25, schematic, AC
       analysis, clock still, 10 draws each): 85.5..109.3 dB at 1 kHz and
       84.5..101.0 dB at 100 kHz at ss_cold, 87.6..106.4 dB and
       86.9..108.7 dB at ff_cold (limits 40 and 30 dB).
   * - S6
     - The common-mode loop had 0.5 degree of margin, and the resizing took
       it under 45 (43.8 degrees at ff_cold).
     - high
     - The CMFB's PI zero moved a decade under the crossover (Rc 200 kohm,
       Cc_cm 12.8 pF).
     - Row ota_pm_cm, and the project's row ota_pm_cm_margin at 50 degrees,
       at every corner (``ota_loop``).
   * - V1
     - Resizing can't lift ff_cold to 1.12 V under the 1.45 V ceiling.
     - medium
     - Sized for 1.1 times the overdrive, so ss_hot's vc stays near 1.40 V
       and ff_cold reaches about 1.08 V; THD is helped by swing instead.
     - ``cal`` prints vc at the frozen code at every corner and sample (row vc_window, 1.00..1.45 V).
   * - V2
     - A current that grows as T^1.2 does not give a span that does, because
       res_high_po's body moves +4.8%.
     - high
     - The span current is a delta-Vbe current across a chain of the
       string's own unit, less a flat part, so I R follows T and the
       resistor's tempco cancels (cell span; the residue of the linear law
       against (T / 300.15)^1.2 is -0.36% at both ends).
     - Rows span_err_cold and span_err_hot (``dac``, every corner). At the
       corner crossings (``make crossings``, dac on a33e215, schematic) ff
       at 85 C and 1.62 V gives -0.54% (R and C high) and -0.67% (low) at
       85 C, outside +-0.5%: the span cell's output runs short of headroom
       at the lowest supply (``signoff/pending``, crossing_span_hot).
   * - V3
     - vcbuf's offset is a pivot error that one calibration can't remove.
     - high
     - vcbuf's input pair is 1000 um2 a side with the loads' share kept low
       (vcbuf_offset sigma 0.436 mV on 2c06182, 10 draws at tt), and the
       pivot loop's own offset is in row dac_pivot (0.586 mV sigma at the
       DAC on 2bcf4bc, 10 draws at tt; limit 0.75 mV, 1.5 mV at vc).
     - Rows vcbuf_offset and dac_pivot (sigma over the mismatch run at tt);
       ``make drift-mismatch``.
   * - V4
     - The edge budget did not close (9.2% against 6%).
     - high
     - Closed at 5.8%: tau 3% centred, large-signal 0.5%, temperature 1%.
     - ``ac`` and the drift rows at ff_cold with their margins.
   * - V5
     - The clocked 1 kHz supply rejection was measured in no run.
     - medium
     - The make target covers the whole mismatch run.
     - ``make psrr-clocked`` (see S5).

Found after the reviews
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 5 22 7 30 36

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - A1
     - THD -45.3 dB at ff, 85 C, 1.62 V: the CMFB's sense devices left
       saturation.
     - high
     - The CMFB mirror at W/L 0.5 takes r 0.07 V lower; xq1/xq2 and
       xm9/xm10 wider keep the CM margins.
     - Row thd_hot_lowv (-59.1 dB); ``make crossings``.
   * - A2
     - vcbuf: edge 3,634 Hz after -20 to 85 C at 1.98 V, ff; loop 43.7 degrees
       behind the DAC string at ss_hot.
     - medium
     - Input pair on its own quiet n-well; top sources at W/L 11.
     - Rows drift_edge_cold_hot_hv, vcbuf_pm_ip, vcbuf_pm_ip_top.
   * - A3
     - rst_n released 2 us after a 1 us ramp, or pulsed 2 us, froze 63 at
       ss_cold against 88.
     - medium
     - Datasheet: release 150 us or more after the supply; low 10 us or more.
     - Calibration-deck runs at ss_cold (13dea4e).
