macula-trim pixel firing, request edge, reset and charge per period

.include bench/receiver.spice
.include bench/row_load.spice
.include ip/macula_bias.spice
.include ip/macula_refsel.spice

* receiver that acknowledges 30 us late, longer than a period at 1 nA
.subckt receiver_late req_n ack vdd vss
Rpull vdd req_n 100k
Cline req_n vss 200f
Aseen [req_n] [seen] seen_bridge
Aack seen ack_digital ack_delay
Aout [ack_digital] [ack_in] ack_bridge
Xbuffer ack ack_in vdd vss sg13g2_buf_1
.model seen_bridge adc_bridge(in_low={0.49*vdd} in_high={0.51*vdd})
.model ack_delay d_inverter(rise_delay=30u fall_delay=20n)
.model ack_bridge dac_bridge(out_low=0 out_high={vdd} t_rise=1n t_fall=1n)
.ends receiver_late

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

* bias and selector with the row's loads
Xbias avdd 0 iref vbn iref vbn_starve vrefr macula_bias
Xrefsel avdd 0 vbn iref low low low low low low low low low pd_late pd_bright avdd avdd avdd avdd avdd avdd macula_refsel
Xload avdd 0 vbn_starve vrefr row_load pixels=6
Xwire_starve vbn_starve 0 cparasitic c=30f
Xwire_refr vrefr 0 cparasitic c=30f

* 100 pA with the late acknowledge
Xdiode_late 0 pd_late dpantenna w=10u l=10u
Ipd_late pd_late 0 100p
Xwire_late pd_late 0 cparasitic c=200f
Xlate avdd 0 pd_late ack_late req_late vbn_starve vrefr low low low low high macula_pixel
Xreceiver_late req_late ack_late dvdd 0 receiver_late

* 10 nA with the normal acknowledge, 1 nA up to its first spike
Xdiode_bright 0 pd_bright dpantenna w=10u l=10u
Ipd_bright pd_bright 0 1n
Xwire_bright pd_bright 0 cparasitic c=200f
Xbright avdd 0 pd_bright ack_bright req_bright vbn_starve vrefr low low low low high macula_pixel
Xreceiver_bright req_bright ack_bright dvdd 0 receiver

* feedback capacitor alone, measured by a charge step
Vcfb_step cfb_drive 0 pwl(0 0 1u 0 1.001u 1)
Rcfb_source cfb_drive cfb_top 1k
Xcfb_alone cfb_top cfb_sense cap_cmim w=3.63u l=3.63u
Vcfb_sense cfb_sense 0 0

* Without a starting guess on pd the operating point search fails at ss.
.nodeset v(pd_late)={vdd-0.3} v(pd_bright)={vdd-0.38}

* membrane holds
* Both membranes are held for the operating point. The bright one is let go 10 ns into the run and
* ramps at 1 nA to its first spike, where its vout leaves avss about 6 mV over the threshold; at
* 10 nA it would be 30 to 70 mV over. There the bright pixel goes to 10 nA, and the slow one is
* let go from 20 mV under that level. A hold over the threshold fires the slow pixel while held,
* and at ss the operating point of a pixel held within 90 mV of its threshold can latch.
.param held_late = {0.4*vdd}
.param held_bright = {0.9*vdd-0.5}
Vheld_late held_late 0 {held_late}
Vheld_bright held_bright 0 {held_bright}
Vrelease release 0 pwl(0 1 10n 1 11n 0)
Vrelease_late release_late 0 1
Shold_late held_late xlate.vmem release_late 0 hold
Shold_bright held_bright xbright.vmem release 0 hold
.model hold sw(vt=0.5 vh=0.1 ron=1 roff=1e16)

* The photodiode model's convergence test weighs its junction capacitance by the time step against
* abstol, and stops the run on a too small timestep as a pixel fires unless chgtol keeps the steps
* short ahead of the edge. With the default chgtol 2 to 8 runs in 21 stopped, with 1e-16 none.
.option reltol=1e-4 itl4=100 method=trap abstol=1e-15 chgtol=1e-16

.control
save avdd dvdd req_bright ack_bright xbright.vmem xbright.vout xbright.kick i(vcfb_sense) req_late ack_late xlate.vmem xlate.vout xlate.kick

* the slow membrane waits just under the threshold of the first spike
stop when v(xbright.vout) > 0.1
tran 0.5n 140u 0 20n
let last = length(time) - 1
let supply = v(dvdd)[0]
set supply = "$&supply"
let analog = v(avdd)[0]
set analog = "$&analog"
let first_threshold = v(xbright.vmem)[last]
let start = first_threshold - 0.02
let first_time = time[last]
set first_time = "$&first_time"
alter vheld_late dc = $&start
alter ipd_bright dc = 10n
delete all

* the slow membrane reaches its hold level before it is let go
let release_time = time[last] + 300n
stop when time > $&release_time
resume
alter vrelease_late dc = 0
delete all

* The bright pixel fires five kicks. Only the first can have come by now, because a second needs a
* whole ramp.
let kick_half = $analog / 2
let kick_seen = vecmax(v(xbright.kick)) gt kick_half
let kick_done = kick_seen * (v(xbright.kick)[length(time) - 1] lt kick_half)
let kick_needed = 5 - kick_done
set kicks = 0
while $kicks lt $&kick_needed
  stop when v(xbright.kick) > $&kick_half
  resume
  delete all
  stop when v(xbright.kick) < $&kick_half
  resume
  delete all
  let count = $kicks + 1
  set kicks = "$&count"
end

