macula-trim pixel request edge, reset and firing time

.include bench/receiver.spice

* receiver that acknowledges about 1 us late
.subckt receiver_late req_n ack vdd vss
Rpull vdd req_n 100k
Cline req_n vss 200f
Aseen [req_n] [seen] seen_bridge
Aack seen ack_digital ack_delay
Aout [ack_digital] [ack] ack_bridge
.model seen_bridge adc_bridge(in_low={0.49*vdd} in_high={0.51*vdd})
.model ack_delay d_inverter(rise_delay=1u fall_delay=20n)
.model ack_bridge dac_bridge(out_low=0 out_high={vdd} t_rise=1n t_fall=1n)
.ends receiver_late

* supplies
Vavdd avdd 0 {vdd}
Vdvdd dvdd 0 {dvdd}

* reference current with its source impedance
Iref avdd iref 6n
Rref avdd iref 100G
Cref iref 0 100f

* mid code through kit buffers
Vcode_low code_low 0 0
Vcode_high code_high 0 {dvdd}
Rcode0 code_low code0 1k
Rcode1 code_low code1 1k
Rcode2 code_low code2 1k
Rcode3 code_low code3 1k
Rcode4 code_high code4 1k
Xbuf0 trim0 code0 dvdd 0 sg13g2_buf_1
Xbuf1 trim1 code1 dvdd 0 sg13g2_buf_1
Xbuf2 trim2 code2 dvdd 0 sg13g2_buf_1
Xbuf3 trim3 code3 dvdd 0 sg13g2_buf_1
Xbuf4 trim4 code4 dvdd 0 sg13g2_buf_1

Xbias avdd 0 iref vbn iref vbn_starve vrefr macula_bias

* 100 pA with the normal acknowledge
Xdiode_normal 0 pd_normal dantenna w=10u l=10u
Ipd_normal pd_normal 0 100p
Xnormal avdd 0 pd_normal ack_normal req_normal vbn_starve vrefr trim0 trim1 trim2 trim3 trim4 macula_pixel
Xreceiver_normal req_normal ack_normal dvdd 0 receiver

* 100 pA with the late acknowledge
Xdiode_late 0 pd_late dantenna w=10u l=10u
Ipd_late pd_late 0 100p
Xlate avdd 0 pd_late ack_late req_late vbn_starve vrefr trim0 trim1 trim2 trim3 trim4 macula_pixel
Xreceiver_late req_late ack_late dvdd 0 receiver_late

* 10 nA with the normal acknowledge, dark after its first spike to save run time
Xdiode_bright 0 pd_bright dantenna w=10u l=10u
Ipd_bright pd_bright 0 pwl(0 10n 1.5u 10n 1.501u 0)
Xbright avdd 0 pd_bright ack_bright req_bright vbn_starve vrefr trim0 trim1 trim2 trim3 trim4 macula_pixel
Xreceiver_bright req_bright ack_bright dvdd 0 receiver

* threshold probe
* vmem of this pixel is forced from the bench through its hierarchical node name. A sweep with
* ack low finds the firing threshold, and a small-signal run finds the total vmem capacitance.
Xdiode_probe 0 pd_probe dantenna w=10u l=10u
Ipd_probe pd_probe 0 100p
Vack_probe ack_probe_in 0 0
Xbuf_probe ack_probe ack_probe_in dvdd 0 sg13g2_buf_1
Xprobe avdd 0 pd_probe ack_probe req_probe vbn_starve vrefr trim0 trim1 trim2 trim3 trim4 macula_pixel
Rpull_probe dvdd req_probe 100k
.param force = {0.5*vdd}

* The sweep crosses a node with a gain of several hundred, which needs more iterations a point than the default.
.option itl2=500
Vforce xprobe.vmem 0 dc {force} ac 1

* The other pixels are held below the threshold while the probe is swept, because a pixel and its
* receiver have no operating point once it fires. The hold is opened for the transient.
.param hold = 1
Vheld held 0 {0.5*vdd}
Rheld_normal held xnormal.vmem {hold}
Rheld_late held xlate.vmem {hold}
Rheld_bright held xbright.vmem {hold}

.param start = {0.6*vdd}
.ic v(xnormal.vmem)={start} v(xlate.vmem)={start} v(xbright.vmem)={start-0.04}

.control
* firing threshold
save xprobe.vout dvdd
dc Vforce 0.3 1.1 0.002
let supply = v(dvdd)[0]
let half = supply / 2
meas dc threshold when v(xprobe.vout)=$&half rise=1
set threshold = "$&threshold"
set supply = "$&supply"
let threshold_mv = threshold * 1e3
echo "vthr_mv = $&threshold_mv"

* vmem capacitance 100 mV under the threshold
let level = threshold - 0.1
alterparam force = $&level
reset
save i(vforce)
ac lin 1 1meg 1meg
let cmem = imag(i(vforce)) / (2 * pi * 1e6)
let cmem = abs(cmem)
set cmem = "$&cmem"
echo "cmem_ff = $&cmem"

* start just under the threshold
let start = $threshold - 0.003
alterparam start = $&start
alterparam force = 0.5
alterparam hold = 1e16
reset

save req_normal req_late ack_normal ack_late xnormal.vmem xnormal.vout xnormal.gate xlate.gate xbright.vmem xbright.vout
tran 1n 12u 0 10n
let vthr = $threshold
let half = $supply / 2
let level90 = $supply * 0.9
let level10 = $supply * 0.1

* request edge at 100 pA
meas tran edge_start when v(req_normal)=$&level90 fall=1
meas tran edge_end when v(req_normal)=$&level10 fall=1
let req_fall = (edge_end - edge_start) * 1e9
echo "req_fall_ns = $&req_fall"

* firing time
meas tran cross_normal when v(xnormal.vmem)=$&vthr rise=1
meas tran fire_normal when v(xnormal.vout)=$&half rise=1
meas tran cross_bright when v(xbright.vmem)=$&vthr rise=1
meas tran fire_bright when v(xbright.vout)=$&half rise=1
let fire_100p = (fire_normal - cross_normal) * 1e9
let fire_10n = (fire_bright - cross_bright) * 1e9
echo "t_fire_100p_ns = $&fire_100p"
echo "t_fire_10n_ns = $&fire_10n"

* reset from ack to the driver gate falling
meas tran ack_normal_rise when v(ack_normal)=$&half rise=1
meas tran release_normal when v(xnormal.gate)=$&half fall=1
meas tran ack_late_rise when v(ack_late)=$&half rise=1
meas tran release_late when v(xlate.gate)=$&half fall=1
let reset_normal = (release_normal - ack_normal_rise) * 1e9
let reset_late = (release_late - ack_late_rise) * 1e9
let reset = max(reset_normal, reset_late)
echo "reset_normal_ns = $&reset_normal"
echo "reset_late_ns = $&reset_late"
echo "reset_ns = $&reset"

* request held through the late acknowledge
meas tran late_fall when v(req_late)=$&half fall=1
let hold_from = late_fall + 10e-9
meas tran late_peak max v(req_late) from=$&hold_from to=$&ack_late_rise
let held = late_peak lt half
echo "req_held = $&held"

* overshoot and charge per period
meas tran stop_time when v(xnormal.vout)=$&half fall=1
meas tran vmem_stop find v(xnormal.vmem) at=$&stop_time
let settled = release_normal + 200e-9
meas tran vmem_low find v(xnormal.vmem) at=$&settled
let dv_stop = (vthr - vmem_stop) * 1e3
let q = $cmem * (vthr - vmem_low) * 1e15
echo "dv_stop_mv = $&dv_stop"
echo "q_fc = $&q"
.endc

.end
