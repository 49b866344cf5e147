macula-trim
===========

macula-trim is a row of eight integrate-and-fire photopixels with start-up
calibration, built from IHP SG13G2 sg13_lv devices for 1.08 to 1.32 V and
0 to 70 C. It is meant for the foveal centre of a low-power event-based
imager. Each pixel is Mead's axon-hillock neuron fed by its photodiode
through a 5-bit binary-weighted trim mirror. After reset a synthesisable
controller steers a 6 nA reference into one dark pixel at a time, counts
clock cycles over four of its periods and sets its trim code by successive
approximation, so that every pixel fires near a common target period.

Features
--------

- eight pixels, 50 pA to 10 nA of photocurrent, about 24 us at 1 nA and
  mid code (41.7 kHz)
- 5-bit trim per pixel over 0.64 to 1.34 of the mid-code gain, 2.27% a code
- open-drain active-low requests with a four-phase acknowledge
- calibration against a bench reference, codes frozen and clock gated at
  done
- analog supply current under 0.6 uA for the row at 1 nA

Block diagram
-------------

::

  iref ---> macula_bias ---- vbn_starve, vrefr ----+
    |          | vcn                               v
    |          +--> macula_refsel == 6 nA on sel ==> macula_pixel x8 ---- req_n[7:0] ---> receiver
    |                   ^            pd[7:0] =====>  trim mirror        <--- ack[7:0] ---
    |                   | sel, ref_en                axon hillock
    |                   |                               ^ trim[39:0]
    |                macula_cal (clk, rst_n, target) ---+
    |                   ^ req_n[7:0]

================ ===================== ==================================================
Block            File                  Contents
================ ===================== ==================================================
macula_pixel     ip/macula_pixel.spice trim mirror, membrane and feedback cap_cmim,
                                       starved first inverter, kick driver, open-drain
                                       request, reset source
macula_bias      ip/macula_bias.spice  starving and refractory biases from iref
macula_refsel    ip/macula_refsel.spice cascoded 1:1 copy of iref and eight steering
                                       switches
macula_row       ip/macula_row.spice   eight pixels, bias and selector
macula_cal       rtl/macula_cal.sv     calibration controller
================ ===================== ==================================================

Ports
-----

macula_row (ip/macula_row.spice):

============== ========= =========================================================
Port           Direction Description
============== ========= =========================================================
avdd, avss     supply    analog supply, 1.08 to 1.32 V
dvdd, dvss     supply    logic supply, 1.08 to 1.32 V
pd0 .. pd7     in        photodiode cathodes, the photocurrent leaves the node
iref           in        6 nA reference current into the IP
req_n0 .. 7    out       open-drain requests, active low, pulled up by the receiver
ack0 .. 7      in        acknowledges, active high
trimP_B        in        trim code of pixel P, bit B, at dvdd levels
sel0 .. 7      in        one-hot reference select, at dvdd levels
ref_en         in        reference enable, low after done
============== ========= =========================================================

macula_cal (rtl/macula_cal.sv):

============== ========= =========================================================
Port           Direction Description
============== ========= =========================================================
clk            in        10 MHz
rst_n          in        asynchronous assert, synchronous release
target[11:0]   in        target count of clock cycles over four periods
req_n[7:0]     in        pixel requests, asynchronous
trim[39:0]     out       five bits a pixel, pixel P in trim[5P+4:5P]
sel[7:0]       out       reference select
ref_en         out       reference enable
done           out       calibration finished, codes frozen, clock stopped
============== ========= =========================================================

The parameters of macula_cal are SETTLE (1300 clock cycles, the wait after
each new selection) and WATCHDOG (400 cycles without a spike end a trial as
too slow).

Operation
---------

Each pixel's mirror copies the photocurrent I into the 100 fF membrane
capacitor with the gain g(code). When the membrane reaches the threshold of
the starved first inverter, the pixel fires, a 20 fF feedback capacitor kicks
the membrane up, and the request falls. The receiver acknowledges, and the
acknowledge discharges the membrane until the first inverter switches back.
The period is

::

   T = Q / (g(code) x (I + I_dark)) + t_dead

