macula-trim trim mirror gain at mid code from operating points

* supplies
Vavdd avdd 0 {vdd}
Vdvdd dvdd 0 {dvdd}

* reference current with its source impedance
Iref avdd iref 6n
Rref avdd iref 100G

* mid code, reference off, acknowledge low, all through kit buffers
Vlow low_in 0 0
Vhigh high_in 0 {dvdd}
Xbuf_code4 trim4 high_in dvdd 0 sg13g2_buf_1
Xbuf_trim_low trim_low low_in dvdd 0 sg13g2_buf_1
Xbuf_ref_en ref_en low_in dvdd 0 sg13g2_buf_1
Xbuf_sel sel_low low_in dvdd 0 sg13g2_buf_1
Xbuf_ack ack low_in dvdd 0 sg13g2_buf_1

* photodiode with its photocurrent, the sense source reads the junction's own current
Vdark pd pd_diode 0
Xdiode 0 pd_diode dpantenna w=10u l=10u
Iph pd 0 100p
Xcpd pd 0 cparasitic c=10f

* bias, selector and pixel as in the row
Xbias avdd 0 iref vbn iref vbn_starve vrefr macula_bias
Xrefsel avdd 0 vbn iref ref_en sel_low sel_low sel_low sel_low sel_low sel_low sel_low sel_low
+ pd avdd avdd avdd avdd avdd avdd avdd macula_refsel
Xpixel avdd 0 pd ack req_n vbn_starve vrefr trim_low trim_low trim_low trim_low trim4 macula_pixel
Rpull dvdd req_n 100k

* bias gates of seven more pixels
Xload_starve foot_load vbn_starve 0 0 sg13_lv_nmos w=1u l=2u m=7
Xload_refr reset_load vrefr 0 0 sg13_lv_nmos w=1u l=2u m=175
Vfoot_load foot_load 0 0.1
Vreset_load reset_load 0 0.1
Xcvbn_starve vbn_starve 0 cparasitic c=30f
Xcvrefr vrefr 0 cparasitic c=30f

* The membrane is held at the middle of its ramp, so the output current is the one that charges it.
Vmem xpixel.vmem 0 {vmem_mid}
.param vmem_mid = {0.475 * vdd}

.control
* A sweep carries each operating point to the next. A lone op at 1 nA at ss falls back to a transient
* that has not settled, because the gate line holds 1 pF at picoamps.
dc iph 100p 10n 100p
let photo = v(avdd) * 0 + 100p * (vector(length(v(avdd))) + 1)
let gains = i(vmem) / photo
let gain_100p = gains[0]
let gain_1n = gains[9]
let gain_10n = gains[99]
let chosen = vector(3)
let chosen[0] = gain_100p
let chosen[1] = gain_1n
let chosen[2] = gain_10n
let gain_spread_pct = 100 * (vecmax(chosen) - vecmin(chosen)) / mean(chosen)

* offset of the vmem current, a straight line through 1 nA and 10 nA taken back to zero
let slope = (i(vmem)[99] - i(vmem)[9]) / 9n
let offset_pa = (i(vmem)[9] - slope * 1n) * 1e12

let vsd_in_100p_mv = (v(avdd)[0] - v(pd)[0]) * 1e3
let vsd_in_10n_mv = (v(avdd)[99] - v(pd)[99]) * 1e3
let vpd_6n_mv = v(pd)[59] * 1e3
let vdump_1n_mv = v(xpixel.dump)[9] * 1e3
let idark_pa = i(vdark)[0] * 1e12

echo "gain_100p = $&gain_100p"
echo "gain_1n = $&gain_1n"
echo "gain_10n = $&gain_10n"
echo "gain_spread_pct = $&gain_spread_pct"
echo "offset_pa = $&offset_pa"
echo "vsd_in_100p_mv = $&vsd_in_100p_mv"
echo "vsd_in_10n_mv = $&vsd_in_10n_mv"
echo "vpd_6n_mv = $&vpd_6n_mv"
echo "vdump_1n_mv = $&vdump_1n_mv"
echo "idark_pa = $&idark_pa"

* The membrane's current beyond the mirrored photocurrent near the dark: at 5 pA, less the 1 nA
* gain times 5 pA. It holds the mirror's output at zero gate voltage, every drain and junction on
* vmem and the input diode's loss of headroom, at the same held mid-ramp level, and is judged
* against the 10 pA leakage budget. The sweep runs down from 100 pA so that each point starts from
* the one before. At zero photocurrent the operating point at ss converged only through ngspice's
* transient fallback, into a state with the bias off, so the sweep stops at 5 pA.
set gain_1n = "$&gain_1n"
dc iph 100p 5p -5p
let last = length(v(avdd)) - 1
let vmem_dark_pa = (i(vmem)[last] - $gain_1n * 5p) * 1e12
echo "vmem_dark_pa = $&vmem_dark_pa"
rusage time
.endc

.end
