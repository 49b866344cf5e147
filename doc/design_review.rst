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
     - pixel_edge (q_fc, dv_stop_mv), pixel_rate (untrimmed_rate); the
       model agreement is pending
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
     - SETTLE is a parameter of 480 clocks, reset lasts 50 us after iref
       is present, and calibration is budgeted at 1.25 ms.
     - pd_settle (settle_us, outside the configuration), whole (reset held
       50 us from a dark pixel 0); the model's settling check is pending
   * - R4
     - Keeping a bit while the count exceeds the target leaves each pixel
       slow by up to one step. With the MSB-step DNL the worst of 200 rows
       reaches 4.6 to 5.5%.
     - high
     - A bit is kept while the count exceeds the target less half a code
       (target/88).
     - tests/logic (decisions at the half-code edge); cal_error and the
       logic bench are pending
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
     - rst_n must stay low for at least 50 us after the later of its
       assertion and iref becoming valid, on every reset. The rule is in
       the README's integration table.
     - whole (reset from a dark pixel 0, held 50 us); a recalibration
       case from done with the minimum pulse is pending for the model
   * - R11
     - After a late acknowledge the membrane has risen to avdd, and the
       reset must remove the whole distance to the threshold, which the
       20 ns receiver never exercises.
     - high
     - pixel_edge measures the reset after a normal and after a late
       acknowledge and reports the worse, and the vrefr current is sized
       for the late case.
     - pixel_edge (reset_time, request_hold)
