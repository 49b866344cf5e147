Design notes
============

Each note records a failure met during design, its cause and the fix. Figures
come from schematic runs with ``signoff sim`` at the named corner, without
mismatch unless stated.

Pixel
-----

Reset current ten times too high
   The reset source's gate-drain capacitance coupled the stack node into
   the high-impedance vrefr line, and a 0.3/0.5 diode against a 15/0.5
   device gave 2.6 to 4.8 uA from narrow-width and drain-induced effects.
   The membrane was pulled to -0.1 V. vrefr now carries a 200 fF hold
   capacitor, and the diode and the pixel device share l = 2 um with the
   width ratio set by simulation.

Overshoot over 250 mV
   A 0.15/10 pull-up in the first inverter worked in moderate inversion,
   so the inverter's gain near its threshold was low. A 0.5/4 pull-up in
   weak inversion replaced it.

Reset over 50 ns at 1 uA
   With the planned 1 uA the reset took more than 50 ns at tt. A second
   pull-up enabled by ack moved the threshold seen with ack high and was
   removed. The reset source now carries about 2 uA, which costs some
   overshoot.

Firing accelerator too weak
   The starved node creeps down for hundreds of nanoseconds before the
   accelerator's feedback takes over, and the creep depends on the input
   (t_fire_100p_ns 647 and t_fire_10n_ns 266 at tt in the first cut). A
   wider accelerator loads the starved node and made both worse.

Timestep too small at the slow creep
   At 215 pA the transient stopped while the membrane crept through the
   threshold, with the photodiode named as the device in trouble. The
   default current tolerance of 1 pA is larger than the currents on the pd
   and membrane nodes. abstol is now 1 fA for every bench, and the
   linearity benches run at reltol 1e-3.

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
   At reltol 1e-4 the row took 15 Newton iterations a time point, and gear
   stopped on a too small timestep in pixel 0's photodiode while pd0
   settled. The deck runs at reltol 1e-3 with the trapezoidal method, which
   is ample for figures counted in clock cycles.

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
