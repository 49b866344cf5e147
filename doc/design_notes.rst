Design notes
============

Each note records a failure met during design, its cause and the fix. Figures
come from schematic runs with ``signoff sim`` at the named corner, without
mismatch unless stated.

Pixel
-----

Reset current ratio
   The first cut mirrored a 0.15 um wide vrefr diode into a 10 um wide reset
   source. In weak inversion the narrow-width threshold shift made the reset
   current 2.6 times the intended value at tt, 3.5 uA at ss and 0.7 uA at
   ff, which caused the large overshoot at ss and a 55 ns reset at ff. A
   single 25 um device gave 4.2 times the current of 25 unit copies, and an
   l = 0.5 um pair 7.8 uA from drain-induced barrier lowering. The diode and
   the reset source are now the same w = 1 um, l = 2 um unit, the source
   being 25 of them (1.43, 1.22 and 1.86 uA at tt, ss and ff).

Coupling into vrefr
   The reset source's gate-drain capacitance kicked the high-impedance
   vrefr line when the stack turned on, and the membrane was pulled to
   -0.1 V. vrefr carries a 200 fF hold capacitor, and vbn_starve one of
   100 fF.

Overshoot of 200 to 330 mV
   The starved node must rise about 0.3 V at 20 nA before vout stops the
   reset, so the reset ran far past the threshold and the charge per period
   reached 45 to 58 fC. A pull-up that ack enables beside the first
   inverter's own now raises the threshold by about 73 mV during the reset,
   and the second inverter's pull-down is a current source of about 3 nA
   with a strong branch enabled by ack. dv_stop, taken where vout falls
   through half the supply, is now 110 mV at tt, 133 mV at ss and 64 mV at
   ff. A weaker assist cut the hysteresis but raised dv_stop to 89 mV and
   the reset to 53 ns, and was reverted.

Pixel stalled at ff and 70 C
   At 100 pA the pixel never fired, because the gate of the ack device in
   the reset stack leaked about 0.9 nA from the membrane into ack. The
   device is now 0.3/0.13, the least gate area on the membrane.

Firing accelerator removed
   A PMOS from avdd gated by the starved node, in series with devices that
   ack and vout turn off, stays off during the ramp as it must. It did not
   shorten the firing time measurably, because the starved node has to fall
   a threshold voltage before the device conducts, which is most of the
   firing time, and a wider device loaded the starved node and slowed it.
   A latch from the starved node gated by vout was bistable against the
   pull-up and broke the threshold sweep. Both were removed. t_fire stays
   at 465 ns (100 pA) and 244 ns (10 nA) at tt, and the linearity row is
   judged on the measured rates.

Timestep too small as a pixel fires
   Transients stopped on a too small timestep as a pixel fired or crept
   through its threshold, with the photodiode (the kit's dantenna) named
   as the device in trouble. With the diode's series resistance or its
   soft breakdown removed from a local copy of the model the same run
   went through, and so did a plain 100 fF capacitor in its place, so the
   Newton iteration fails on the diode's internal node. In the whole
   bench a current tolerance of 1 fA made it worse and 100 fA passed, while
   the linearity benches need 1 fA to get through the slow creep. Every
   bench runs at abstol 100 fA, two decades under the smallest
   photocurrent, and the linearity benches at 1 fA. The linearity benches
   and the whole bench also need the trapezoidal method and 100 iterations
   a time point. The whole bench runs at reltol 1e-3, which is ample for
   counts of clock cycles. The linearity benches need reltol 1e-4 to get
   through ff at all, and their figure moves by 0.3% between 1e-3 and 1e-4
   at ss. The threshold sweep of pixel_edge needs 500 iterations
   for its DC points. The benches keep the kit's model unchanged.

Charge of a period set by the overshoot
   The reset ends when the boosted first stage lets vout fall, but its
   output current grows only exponentially as vmem passes the threshold at
   about 10 mV/ns, so vmem runs on by 140 to 170 mV before the reset
   stops. The charge of a period is about 50 fC instead of the 24 fC kick.
   Three attempts are recorded: a boost of ten copies of a w=0.3 l=2 stage
   (100 mV), fifty copies (100 mV, with a heavier membrane), twenty copies of
   a w=0.15 l=0.5 stage (97 mV). Because the overshoot is set by the ratio of
   the reset current to the boost current and by nUT, the charge tracks over
   the corners (period at 10 nA 4.99, 5.03 and 4.84 us at tt, ss and ff in
   a one-pixel scratch run), and the mirror's gain was raised to 2.1 to
   match it.

Reset stack leakage and kick into vrefr
   With the reset source's drain on vmem, its 40 um of NMOS drain leaked
   about 80 pA out of vmem at ff and 70 C. The source now sits under a 3 um
   switch that vout closes. With the acknowledge switch under the source,
   the source terminal of its forty units dropped 0.34 V when ack rose and
   pulled vrefr down by 45 mV, which cut the reset current to a third. The
   acknowledge switch now sits above the source, whose own source stays on
   avss, and the source is ten units of a 160 nA vrefr unit, so its drain
   capacitance is a quarter of what it was.

Operating point with several pixels
   With the new pixels most decks of two or more pixels found no operating
   point, and the transient fallback failed too. A shunt of 1 TOhm on every
   node and 500 iterations for the operating point (rshunt=1e12,
   itl1=500) made every deck converge. The shunt was thought to draw about
   1 pA from pd and vmem, but it loads the devices' inner nodes too (see
   the node shunt note below), and it now sits at 1 POhm. Free-running
   membranes are
   held by a bench switch for the operating point and let go 10 ns into the
   run, so the operating point never has to solve a firing pixel.