* the bright pixel's last figure is taken 200 ns after its fifth kick
let bright_done = time[length(time) - 1] + 300n
stop when time > $&bright_done
resume
delete all

* The slow pixel's request waits 30 us for its acknowledge. The run goes on to the end of that
* wait whether or not the request holds, and then to the end of the reset. The bright pixel has
* nothing left to measure and goes dark once the request has fallen, so the wait costs fewer steps.
let half = $supply / 2
if vecmin(v(req_late)) gt half
  stop when v(req_late) < $&half
  resume
  delete all
end
meas tran late_fall when v(req_late)=$&half fall=1 from=$first_time
alter ipd_bright dc = 0
let wait_end = late_fall + 30.1u
stop when time > $&wait_end
resume
delete all
let end_time = time[length(time) - 1] + 300n
stop when time > $&end_time
resume
delete all

* request and acknowledge on dvdd, the pixel's own nodes on avdd
let level90 = $supply * 0.9
let level10 = $supply * 0.1
let analog_half = $analog / 2
let analog10 = $analog * 0.1

* feedback capacitor
let charge = integ(i(vcfb_sense))
meas tran q_before find charge at=0.9u
meas tran q_after find charge at=1.5u
let cfb = abs(q_after - q_before)

* steady spikes 4 and 5, the third and fourth at 10 nA, after pd has settled
meas tran kick2 when v(xbright.kick)=$&analog_half rise=4
meas tran kick3 when v(xbright.kick)=$&analog_half rise=5
meas tran end3 when v(xbright.kick)=$&analog_half fall=5
meas tran ack3 when v(ack_bright)=$&half rise=5
let period_10n = (kick3 - kick2) * 1e6
echo "period_10n_us = $&period_10n"

* static threshold from the 100 pA ramp, the membrane just before vout leaves avss
meas tran vout_start when v(xlate.vout)=$&analog10 rise=1 from=$first_time
let before_vout = vout_start - 2n
meas tran vthr find v(xlate.vmem) at=$&before_vout
let vthr_mv = vthr * 1e3
echo "vthr_mv = $&vthr_mv"

* firing at 10 nA and 100 pA, and the dead time
let from_ramp = kick2 + 300n
meas tran cross3 when v(xbright.vmem)=$&vthr rise=1 from=$&from_ramp
let fire_10n = (kick3 - cross3) * 1e9
echo "t_fire_10n_ns = $&fire_10n"
let dead = (end3 - cross3) * 1e9
echo "t_dead_ns = $&dead"
meas tran kick_late when v(xlate.kick)=$&analog_half rise=1 from=$first_time
let fire_100p = (kick_late - vout_start) * 1e9
echo "t_fire_100p_ns = $&fire_100p"

* kick swing before the acknowledge, and the membrane's step with it
meas tran ack_late_rise when v(ack_late)=$&half rise=1 from=$first_time
meas tran kick_peak max v(xlate.kick) from=$&kick_late to=$&ack_late_rise
let kick_swing = kick_peak / $analog
echo "kick_swing = $&kick_swing"
meas tran kick_top max v(xbright.kick) from=$&kick3 to=$&ack3
let low_kick = 0.1 * $analog
meas tran kick3_start when v(xbright.kick)=$&low_kick rise=5
let before_kick = kick3_start - 2n
meas tran vmem_fire find v(xbright.vmem) at=$&before_kick
let after_kick = kick3 + 3n
meas tran vmem_kicked find v(xbright.vmem) at=$&after_kick
let ctotal = cfb * kick_top / (vmem_kicked - vmem_fire)
let ctotal_ff = ctotal * 1e15
echo "cmem_ff = $&ctotal_ff"

* charge of the steady period at 10 nA
let after2 = kick2 + 300n
meas tran vmem_post find v(xbright.vmem) at=$&after2
let ramp_mv = (vmem_fire - vmem_post) * 1e3
echo "ramp_mv = $&ramp_mv"
let q = ctotal * (vmem_fire - vmem_post) * 1e15
echo "q_fc = $&q"

* request edge at 100 pA
meas tran edge_start when v(req_late)=$&level90 fall=1
meas tran edge_end when v(req_late)=$&level10 fall=1
let req_fall = (edge_end - edge_start) * 1e9
echo "req_fall_ns = $&req_fall"

* request held through the whole wait, up to the acknowledge or, where none came, the run's end
let hold_from = late_fall + 10e-9
let ack_late_seen = vecmax(v(ack_late)) gt half
let hold_to = time[length(time) - 1]
if ack_late_seen
  let hold_to = ack_late_rise
end
meas tran late_peak max v(req_late) from=$&hold_from to=$&hold_to
let held = late_peak lt half
echo "req_held = $&held"

* reset from the acknowledge to the membrane's post-reset level, normal and late acknowledge
let settled_at = end3 + 200n
meas tran post3 find v(xbright.vmem) at=$&settled_at
let near3 = post3 + 0.005
meas tran reached3 when v(xbright.vmem)=$&near3 fall=1 from=$&ack3
let reset_normal = (reached3 - ack3) * 1e9
echo "reset_normal_ns = $&reset_normal"
meas tran end_late when v(xlate.kick)=$&analog_half fall=1 from=$first_time
let settled_late = end_late + 200n
meas tran post_late find v(xlate.vmem) at=$&settled_late
let near_late = post_late + 0.005
meas tran reached_late when v(xlate.vmem)=$&near_late fall=1 from=$&ack_late_rise
let reset_late = (reached_late - ack_late_rise) * 1e9
echo "reset_late_ns = $&reset_late"
let reset = max(reset_normal, reset_late)
echo "reset_ns = $&reset"
rusage time
.endc

.end
