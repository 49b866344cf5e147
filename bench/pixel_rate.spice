macula-trim pixel rate at 1 nA and 6 nA, mid code

.include bench/receiver.spice
.include bench/row_load.spice
.include ip/macula_bias.spice
.include ip/macula_refsel.spice

* supplies
Vavdd avdd 0 {vdd}
Vdvdd dvdd 0 {dvdd}

* reference current with its source impedance
Iref avdd iref 6n
Rref avdd iref 100G
Cref iref 0 100f

* mid code and steering after done, through kit buffers
Vlow low_in 0 0
Vhigh high_in 0 {dvdd}
Xbuffer_low low low_in dvdd 0 sg13g2_buf_1
Xbuffer_high high high_in dvdd 0 sg13g2_buf_1

* bias and selector with the loads of seven further pixels
Xbias avdd 0 iref vbn iref vbn_starve vrefr macula_bias
Xrefsel avdd 0 vbn iref low low low low low low low low low pd avdd avdd avdd avdd avdd avdd avdd macula_refsel
Xload avdd 0 vbn_starve vrefr row_load pixels=7
Xwire_starve vbn_starve 0 cparasitic c=30f
Xwire_refr vrefr 0 cparasitic c=30f

* photodiode
Xdiode 0 pd dpantenna w=10u l=10u
Ipd pd 0 1n
Xwire_pd pd 0 cparasitic c=10f

* pixel and receiver
Xpixel avdd 0 pd ack req_n vbn_starve vrefr low low low low high macula_pixel
Xreceiver req_n ack dvdd 0 receiver

* Without a starting guess on pd the operating point search fails at ss.
.nodeset v(pd)={vdd-0.38}

* The membrane is held for the operating point and let go 10 ns into the run. The hold sits well
* under the threshold, because at ss a mismatch sample held at half the supply found its operating
* point with vout high, and the receiver's bridge never settled.
.param held = {0.4*vdd}
Vheld held 0 {held}
Vrelease release 0 pwl(0 1 10n 1 11n 0)
Shold held xpixel.vmem release 0 hold
.model hold sw(vt=0.5 vh=0.1 ron=1 roff=1e16)

* The photodiode model's convergence test weighs its junction capacitance by the time step against
* abstol, and stops the run on a too small timestep as a pixel fires unless chgtol keeps the steps
* short ahead of the edge. With the default chgtol 2 to 8 runs in 21 stopped, with 1e-16 none.
.option reltol=1e-4 itl4=100 method=trap abstol=1e-15 chgtol=1e-16

.control
save req_n dvdd
let half = @vdvdd[dc] / 2

* 1 nA, spikes 2 to 4
* The largest step is 200 ns on the ramps; the edges take their own short steps. Against a run
* with 5 ns (2 ns at 6 nA) the rates of two mismatch samples at tt moved by under 0.02%, and the
* run took a quarter of the time. Each run stops at the fall that it needs last, and its window is
* only the limit.
set falls = 0
while $falls lt 4
  if $falls = 0
    stop when v(req_n) > $&half when time > 10n
    tran 20n 150u 0 200n
  else
    stop when v(req_n) > $&half
    resume
  end
  delete all
  stop when v(req_n) < $&half
  resume
  delete all
  let count = $falls + 1
  set falls = "$&count"
end
meas tran first when v(req_n)=$&half fall=2
meas tran last when v(req_n)=$&half fall=4
let rate_1n = 2 / (last - first)
let rate = rate_1n / 1e3
echo "rate_khz = $&rate"
set rate_1n = "$&rate_1n"

* 6 nA, the same sample, spikes 2 to 5
alter ipd dc = 6n
set falls = 0
while $falls lt 5
  if $falls = 0
    stop when v(req_n) > $&half when time > 10n
    tran 5n 30u 0 50n
  else
    stop when v(req_n) > $&half
    resume
  end
  delete all
  stop when v(req_n) < $&half
  resume
  delete all
  let count = $falls + 1
  set falls = "$&count"
end
meas tran first when v(req_n)=$&half fall=2
meas tran last when v(req_n)=$&half fall=5
let rate_6n = 3 / (last - first)
let period_6n = 1e6 / rate_6n
let rate_6n_khz = rate_6n / 1e3
let ratio = rate_6n / $rate_1n
echo "rate_6n_khz = $&rate_6n_khz"
echo "period_6n_us = $&period_6n"
echo "ratio_6n_1n = $&ratio"
rusage time
.endc

.end