Level-shifted mirror input abandoned
   A source follower from pd to the mirror's gate line kept the input diode
   at 6.7 UT at 100 pA at ff and 70 C, but it needed a 1 pF compensation
   capacitor, pd then settled in 104 us at ss and 0 C, and decks with more
   than two pixels found no operating point even with the shunt. The input
   is a plain diode of 21 units again, at about 2.4 UT at 100 pA at ff and
   70 C (input drain voltage and mirror gain are listed as open).

Regeneration latch and the operating point
   A full-strength pull-down on the starved node gated by vout made the
   pixel bistable under the threshold, and the operating point of the row
   alternated with the receiver without end. The regeneration is now limited
   to five bias units, so no latched state exists while vmem sits under the
   threshold.

Extracted membrane wiring
   The first drawn pixel carried about 77 fF of wiring on vmem, because the
   vmem track ran the full 230 um of a long channel. A squarer mirror with
   the membrane's devices and both capacitors at the array's vmem wire cut
   it to 23 fF. The per-unit switches of the next note raised it to 53 fF,
   which does not change with the code. pd carries about 430 fF, almost
   all of it the field poly of the mirror gates over the n-well, which
   only the unit's size sets.

Firing path wiring
   In the first drawing the starved node carried 29 fF of wiring, 10 fF
   of it to vout, and vout 25 fF. The starved node is pulled down by 20 nA,
   so at 10 nA the membrane passed its threshold by about 70 mV before the
   kick and the 6 nA period grew from 4.5 to 5.45 us. The core is now one
   block of two facing rows with its own short tracks, with 7.3 fF on the
   starved node (1.4 fF to vout), 9 fF on vout and 6.7 fF on kick.

Mirror gain of the drawn pixel
   With the node shunt fixed and the pixel extracted, the rate at 1 nA and
   code 16 fell to 32.7 kHz at tt and 32.0 kHz at ss (pixel_rate, no
   mismatch), near the 31.25 kHz floor, because the charge of a period is
   49 fC at tt against 39 fC on the schematic. The input now has 20 units
   instead of 25, for a mid-code gain of 2.2, and the same runs give 40.5,
   39.5 and 43.0 kHz at tt, ss and ff.

Node shunt on the device's inner nodes
   The row's decks ran with a 1 TOhm node shunt (rshunt) so that decks of
   several pixels found an operating point. ngspice puts that shunt on
   every node, also on the inner nodes of each PSP device, so every mirror
   gate drew about 1 pA and pd lost about 85 pA at tt on top of the
   photocurrent. With gmin at its default 1 pS across each junction, the
   mirror bench at tt (schematic) gave a 100 pA gain of 3.31 against 1.77
   at 10 nA and an offset of 148 pA, and the photodiode's dark current
   read 3.9 pA, which was gmin alone. With the shunt and gmin at 1 fS the
   same deck gives 1.87 against 1.76, an offset of 9 pA and 4 fA of dark
   current. Every earlier figure at 100 pA carried this error.

