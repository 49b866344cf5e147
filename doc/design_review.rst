Design review
=============

The plan was reviewed before design work by reviewers who read only the
specification, the plan, the locked limits and the tool notes. A second
reading of the plan later added R9 to R11. Each finding below is a failing
case worked by hand from the kit's model files. The table keeps the case,
its severity, the fix and the run that covers it. A run named as pending
is listed in ``signoff/pending`` and does not exist yet.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The starved first inverter answers slowly, so the reset pulls the
       membrane 90 to 140 mV below the threshold. The charge of a period
       grows from 24 fC to 36 to 40 fC and the mid-code rate at 1 nA falls
       under the untrimmed floor.
     - high
     - The mirror's mid-code gain is set from the measured charge per
       period (about 1.5), the reset current is about 1 uA, and the model
       takes the charge from the benches at each corner.
     - pixel_edge (q_fc, dv_stop_mv), pixel_rate (untrimmed_rate),
       model_agree (model_agreement, the charge taken from the
       characterisation at the corner)
   * - R2
     - Left alone, firing takes 0.25 us at 10 nA and 2.5 us at 100 pA. The
       charge lost meanwhile grows as the square root of the input and
       bends the rate by 4 to 6%.
     - high
     - A firing accelerator was planned. The one built, a PMOS gated by the
       starved node, did not shorten the firing time and was removed (see
       the design notes). The firing time stays input dependent, 465 ns at
       100 pA and 244 ns at 10 nA at tt, and is listed as open.
     - pixel_edge (t_fire_100p_ns, t_fire_10n_ns), pixel_lin (linearity,
       4.33% at tt, missed at ss with 5.01%)
   * - R3
     - The pd node settles with a tail of 33 to 36 us at ss and 0 C, longer
       than the first planned wait, and successive approximation never
       revisits a wrong MSB.
     - high
     - SETTLE is a parameter, set from the mirror output's settling
       measured on the extracted pixel: 1300 clocks against 112.5 us at
       tt. The reset lasts as long. Calibration then takes 1.71 to 1.83 ms,
       over the 1.5 ms row, which stays open until the pixel's pd node is
       lighter.
     - model (the settling judged at the mirror's output, cal_time,
       cal_error), logic (SETTLE gap, calibration time); cal_time and
       logic_bench in pending
   * - R4
     - Keeping a bit while the count exceeds the target leaves each pixel
       slow by up to one step. With the MSB-step DNL the worst of 200 rows
       reaches 4.6 to 5.5%.
     - high
     - A bit is kept while the count exceeds the target less half a code
       (target/88).
     - tests/logic (decisions at the half-code edge), model (cal_error
       over 200 rows), logic (every pixel within 4.5%)
   * - R5
     - At ss, 1.08 V, 0 C the starved node limits the request edge to 12
       to 17 ns.
     - high
     - Two plain inverters of rising size drive the open-drain device,
       which is sized for 40 uA plus the pull-up current.
     - pixel_edge (request_edge at ss_1v08_0c)
   * - R6
     - With avdd at 1.32 V and dvdd at 1.08 V, an open PMOS branch switch
       gated at dvdd leaks more than the small branches carry.
     - medium
     - Every branch is steered between the membrane and a dump node, and
       its switch gates are driven by inverters on avdd inside the pixel.
     - trim; the crossings with avdd and dvdd 0.24 V apart are pending
   * - R7
     - The passive crossings (bcs at 1.08 V, wcs at 1.32 V) move the charge
       per period from 19.4 to 29.0 fC before the reset overshoot.
     - medium
     - The charge is budgeted over 31 to 45 fC and the crossings of
       pixel_rate run outside CI.
     - crossings, pending
   * - R8
     - The whole bench, the model bench and a model fault fill 8 cores for
       30 minutes only with perfect packing.
     - medium
     - Transients start from their DC point, gains come from operating
       points, long benches set minutes, and the model fault is aimed at
       model_agreement.
     - .ci/run wall time, recorded in the README
   * - R9
     - A firing accelerator that copies the first inverter's current adds
       its 20 nA to the membrane through the whole ramp, because the
       starving device conducts until firing. A 1 nA pixel would fire every
       1.8 us and a dark pixel would fire too.
     - high
     - No copy of the inverter's current feeds the membrane. The PMOS
       accelerator gated by the starved node, off during the ramp, was
       built and then removed because it did not help (R2).
     - pixel_rate and idle (a 20 nA copy would show in both), pixel_lin
   * - R10
     - A short reset pulse after done gives pixel 0 no settling time,
       because iref has long been present but pd0 only now starts to fall
       from dark. The first count reads high, the MSB is kept and the
       pixel ends 9% fast.
     - high
     - rst_n must stay low after the later of its assertion and iref
       becoming valid, on every reset, for as long as SETTLE (130 us; 50 us
       before the pd node's settling was measured on the extracted pixel).
       The rule is in the README's integration table.
     - logic (recalibration from done with the shortest reset the rule
       allows), model (reset held as long), whole (pd0 started at its
       6 nA level)
   * - R11
     - After a late acknowledge the membrane has risen to avdd, and the
       reset must remove the whole distance to the threshold, which the
       20 ns receiver never exercises.
     - high
     - pixel_edge measures the reset after a normal and after a late
       acknowledge and reports the worse, and the vrefr current is sized
       for the late case.
     - pixel_edge (reset_time, request_hold)
   * - R12
     - The charge of a period was set by charge sharing into the reset
       stack, an acknowledge-dependent hysteresis and the loop delay (17 to
       19 fC of overshoot in 26 to 32 fC).
     - high
     - The reset source keeps its own source on avss under two switches,
       the node under the top switch rests at avdd, and the first stage is
       boosted during the reset by copies of both halves. The overshoot
       remains but tracks: on the extracted pixel the charge of a steady
       10 nA period is 49.2, 54.0 and 43.9 fC at tt, ss and ff (pixel_edge,
       extracted pixel), within 12% of tt, of which the run past the
       threshold is about a third.
     - pixel_edge (q_fc, cmem_ff, ramp_mv); charge_overshoot in pending
   * - R13
     - The acknowledge cut the kick short at ff, and reset_ns was timed to
       a node that the acknowledge drives directly.
     - high
     - The feedback capacitor is driven by a two-inverter kick driver and
       the request driver is fed from the kick node. reset_ns runs from ack
       to the membrane within 5 mV of its post-reset level.
     - pixel_edge (kick_swing 1.00 at ff, reset_ns)
   * - R14
     - The mirror's input diode left saturation at ff, and the dantenna's
       dark current was 246 pA at 70 C.
     - high
     - The photodiode is the kit's dpantenna, whose model gives 4.0, 3.2
       and 8.5 fA at tt, ss and ff (mirror, idark_pa; the 1.5 to 3.4 pA read
       earlier was gmin). The input diode is still at 2.4 UT at 100 pA at
       ff and 70 C, where the mirror gain at 100 pA is 3.25 against 2.20 at
       10 nA on the extracted pixel.
     - mirror (rows mirror_gain_spread and vmem_dark), pixel_rate; both
       rows in pending
   * - R15
     - Firing took 430 to 770 ns and depended on the input.
     - high
     - A current-limited regeneration from vout finishes the fall of the
       starved node. On the extracted pixel t_fire is 496, 688 and 306 ns
       at 10 nA and 356, 534 and 76 ns at 100 pA at tt, ss and ff
       (pixel_edge), because the membrane runs past the threshold while
       the starved stage answers; two regenerative first stages tried in a
       core harness are recorded in the design notes.
     - pixel_edge (rows firing_time_10n, firing_time_100p and dead_time);
       all three in pending
   * - R16
     - The trim range ran out at ff (code 1.5 of 31 for a nominal pixel).
     - high
     - The charge tracks over the corners and the target count is 183,
       four 6 nA periods of a settled nominal drawn pixel at code 16 at
       tt. The whole bench prints code_needed.
     - whole (code_needed); pd_settling in pending
   * - R17
     - A lone pixel on the bias ran 8 to 12% slow against the row.
     - high
     - pixel_rate and pixel_edge load vbn_starve and vrefr with the
       further pixels' bias units (bench/row_load.spice), the selector and
       the wire loads. The agreement with the whole bench is missed because
       pd0 has not settled after 50 us.
     - pixel_rate, whole; row_agreement in pending
   * - R18
     - The reset stack leaked 155 pA out of vmem at ff and 70 C.
     - medium
     - Only the top switch's 3 um of drain touches vmem, and the switch is
       open while a request waits for its acknowledge (P2).
     - mirror (row vmem_dark, the membrane's current beyond the mirrored
       photocurrent at 5 pA, which nets the reset stack's leakage against
       the mirror's output near zero gate voltage; 122.7 pA at ff, pending).
       The reset stack's leakage alone is not measured on the drawn pixel.
   * - R19
     - The untrimmed pixel spread was 4.0%, mostly thresholds.
     - medium
     - The thresholds no longer set the charge. Over 32 seeds at tt the
       spread without the bias is 3.26% one sigma on the extracted pixel,
       and over 8 seeds the firing core alone gives 2.81%, the mirror 0.95%
       and the bias 0.99% (make spread, doc/untrimmed_spread.rst).
     - make spread; untrimmed_pixel_spread in pending
   * - R20
     - Benches overstated or missed: the trim steps from operating
       points, a threshold from a transient fallback, an ideal ack bridge,
       linfit without a current check, a worst-of test in one order, idle
       and pd_settle.
     - medium
     - trim_rate checks the rate at codes 0, 15, 16, 17 and 31 by
       transient; the receiver drives ack through a kit buffer; linfit
       checks the deck's current list and its worst-of test has both
       orders; pd_settle's average is a tested script; pixel_edge takes
       the threshold from the 100 pA ramp instead of an operating point.
     - trim_rate, pixel_edge, unit tests, pd_settle
   * - R21
     - Logic: watchdog length, testbench blind spots, no clock gate.
     - medium
     - A watchdog of 400 cycles, about four times the longest 6 nA period.
       The kit's sg13g2_lgcp_1 stops the clock at done. The request
       toggles clear with the synchronised reset, so a reset held from
       time zero clears them. The logic bench checks the specification's
       outcomes around the row model, and the flow constrains each request
       as an asynchronous clock.
     - logic (logic_bench, logic_reset), flow (flow_violations,
       flow_setup_slack, flow_hold_slack), fault_logic, make mutants
       (doc/mutants.rst, three mutants caught)

The revised pixel (doc/pixel_plan.rst) was reviewed by one reviewer with no
part in it, who read the specification, the plan and the netlists and ran
schematic decks of their own at the corners and crossings. The plan was
written while the mirror still had a level-shifted input, so P4 records the
difference.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - At ff and 70 C the plain input diode sits at 65 mV at 100 pA, the
       mirror puts 62 pA into vmem at zero input, and the vmem current at
       100 pA is 12.6% above the line through 1 nA and 10 nA.
     - high
     - Not fixed. The level-shifted input that met the headroom could not
       be simulated in decks of several pixels.
     - mirror (rows mirror_gain_spread and vmem_dark), pixel_lin; both
       rows in pending
   * - P2
     - At ff and 70 C the off acknowledge switch drained a waiting
       membrane, so the request released after 5 us.
     - high
     - The top switch closes only while vout and ack are both high.
     - pixel_edge (req_held over a 30 us wait)
   * - P3
     - pd settles slowly when the reference is switched on (98% after
       about 60 us at tt), so the first count after a 50 us reset is low.
     - high
     - Not fixed; the settling feeds SETTLE and the reset rule of the
       row model.
     - whole (first_count, code_needed); pd_settling in pending
   * - P4
     - The plan and the netlist disagree on the input stage and the gain.
     - low
     - The plan was written before the level shift was dropped; the
       netlist and the design notes are current.
     - design notes
   * - P5
     - t_fire is 93 to 103 ns at tt and ss at 1 nA, over the 80 ns aim.
     - medium
     - Not fixed.
     - pixel_edge (rows firing_time_10n and firing_time_100p); both in
       pending
   * - P6
     - At ss a latched state exists up to 90 mV under the threshold.
     - low
     - Not fixed; one handshake clears it.
     - latch_below_threshold in pending
   * - P7
     - The documents gave the supply current and period only for pixels
       firing apart, the bias loops' margin only as unbuilt, and no
       linearity fit.
     - low
     - Each is now stated.
     - documents; bias_stability in pending