where Q is the charge of a period (the kick plus the reset's overshoot) and
t_dead the time from the threshold to the end of the reset. g(code) is
(28 + code)/19 of the input diode's current, so code 16 gives 2.32 and one
code is 1/44 of the mid-code gain.
Pixels that fire together disturb the shared vbn_starve line, which
lengthens their periods and raises the supply current, and the row model
leaves this out.

Calibration starts at reset release. The controller holds pixel 0 on the
reference with every code at 10000 while reset is asserted. For each bit from
the MSB down it sets the trial bit, discards the next spike, counts clock
cycles over the next four periods and keeps the bit if the count exceeds the
target less half a code (target/88). After a pixel's LSB it selects the next
pixel and waits SETTLE clock cycles before the first trial. A measurement
that sees no spike for the watchdog time counts as too slow, so calibration
always ends. After pixel 7 the controller drops sel and ref_en, asserts done
and stops its clock with the kit's sg13g2_lgcp_1. Each request toggles a
flip-flop of its own on its falling edge, and two flip-flops bring the toggle
into the clock domain.

Integration
-----------

================================================= =================================
Rule                                              Value
================================================= =================================
rst_n low after the later of its assertion and    at least 130 us (SETTLE clock
iref becoming valid, on every reset               periods)
iref                                              6 nA into the IP
photocurrents during calibration                  dark, within 12 pA of each other
receiver                                          acknowledges each request, which
                                                  holds until acknowledged
trim, sel, ref_en                                 dvdd levels, shifted to avdd
                                                  inside the blocks
target                                            183 counts, which a nominal pixel
                                                  meets near code 14 at tt, 17 at
                                                  ss and 10 at ff
================================================= =================================

The reset and SETTLE follow from the settling of the mirror's output after a
selection from dark, at most 112.5 us to within 0.3% on the extracted pixel
(model bench, 106 to 112 us over the corners).
A shorter reset leaves pixel 0 unsettled, so its first count reads high, its
MSB is kept and it ends fast. The reference adds to whatever light falls on
the selected pixel, so the pixels must be dark during calibration. A pixel
lit at 1 nA during calibration is trimmed for 7 nA and ends about 14% slow
once dark (logic bench). A dead pixel and a pixel whose request is stuck low
end at code 31, because every trial times out and counts as too slow.

Electrical characteristics
--------------------------

The table below is signoff's own (spec/table.md), copied from the clean-clone
CI run on commit af02f54. It gives the worst figure of each row over the
corners and mismatch samples, where it lies, and the least and greatest
values. Every pixel figure is from the extracted pixel, with the bias and the
selector as schematics, which signoff's status calls "on the schematic". The
model's figures at every corner are in the second table.

.. list-table::
   :header-rows: 1
   :widths: 40 12 9 6 14 9 9 14

   * - Row
     - Limit
     - Worst
     - Unit
     - Where
     - Least
     - Greatest
     - Status
   * - rate mismatch (std/mean) of the eight pixels at 1 nA after calibration, 95th percentile of 200 model rows
     - at most 1.5
     - 1.7309
     - %
     - ss_1v08_0c sample 1
     - 0.9455
     - 1.7309
     - missed
   * - median of the same 200 model rows
     - at most 0.75
     - 1.1667
     - %
     - ss_1v08_0c sample 1
     - 0.683
     - 1.1667
     - missed (stretch)
   * - rate mismatch of the same rows at mid code, printed beside the trimmed figure
     - no limit
     - 4.4022
     - %
     - tt_1v20_27c sample 1
     - 3.1235
     - 4.6955
     - measured (stretch)
   * - median untrimmed mismatch of the same rows
     - no limit
     - 2.9721
     - %
     - tt_1v20_27c sample 1
     - 2.1625
     - 3.1629
     - measured (stretch)
   * - calibration of all eight pixels, from reset release to done, worst of 200 model rows
     - at most 1.5
     - 1.8591
     - ms
     - ss_1v08_0c sample 2
     - 1.8439
     - 1.8591
     - missed
   * - largest distance of any calibrated pixel from the target period, worst of 200 model rows
     - at most 4.5
     - 2.3301
     - %
     - tt_1v20_27c sample 1
     - 1.7693
     - 2.3301
     - met
   * - largest distance from the target period at mid code, printed beside the trimmed figure
     - no limit
     - 17.41
     - %
     - tt_1v20_27c sample 1
     - 15.637
     - 29.888
     - measured (stretch)
   * - the whole circuit with its logic makes the first pixel's first trim decision, from reset release
     - at most 35
     - 19.851
     - us
     - tt_1v20_27c
     - 19.851
     - 19.851
     - met on the schematic
   * - the same at every corner
     - at most 35
     - 19.851
     - us
     - tt_1v20_27c
     - 19.351
     - 19.851
     - met on the schematic
   * - the first trim decision and its count agree with the row model's prediction at the same corner (1 = agree)
     - at least 1
     -  
     -  
     -  
     -  
     -  
     - not measured
   * - smallest phase margin of the bias's feedback loops (the followers that set vbn_starve and vrefr), with the row's loads
     - at least 45
     -  
     - deg
     -  
     -  
     -  
     - not measured
   * - rate at 1 nA and mid code, within 25% of the typical-corner mean of 41.67 kHz (24 us), fixed-seed mismatch run
     - at least 31.25, at most 52.08
     - 36.559
     - kHz
     - ss_1v08_0c sample 1
     - 36.559
     - 44.724
     - met on the schematic
   * - largest distance of the rate from a straight-line fit, 100 pA to 10 nA
     - at most 5
     - 6.8158
     - %
     - ss_1v08_0c
     - 0.3745
     - 6.8158
     - missed on the schematic
   * - the same from 30 pA to 10 nA at 27 C
     - at most 5
     - 4.4165
     - %
     - tt_1v20_27c
     - 4.4165
     - 4.4165
     - met on the schematic (stretch)
   * - request edge, 10 to 90%, into the 200 fF receiver at 100 pA input
     - at most 10
     - 0.45
     - ns
     - ss_1v08_0c
     - 0.45
     - 0.45
     - met on the schematic
   * - acknowledge-driven reset, from acknowledge rising to the request driver releasing
     - at most 50
     - 45.4
     - ns
     - ss_1v08_0c
     - 25.31
     - 45.4
     - met on the schematic
   * - a request stays asserted until it is acknowledged (1 = held through a late acknowledge)
     - at least 1
     - 1
     -  
     - tt_1v20_27c
     - 1
     - 1
     - met on the schematic
   * - smallest rise of the rate from one trim code to the next, as a share of the mid-code rate
     - at least 1
     - 2.2576
     - %
     - ff_1v32_70c
     - 2.2576
     - 2.2701
     - met on the schematic
   * - largest rise of the rate from one trim code to the next, as a share of the mid-code rate
     - at most 3.5
     - 2.2744
     - %
     - ss_1v08_0c
     - 2.2641
     - 2.2744
     - met on the schematic
   * - analog supply current, all pixels at 1 nA after done, clock stopped, with the pixels firing out of step
     - at most 0.6
     - 0.4688
     - uA
     - tt_1v20_27c
     - 0.4688
     - 0.4688
     - met on the schematic
   * - model and transistors on the 1 nA rate at codes 0, 16 and 31, largest difference
     - at most 2
     - 0.6568
     - %
     - tt_1v20_27c
     - 0.415
     - 0.6568
     - met
   * - self-checking bench of the calibration logic around the row model
     - at most 0
     - 11
     -  
     - tt_1v20_27c
     - 11
     - 11
     - missed
   * - outputs that are unknown after reset in Icarus
     - at most 0
     - 0
     -  
     - tt_1v20_27c
     - 0
     - 0
     - met
   * - routing and DRC violations after the stock OpenROAD flow on sg13g2_stdcell
     - at most 0
     - 0
     -  
     - tt_1v20_27c
     - 0
     - 0
     - met
   * - worst setup slack at the slow and fast corners with a 5% derate
     - at least 0
     - 73.41
     - ns
     - tt_1v20_27c
     - 73.41
     - 73.41
     - met
   * - worst hold slack at the slow and fast corners with a 5% derate
     - at least 0
     - 0.109
     - ns
     - tt_1v20_27c
     - 0.109
     - 0.109
     - met
   * - own budget: membrane crossing the threshold to the kick, steady periods at 10 nA
     - at most 80
     - 690.63
     - ns
     - ss_1v08_0c
     - 305.93
     - 690.63
     - missed on the schematic
   * - own budget: vout leaving avss to the kick at 100 pA
     - at most 80
     - 591.46
     - ns
     - ss_1v08_0c
     - 77.93
     - 591.46
     - missed on the schematic
   * - own budget: firing, acknowledge and reset, steady periods at 10 nA
     - at most 150
     - 758.5
     - ns
     - ss_1v08_0c
     - 353.14
     - 758.5
     - missed on the schematic
   * - own budget: peak of the node that drives Cfb over avdd, before ack rises
     - at least 0.95
     - 1.0047
     -  
     - ff_1v32_70c
     - 1.0047
     - 1.0066
     - met on the schematic
   * - own budget: spread of the 6 nA to 1 nA rate ratio over the mismatch samples, through which calibration at 6 nA carries over to 1 nA
     - at most 0.005
     - 0.0063096
     -  
     - tt_1v20_27c, sigma/mean of 8 samples
     - 0.0063096
     - 0.0063096
     - missed on the schematic
   * - own budget: mirror gain at mid code at 100 pA, 1 nA and 10 nA, largest less smallest over their mean
     - at most 3
     - 38.695
     - %
     - ff_1v32_70c
     - 0.35794
     - 38.695
     - missed on the schematic
   * - own budget: current into the membrane held at mid ramp beyond the mirrored photocurrent, at 5 pA
     - at least -10, at most 10
     - 123.51
     - pA
     - ff_1v32_70c
     - 3.3402
     - 123.51
     - missed on the schematic
   * - own budget: reference current into the selected pd against 6 nA
     - at least -3, at most 3
     - 3.7695
     - %
     - ff_1v32_70c
     - 0.15697
     - 3.7695
     - missed on the schematic
   * - own budget: smallest drain voltage of a bias or reference diode over 4 UT
     - at least 0
     - 20.853
     - mV
     - ff_1v32_70c
     - 20.853
     - 94.357
     - met on the schematic

Row model, trimmed beside untrimmed (model bench, two mismatch samples at each
corner, from the same CI run):

============================== ================ ================ ================
Figure                         tt_1v20_27c      ss_1v08_0c       ff_1v32_70c
============================== ================ ================ ================
mismatch p95, trimmed          1.26, 1.24%      1.73, 1.72%      0.95, 0.98%
mismatch p95, mid code         4.40, 3.60%      4.70, 4.16%      4.44, 3.12%
mismatch median, trimmed       0.85, 0.80%      1.17, 1.16%      0.72, 0.68%
mismatch median, mid code      2.97, 2.46%      3.16, 2.86%      3.10, 2.16%
calibration time, worst        1.844, 1.845 ms  1.851, 1.859 ms  1.845, 1.848 ms
worst pixel to target, trimmed 2.33, 1.82%      2.19, 2.01%      1.99, 1.77%
worst pixel to target, mid     17.4, 15.6%      27.1, 29.9%      19.7, 15.8%
============================== ================ ================ ================

The specification's limits are a p95 of 1.5%, a calibration time of 1.5 ms
and a worst pixel within 4.5%. The trimmed mismatch misses at ss, where the
present pixel's dead time (about 900 ns, spread 48 to 50 ns) does not carry
from the 6 nA trim to 1 nA, and the calibration time misses at every corner,
because SETTLE must cover the pd node's slow settling.

Curves
------

The curves are drawn by ``make datasheet-plots`` (scripts/datasheet_plots.py)
from the run folders of the clean-clone CI run named under Electrical
characteristics. Every pixel figure is from the extracted pixel, with the
bias and selector as schematics.

.. figure:: datasheet_rate.png

   Rate against photocurrent at mid code at the three corners (pixel_lin),
   and each rate's distance from the straight line fitted by least squares
   on the relative error, with a free offset. The limit is 5%.

.. figure:: datasheet_trim.png

   Trim transfer: the membrane current at each code over that at code 16,
   from operating points at 6 nA (trim), beside the ideal (28 + code)/44.

.. figure:: datasheet_mismatch.png

   Rate mismatch at 1 nA of the 200 model rows at mid code and after
   calibration, from the first mismatch sample at each corner (model).
   The dashed line is the 1.5% limit on the p95.

.. figure:: datasheet_calibration.png

   The start of calibration at tt on transistors (whole): pixel 0 fires on
   the reference, the first spike after reset release is discarded, four
   periods are counted, and the first decision clears bit 4, because the
   count of 176 lies under the target less half a code, and sets the trial
   bit 3. Pixel 1, lit at 1 nA, does not fire within this window.

Layout
------

.. figure:: macula_pixel_layout.png

   The drawn pixel (layout/macula_pixel.py), 157.0 x 80.9 um.

The pixel is drawn by a klayout.db script with the kit's PCells. The trim
mirror is one common-centroid array of equal units, and every trim unit has
its own join and dump switch at its drain, so no code-dependent wiring
reaches the membrane. The signed-off pixel passes the kit's DRC deck, LVS
against ip/macula_pixel.spice and a C-only extraction, and every pixel
figure above comes from that extraction.