Branch wiring on the membrane
   Each trim branch was one node gathered across the common-centroid array
   and switched to vmem or to the dump node. A joined branch brought its 22
   to 34 fF of gathering wire onto the membrane, so the membrane
   capacitance changed with the code. On the extracted pixel at tt the
   6 nA rate was 175.9 kHz at code 15, 187.5 kHz at 16 and 186.6 kHz at 17,
   falling from 16 to 17. Every trim unit now has its own join and dump
   switch at its drain, and each unit's node carries under 1 fF, so the
   code-dependent capacitance grows with the joined units. A join alone
   with the unit left floating when off is not enough: the minimum PMOS
   leaks 185 pA at zero gate voltage at ff and 70 C, far more than a
   unit's 4 pA at 100 pA, so the off unit would still feed the membrane.

Transients stopped at the photodiode
   With this pixel, transients stopped on 'timestep too small' at the
   kit's dpantenna (its dparea junction) in some runs at every corner, as
   a pixel fired. ngspice's diode convergence test compares the change of
   the diode current, including the companion conductance C/h of its
   82 fF junction, with abstol. The membrane's edge moves pd by a little
   through the mirror gates, so each Newton step on pd must shrink with
   the time step h, and once a step is cut the test cannot be met again.
   The pixel_lin transients were split into 21 decks (seven currents at
   tt, ss and ff). Gear and trap at reltol 1e-4 to 5e-3 with abstol 1 fA
   to 10 pA, and trap with 1000 iterations a time point, each left 2 to 8
   of them stopped. A charge tolerance of 1e-16 C keeps the steps short as
   the membrane nears its edge. With it trap and gear at reltol 1e-4
   stopped none of the 21, at abstol 1 fA or 100 fA, while trap at reltol
   1e-3 still stopped 2. Trap costs 1.6 times the default run time and
   gear 2.4 times. Every pixel bench runs with trap, reltol 1e-4, abstol
   1 fA and chgtol 1e-16.

Free-running pixels in one deck
   A deck with a pixel held just under its threshold found no operating
   point at ss, so the 100 pA pixel of pixel_edge is held by a bench
   switch and let go under its threshold. Its hold level came from the
   10 nA pixel's first spike, but at 10 nA the membrane passes the
   threshold by 30 to 70 mV before vout leaves avss, because the starved
   first stage is slow, and the slow pixel fired while held. The bright
   pixel now ramps at 1 nA to its first spike, where the overshoot is a
   few mV, and then steps to 10 nA. The slow pixel's hold is set 20 mV
   under the bright membrane there and released 300 ns later, since a
   hold and a release changed at the same instant let the membrane go
   from its old level. At ff the bright pixel needs 36 us to reach its
   first spike from its hold, so the run lasts 80 us.

Kick swing against the logic supply
   pixel_edge took every threshold from dvdd, the request's supply, also
   for the kick, vout and the kick's swing, which belong to avdd. At the
   sign-off corners both supplies are equal, but at the crossing with avdd
   at 1.08 V and dvdd at 1.32 V the swing read 0.82, and t_fire at 100 pA
   read 335 ns against 439 ns. The pixel's own nodes are now measured
   against avdd (kick swing 1.01 there, signoff sim of pixel_edge at
   tt_a1v08_d1v32_27c).

