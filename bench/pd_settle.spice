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
Xd0 0 pd0 dantenna w=10u l=10u
Ipd0 pd0 0 0

* pixel 0 with its receiver
* The zero-volt source only reads the current that the pixel's input device supplies.
Vsense pd0_pixel pd0 0
Xpixel avdd 0 pd0_pixel ack0 req_n0 vbn_starve vrefr trim_low trim_low trim_low trim_low trim4 macula_pixel
Xreceiver req_n0 ack0 dvdd 0 receiver

* The request loop has no dc point, so the membrane starts empty.
.ic v(xpixel.vmem)=0

.save i(vsense) v(pd0) v(sel_in) v(req_n0)
.tran 20n 100u

.control
run

* selection edge and firing period
meas tran sel_high find v(sel_in) at=99u
let half = sel_high / 2
set half = "$&half"
meas tran t_sel when v(sel_in)=$half rise=1
meas tran t_last when v(req_n0)=$half fall=last
let before_last = t_last - 100n
set before_last = "$&before_last"
meas tran t_prev when v(req_n0)=$half fall=last to=$before_last
meas tran pd_dark find v(pd0) at=1.9u
let period = t_last - t_prev
set period = "$&period"
set t_sel = "$&t_sel"
set pd_dark = "$&pd_dark"

* Every spike kicks pd, so the current is averaged over one firing period that starts at the time it is assigned to.
* The charge is integrated before resampling because the spikes are shorter than the step.
* A window edge that lands on a spike leaves a short glitch, so a deviation must last 100 ns to count.
let charge = integ(i(vsense))
linearize charge v(pd0)
let step = time[1] - time[0]
let width = floor($period / step + 0.5)
let count = length(time) - width
let windows = (charge[width, length(time) - 1] - charge[0, count - 1]) / (width * step)
let final = windows[count - 1]
let after = time[0, count - 6] gt $t_sel
let outside = abs(windows - final) gt 0.003 * final
let lasting = outside[0, count - 6] * outside[5, count - 1]
let index = vector(count - 5)
let last_outside = vecmax(lasting * after * index)
let settle_us = (time[last_outside + 1] - $t_sel) * 1e6
let pd_final = mean(v(pd0)[count - width, length(time) - 1])
let pd_drop_mv = ($pd_dark - pd_final) * 1e3
let i_final_na = final * 1e9

* figures
echo "settle_us = $&settle_us"
echo "pd_drop_mv = $&pd_drop_mv"
echo "i_final_na = $&i_final_na"
.endc

.end
