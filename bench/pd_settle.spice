pd settling of pixel 0 from dark to the selected reference

.include bench/receiver.spice

* supplies and reference
Vavdd avdd 0 {vdd}
Vdvdd dvdd 0 {dvdd}
Iref avdd iref 6n
Rref avdd iref 100G
Cref iref 0 100f

* logic inputs through kit buffers
Vref_en ref_en_in 0 {dvdd}
Xb_ref_en ref_en ref_en_in dvdd 0 sg13g2_buf_1
Vsel sel_in 0 pwl(0 0 2u 0 2.001u {dvdd})
Xb_sel sel0 sel_in dvdd 0 sg13g2_buf_1
Vsel_before sel_before_in 0 pwl(0 {dvdd} 2u {dvdd} 2.001u 0)
Xb_sel_before sel1 sel_before_in dvdd 0 sg13g2_buf_1
Vtrim_high trim_high_in 0 {dvdd}
Vtrim_low trim_low_in 0 0
Xb_trim4 trim4 trim_high_in dvdd 0 sg13g2_buf_1
Xb_trim_low trim_low trim_low_in dvdd 0 sg13g2_buf_1

* bias and selector, vcn is the iref node
* Until pixel 0 is chosen the reference runs into pd1, tied to avdd, so the shared line sits high as it does between pixels.
Xbias avdd 0 iref vbn iref vbn_starve vrefr macula_bias
Xrefsel avdd 0 vbn iref ref_en sel0 sel1 0 0 0 0 0 0 pd0 avdd avdd avdd avdd avdd avdd avdd macula_refsel

* dark photodiode
* With no current at all the operating point at tt stops on the diode, so it carries 10 pA, a fifth
* of the lowest photocurrent.
Xd0 0 pd0 dpantenna w=10u l=10u
Ipd0 pd0 0 10p

* pixel 0 with its receiver
* The zero-volt source only reads the current that the pixel's input device supplies.
Vsense pd0_pixel pd0 0
Xpixel avdd 0 pd0_pixel ack0 req_n0 vbn_starve vrefr trim_low trim_low trim_low trim_low trim4 macula_pixel
Xreceiver req_n0 ack0 dvdd 0 receiver

* The request loop has no dc point, so the membrane starts low. From 0.4 of the supply up the
* operating point at ss alternates with the receiver.
.ic v(xpixel.vmem)={0.3*vdd}

* The photodiode model stops the run on a too small timestep as the pixel fires unless chgtol keeps
* the steps short ahead of the edge.
.option reltol=1e-4 itl4=100 method=trap abstol=1e-15 chgtol=1e-16

.save i(vsense) v(pd0) v(sel_in) v(req_n0)
.tran 20n 200u

.control
run

* selection edge and firing period
meas tran sel_high find v(sel_in) at=199u
let half = sel_high / 2
set half = "$&half"
meas tran t_sel when v(sel_in)=$half rise=1
meas tran t_last when v(req_n0)=$half fall=last
let before_last = t_last - 100n
set before_last = "$&before_last"
meas tran t_prev when v(req_n0)=$half fall=last to=$before_last
let period = t_last - t_prev

* The charge is integrated before resampling because the spikes are shorter than the step.
let charge = integ(i(vsense))
echo # sel_s $&t_sel > settle.dat
echo # period_s $&period >> settle.dat
linearize charge v(pd0)
set wr_singlescale
set appendwrite
wrdata settle.dat charge v(pd0)
rusage time
.endc

.end
