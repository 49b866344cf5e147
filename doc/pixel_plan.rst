Pixel, second revision
======================

The pixel keeps Mead's axon hillock: a 100 fF cap_cmim membrane (vmem) charged by
the trim mirror, a 20 fF cap_cmim feedback capacitor, a first inverter starved at
20 nA, plain inverters after it, an open-drain request and a reset that the
acknowledge starts and a refractory bias (vrefr) sets.

Mirror
------

Every mirror device is the same unit, sg13_lv_pmos w=0.15 um, l=40 um. The input
is a plain diode of 19 units and the output a base of 28 units plus binary
branches of 1 to 16 units, so the mid-code gain is 44/19 = 2.32. The gain
follows the measured charge of a period of the drawn pixel, about 53 fC at tt.
A nominal pixel then calibrates near code 14 at tt, 17 at ss and 10 at ff
(whole bench), which leaves the slowest pixels at ss inside the trim range. Each trim unit
is steered between vmem and a dump node loaded by a long PMOS by its own pair of
switches at its drain, so the wiring that gathers a branch across the array
never reaches vmem. The switch gates are driven by inverters on avdd. A level-shifted input (a PMOS source follower from pd to the gate line
with a 1 pF compensation capacitor) held the input diode at 6.7 UT at 100 pA at
ff and 70 C, but it was dropped because decks of several pixels found no
operating point with it and pd settled in 104 us at ss.

Firing
------

The first stage is a PMOS (w=0.15 um, l=1 um) on vmem against one bias unit on
vbn_starve, so the threshold is avdd less the PMOS gate voltage at 20 nA. The
second stage has a strong pull-up against another 20 nA unit, so its output
(vout) starts to rise while the starved node is still a few hundred millivolts
under avdd. Once vout rises, a pull-down limited to five bias units finishes the
fall of the starved node, and two inverters drive the kick node, which swings
the feedback capacitor from rail to rail. The request driver is fed from the kick
node, so the request is issued after the kick is complete. The regeneration is
current limited so that no latched state exists while vmem sits under the
threshold.

Reset
-----

While ack is high, twenty copies of both halves of the first stage join it
through switches, so the stage answers twenty times faster at the same
threshold, and the second stage gets a plain pull-down, so vout falls as soon as
the starved node passes mid-rail. A keeper then holds the starved node high
until ack falls. The reset current (ten vrefr units, about 1.6 uA, with vrefr set for 160 nA a unit) flows through
a switch closed by vout and a switch closed by ack. The current source keeps its
source on avss, so the acknowledge does not kick vrefr, and only the top
switch's 3 um of drain touches vmem. Between spikes the node under the top
switch is held at avdd, so closing it adds a little charge to vmem instead of
taking it. The reset ends when vout falls, which also undoes the kick and
releases the request.

The charge of a period is the kick (Cfb avdd) plus the membrane's overshoot below
the threshold at the end of the reset. The overshoot is set by how far vmem runs
at about 10 mV/ns while the boosted first stage answers, and it depends on the
ratio of the reset current to the boost current, not on the thresholds, so it
tracks over the corners.

Expected figures
----------------

============================== ===================== =====================
Figure                         Aim                   Basis
============================== ===================== =====================
charge of a period             within 12% of tt      kick plus overshoot, both set by ratios
kick swing                     0.95 of avdd or more  kick node driven by two inverters
t_fire at 100 pA and 10 nA     80 ns or less         regeneration from vout
t_dead                         150 ns or less        t_fire, 20 ns ack, reset
reset, ack to post-reset level under 50 ns           1.6 uA reset, kick undone with vout
leakage on vmem, ff 70 C       10 pA or less         3 um of NMOS drain and PMOS drains only
============================== ===================== =====================