Rate-dependent run past the threshold
   The dead time that bends the rate at 10 nA is mostly the membrane's run
   past the threshold while the starved first stage answers. In a core
   harness (the pixel's core from the netlist with the extracted wiring of
   the drawn pixel as fixed capacitors, 22 nA and 2.2 nA into vmem for
   10 nA and 1 nA through the mirror, the bias loaded by seven pixels;
   schematic, no mismatch) the two periods give a dead time of 474, 619
   and 321 ns at tt, ss and ff, and at tt vout passes 0.3 V with the
   membrane at 879 mV at 22 nA against 843 mV at 2.2 nA: 36 mV later at
   the fast ramp, about 316 ns of the tt figure. The stage gives its
   20 nA only once the membrane is a few nUT past its trip, and the
   starved node must fall about 0.3 V before the second stage's PMOS
   conducts against its 20 nA. Two first stages were tried in the harness
   and set aside:

   - A PMOS diode in series under the input PMOS, as a replica of the
     second stage's PMOS, holds the starved node about 0.26 V under avdd,
     so the second stage sits near its trip. The dead time at tt rose to
     621 ns: vout rose slowly from 0.06 V, and the starved node still had
     to fall 160 mV before vout reached the kick driver's threshold
     (46 mV later at 22 nA than at 2.2 nA).
   - The same with a PMOS on the starved node mirrored into the
     regeneration pull-down, for a current feedback that engages as the
     node starts to fall. In the first sizing the second stage crept up
     to its trip at rest and fired the pixel under the first stage's
     threshold, and the reset stopped within 30 mV. With each of the five
     sizings tried the period at 1 nA was 0.83 to 1.14 us at tt, and 7.9
     and 10.9 us at ss in the two runs at ss that ended.

   A first stage that fires without the run past also loses most of the
   charge that the run past adds at 1 nA (vout passes 0.3 V with the
   membrane at 843 mV at 2.2 nA, against a DC trip of 756 mV at tt: about
   17 fC of the 49 fC), so its charge of a
   period nears the 24 fC kick and the mirror's mid-code gain must fall
   from 2.2 to about 1. The first stage, the reset's stop level and the
   mirror's unit count, and with them the drawing, are to be redesigned
   together; linearity at ss and the firing and dead-time budgets stay
   open until then.

Request released while it waits
   With the acknowledge withheld, the request at ff and 70 C rose again
   5.0 us after it fell and the pixel reset itself (pixel_edge with the
   acknowledge 30 us late, extracted pixel). While the request waited,
   vout held the top reset switch closed, so the off acknowledge switch
   (2 um by 0.5 um) had the whole kicked membrane across it with its
   source at avss. Its off current, about 12 nA at ff and 70 C, drained the
   membrane down to the first stage's threshold. tt and ss held the whole
   30 us. The late acknowledge of pixel_edge used to come 1 us after the
   request, shorter than the 4 to 6 us that the leak needs, so the row
   passed. The top switch now closes only while vout and ack are both high,
   through a pass gate that ack opens, and its gate is held at avss
   otherwise. The node under it rests at avdd whenever it is open, so
   nothing drains the waiting membrane, and the request holds the 30 us at
   every corner. A second lift on that node gated by ack, with the top
   switch left on vout, was set aside without a run, because the closed
   switch would feed the waiting membrane from avdd and lengthen the late
   reset. The closing switch no longer shares the lifted node's charge into
   the membrane at firing, so the charge of a steady 10 nA period rose from
   49.1, 54.0 and 43.8 fC to 52.7, 57.2 and 47.9 fC at tt, ss and ff, and
   the reset takes 34.8, 45.3 and 25.3 ns instead of 31.6, 41.9 and
   22.2 ns (signoff sim of pixel_edge on the extracted pixel). pixel_edge
   now runs to the end of the wait, with the bright pixel dark once the
   request has fallen, which takes about 6 minutes a run at tt instead of 4
   (signoff sim beside other runs).

Calibration error at ss after the gated reset switch
   With the larger charge of a period, the model bench at ss (signoff sim
   on commit 26835fe, time-out lifted in a local copy of the
   configuration) left 14 of the 1600 pixels of its second sample at
   code 31, and cal_error there rose to 7.83% against 4.5%, where the
   first sample gave 2.60% and tt and ff stayed under 2.6%. The untrimmed
   worst pixel at ss was 38.5% off the target, beyond the trim's 35%. The
   input diode now has 19 units instead of 20, which raises the mid-code
   gain from 2.2 to 2.32 and moves the nominal pixel at tt from code 16.7
   to 14.3 (whole bench), so the slow pixels at ss are back inside the
   trim range. cal_error at ss is 2.19% and 2.01%, with the untrimmed
   worst at 27.1% and 29.9% (clean-clone CI run on commit af02f54). The
   trimmed p95 mismatch rose from 1.14 and 1.09% to 1.26 and 1.24% at tt,
   from 1.58 and 1.71% to 1.73 and 1.72% at ss and from 0.93 and 0.90% to
   0.95 and 0.98% at ff, as the nominal pixel now calibrates where a code
   is a larger share of the gain. The mirror gain at 100 pA rose against
   that at 10 nA, and mirror_gain_spread at tt went from 4.9% to 6.1%. The
   odd input group needs three dummies in the array, so the drawn pixel
   grew to 156.95 x 80.91 um.

