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
   itl1=500) make every deck converge. The shunt draws about 1 pA from pd
   and vmem, which is 1% of the 100 pA input. Free-running membranes are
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
   The drawn pixel carries about 77 fF of wiring on vmem and 370 fF on pd,
   mostly the poly ends of the 40 um mirror gates, against the schematic's
   2 fF and 5 fF estimates. With the overshoot set by the membrane
   capacitance, the charge of a period rose from 38 fC to about 61 fC at ss
   on the extracted pixel, which would put the untrimmed rate under its
   floor. The row's pixel rows therefore still run on the schematic, and
   the layout key waits for a tighter core layout or a mirror gain set
   from the extracted charge.

Transients stopped at the photodiode
   With this pixel, transients stop on 'timestep too small' at the kit's
   dpantenna (its dparea junction) in some runs at every corner, most often
   at 100 pA and at pixel 0 of the whole bench. Gear at reltol 1e-3 with a
   1 pA current tolerance, trap with 1 pA, a starting guess on pd and a
   1 pF-scale wire load on pd each cured some runs and not others. The
   rows whose runs stop are listed as open.

Free-running pixels in one deck
   A deck with a pixel held just under its threshold found no operating
   point at ss, and the 100 pA pixel of pixel_edge fired while held when
   the hold level came from the 10 nA pixel's first spike, because the 10
   nA pixel passes its threshold by about 20 mV before it fires. The bench
   now stops at that first spike, sets the slow pixel's hold 25 mV under
   it and lets it go at 5 us.

Reference and selector
----------------------

Off mirror leaking into the pixels
   With ref_en low the shared line was meant to float up to pd, but an
   sg13_lv_nmos leaks about 130 pA at zero gate voltage even at l = 4 um,
   so the off mirror held the line near avss and the off switches drew 12
   pA (tt) to 175 pA (ff, 70 C) from each pixel. ref_en now cuts the
   output, and a long, narrow PMOS pulls the line to avdd, so every off
   switch sees a negative gate voltage.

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

Run time of the whole bench
   At reltol 1e-4 the row took 15 Newton iterations a time point, and 3 us
   of it took nearly three minutes. The deck runs at reltol 1e-3, which is
   ample for figures counted in clock cycles, and takes about 12 minutes at
   tt for 86 us.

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
   edge and stayed unknown. The testbench now asserts reset with an edge.
   The hardware is held by the reset level and needed no change.
