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
(28 + code)/20 of the input diode's current, so code 16 gives 2.2 and one
code is 1/44 of the mid-code gain.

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
target                                            183 counts, a nominal pixel at
                                                  code 16 at tt
================================================= =================================

The reset and SETTLE follow from the settling of the mirror's output after a
selection from dark, 112.5 us to within 0.3% at tt on the extracted pixel.
A shorter reset leaves pixel 0 unsettled, so its first count reads high, its
MSB is kept and it ends fast. The reference adds to whatever light falls on
the selected pixel, so the pixels must be dark during calibration. A pixel
lit at 1 nA during calibration is trimmed for 7 nA and ends about 14% slow
once dark (logic bench). A dead pixel and a pixel whose request is stuck low
end at code 31, because every trial times out and counts as too slow.

@ELECTRICAL@

@PLOTS@

@LAYOUT@