Reference and selector
----------------------

Off mirror leaking into the pixels
   With ref_en low the shared line was meant to float up to pd, but an
   sg13_lv_nmos leaks about 130 pA at zero gate voltage even at l = 4 um,
   so the off mirror held the line near avss and the off switches drew 12
   pA (tt) to 175 pA (ff, 70 C) from each pixel. ref_en now cuts the
   output, and a long, narrow PMOS pulls the line to avdd, so every off
   switch sees a negative gate voltage.

pd settling from dark
   On the drawn pixel pd carries the gates of 79 mirror units and about
   430 fF of wiring, so from dark it takes 79.1 us at tt to bring the
   current into it within 0.3% of its final value (pd_settle, extracted
   pixel), against the 50 us reset that pixel 0 has and the 48 us SETTLE
   of the others. Smaller units would settle faster but raise both the
   mismatch and the output at zero gate voltage of vmem_dark, and a
   boosted reference at selection needs a control line from the logic.
   Not fixed; SETTLE and the reset rule are to be set with the row model.

Reference copy high at ff
   The selector's cascoded copy repeats the bias stack exactly, yet gives
   6.23 nA at ff and 70 C (+3.8%, reference bench with the extracted
   pixel). There the reference's gate sits at only 144 mV, so the stack's
   wide upper device, whose drain is its gate, runs with 5 mV across it,
   while the copy's upper device is saturated under pd and holds its tail
   at 220 mV against vbn's 139 mV. Three changes were tried. A wider upper
   device made it worse (+7.6%), and narrower devices in both places
   starved the lower device (+5 to +7%). The copy's upper device alone at
   2.2 um gave -1.2%, -1.2% and +1.5% at tt, ss and ff (scratch runs of
   the reference bench and a signoff run at ff), but with it the whole
   row's operating point at ss kept iterating between the analog part and
   the logic (more than 40 passes of gmin stepping against 3, in a plain
   run of the whole bench's deck beside one with the old copy), so the
   exact copy was restored. The reference at ff stays open.

Switch junction leakage
   The drain of a 1 um wide steering switch leaked 8.6 pA into pd at ff and
   70 C. A 0.5 um switch halves it for 25 mV of headroom.

Whole circuit
-------------

No DC point with the receiver in the loop
   The request and acknowledge loop through the receiver has no steady
   state, so the operating point iterated without end. Every membrane is
   now given an initial voltage, staggered for the lit pixels so that they
   fire out of step.

Logic outputs at zero in the DC point
   d_cosim does not evaluate the logic in the operating point, so the row
   starts with sel and ref_en low and pixel 0 dark. The whole bench
   therefore holds reset for 50 us of simulated time and lets pd0 settle
   from dark, as it would after power-up. Verilator's --x-initial-edge
   lets the asynchronous reset act at the first evaluation, before any
   clock edge.

Dark pixels in the whole bench
   With pixels 2 to 7 dark and the node shunt at 1 fS, the whole bench's
   operating point failed at tt and ss, because a pd with no current is
   left at femtoamps. The transient fallback then started pd0 from its
   starting guess, near its 6 nA level, and gave a first decision of 23.2
   us at tt. Pixels 2 to 7 now carry 50 pA and pixel 0 1 pA, the operating
   point converges, and pd0 starts from dark as after power-up. It has not
   settled when the 50 us reset ends: its first spike comes 13.6 us after
   release, its 6 nA period is 5.50 us against 4.58 us settled, and the
   first decision takes 35.9 us at tt.

Run time of the whole bench
   At reltol 1e-4 the row took 15 Newton iterations a time point, and 3 us
   of it took nearly three minutes. The deck runs at reltol 1e-3, which is
   ample for figures counted in clock cycles. With the 1e-16 C charge
   tolerance seven lit pixels ran past 20 minutes at tt, so only pixel 1
   stays lit to show that the requests of an unselected pixel are ignored.
   The bench then takes about 17 minutes at tt on the drawn pixel.

Logic nodes named as the row's pins
   In the whole bench the logic's digital ref_en and sel0 to sel7 had the
   same names as the row's analog pins, so ngspice drove those lines from
   the logic beside the kit buffers. With a kit inverter driving ref_en
   high the line stayed at 3 mV. The logic's nodes now end in ``_d``, and
   the first decision moved by 0.1 to 0.3 us.

Pixel 1 in the latched band
   With the buffers alone driving the row, pixel 1 held at 0.55 V sat in
   the latched band at ss, and the operating point alternated on its
   receiver. It now starts at 0.48 V, 164 mV under the threshold at ss.

Logic outputs in the operating point
   d_cosim holds every output at zero through the operating point and
   steps the logic only at the first time point, so pd0 started dark and
   the 50 us reset was too short for it (first decision 35.85 us at tt).
   Restoring the reset state at DC failed three ways: an inverted
   dac_bridge ran away to about 970 V, XSPICE inverters and kit inverters
   made the operating point alternate between the analog and event
   solutions without end at ss. Holding the reset for the 130 us that the
   settling needs took more than 12 CPU minutes at tt, against 4.7. The
   bench now starts pd0 at its 6 nA level instead: pd0's source carries a
   further 6 nA in the operating point and hands it to the reference over
   200 ns, and the reset lasts 20 us. The first decision is then 20.35,
   19.85 and 19.95 us at tt, ss and ff. A 2 ns hand-over stopped two runs
   at tt on a too small timestep as a pixel fired.

Runs that stop at the spike they need
   pixel_lin, pixel_lin30, pixel_rate and idle stop at the last request
   they measure, and pixel_edge 300 ns after the bright pixel's fifth
   kick, so their fixed windows are now only limits. Their steps are
   unchanged and the figures moved by under 0.01% (pixel_lin at ss
   6.7941 to 6.7948%). In ngspice's ``let`` a ``>`` or ``<`` redirects the
   output to a file, so ``gt`` and ``lt`` are used there.

CPU time of a run
   Every deck prints ngspice's ``rusage time`` line, and scripts/cputime.py
   adds them up after signoff. The logs' own times cannot serve, because
   signoff writes every queued sample's command file when it queues it.
   Under load the same deck took up to 25% longer.

Largest step of the linearity runs
   A largest step of a 400th of each run instead of a 4000th moved the
   rates by under 0.03% and the figure by 0.01 points at ss, in three
   quarters of the time. In CI at ff, though, the rates from 464 pA to
   4.6 nA came out 1.4 to 2.1% above those of a run with the 4000th on an
   earlier extraction of the same pixel, where pixel_rate differs by only
   -0.3%, and the figure rose from 0.56% to 1.78%; pixel_lin30 stopped at
   its first time point at tt. Both benches keep the 4000th. pixel_rate's
   200 ns step matched a 5 ns run within 0.02% at tt.

Whole bench stopped at ss
   With the reset switch gated by ack, the whole bench at ss stopped on a
   too small timestep at pd0's photodiode 1.3 us after reset release, as
   pixel 0 fired (gear, reltol 1e-3, chgtol 1e-16). Trap at the same
   tolerances ran through at ss (first decision 21.35 us, count 197) and at
   tt and ff (counts 186 and 168, against 188 and 168 with gear), in about
   two thirds of gear's time. A charge tolerance of 1e-17 C or reltol
   5e-4 with gear had not reached the decision after 17 CPU minutes. The
   whole bench now runs with trap.

Logic
-----

Cosimulation outputs above bit 31
   vlnggen's glue code masks port bits with a 32-bit shift, so with one
   50-bit output vector every bit above 31 was wrong (ref_en read 0 and
   sel1 read 1 after reset). The wrapper now has two 25-bit output
   vectors, and the build fails if Verilator emits them in another order.

Library named ``.so``
   vlnggen names its library after a ``.v`` argument and writes into the
   current directory, so with ``.sv`` sources it wrote a file named
   ``.so``. The build runs in its own directory and renames the result.

Toggle flip-flops unknown in Icarus
   With rst_n low from time zero the request toggles never saw a reset
   edge and stayed unknown, and the calibration stalled (the reset test
   gave reset_unknowns = 1 on the earlier RTL). The toggles now clear with
   run_n, the synchronised reset, which falls at the first clock edge of a
   reset held from power-up, where rst_n has no edge. The reset test holds
   rst_n low from time zero.

Watchdog of 4095 cycles
   A measurement waited 4095 cycles for a spike, so a dead pixel cost
   2.05 ms and calibration 3.07 ms. The watchdog is now a parameter of 400
   cycles, about four times the longest legitimate 6 nA period (5.0 us at
   code 16 at ss scaled by 44/28, plus 19% for an unsettled pd and 8% for
   mismatch, 10.1 us). In the logic bench a dead pixel costs 248 us against
   199 us for a live neighbour.

Kit cell in the cosimulation build
   vlnggen names its library after a ``.v`` argument, so the kit's
   sg13g2_udp.v and sg13g2_stdcell.v, which model the clock gate, reach
   Verilator through a command file. Verilator takes the kit's model with
   its specify blocks ignored (-Wno-SPECIFYIGN).

Flow floorplan and clock tree
   The first floorplan, a 160 um die, was 134% full: the block has 1204
   cells and 16,457 um2, 6,124 um2 of it the 125 flip-flops. A core
   utilisation of 40% gives a 242.8 um die. With clock-tree buffers every
   100 um the root drove 16 loads against the Liberty fanout limit of 8,
   and every 20 um gives none. sg13g2_lgcp_1 is on the platform's list of
   cells not to use, but the instance written in the RTL is kept by
   synthesis and the flow.

Deselected pixels keep firing in the model
   A deselected pixel's pd holds its level long after the reference has
   left it (about 27 ms for 80 fC at 3 pA), so it fires through later
   trials of other pixels. The logic ignores those requests. The logic
   bench starts each drawn row from power-up, with every pd dark, so that
   no row inherits a settled pd from the one before.

Row model
---------

Operating points that fell back to the transient
   Characterising 16 mismatch samples a corner, some decks found their
   operating point only through ngspice's transient fallback, often in a
   latched state with vout high, so the thresholds and currents from them
   could not be trusted. Sweeps that went up and back down, or approached
   the threshold first, fell back as often as fresh ones. The membrane is
   now held 150 mV under a threshold that follows the supply as the
   nominal pixel's does over the corners, vout, the kick and the request
   get starting guesses off the latched state, and the operating points
   take a current tolerance of 1 pA. A deck that still falls back runs
   once more from another starting guess of pd, and a second fallback
   fails the run.

Settling judged at the mirror's output
   The settling of the row model's pd comes from the current into a held
   membrane after the reference is selected from dark, not from the
   current at the pd pin, which the pixel's own gate capacitance supplies
   while pd falls. The weak-inversion law q_pd di/dt = i (i_in - i) with
   q_pd fitted to that curve reaches 0.3% in 110.4 us where the
   measured curve takes 110.5 us (clean-clone CI run, tt, first sample).

Time-out of the model bench at ss
   At ss a characterised pixel took about 95 s of CPU against 45 s at tt,
   so a run of 16 pixels overran the bench's 25-minute time-out beside
   other simulations (signoff sim at ss with two samples). Two thirds of
   it went into the operating points at all 32 codes, where nearly every
   code change fell back to gmin stepping. The mirror's branches add, so
   the bench now measures six codes that set one branch more at each step
   (0, 16, 24, 28, 30 and 31) and sums the branches for the other codes.
   At ss the chain and a sweep of all 32 codes agreed within 1e-4 of the
   mid-code gain, and the operating points took 8 s instead of 63 s. A run
   of 16 pixels now takes about 15 CPU minutes at tt and at ss (signoff sim
   of two samples a corner, with eight simulations on eight cores).
