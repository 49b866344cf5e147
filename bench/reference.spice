macula-trim reference copy into the selected pd and bias diode margins

* supplies
Vavdd avdd 0 {vdd}
Vdvdd dvdd 0 {dvdd}

* reference current with its source impedance
Iref avdd iref 6n
Rref avdd iref 100G

* select pixel 0, enable through kit buffers
Venable enable_in 0 {dvdd}
Xbuf_ref_en ref_en enable_in dvdd 0 sg13g2_buf_1
Xbuf_sel0 sel0 enable_in dvdd 0 sg13g2_buf_1
Vlow low_in 0 0
Xbuf_low low low_in dvdd 0 sg13g2_buf_1
Vcode4 code4_in 0 {dvdd}
Xbuf_code4 trim4 code4_in dvdd 0 sg13g2_buf_1

* photodiodes, pixel 0 dark and pixel 1 lit at 100 pA
* The sense sources read the current that leaves each pd towards the selector.
Xd0 0 pd0 dpantenna w=10u l=10u
Xd1 0 pd1 dpantenna w=10u l=10u
Iph1 pd1 0 100p
Vsense0 pd0 pd0_sel 0
Vsense1 pd1 pd1_sel 0
Xcpd0 pd0 0 cparasitic c=10f
Xcpd1 pd1 0 cparasitic c=10f

* bias, selector and two pixels, the other six pd nodes on avdd
Xbias avdd 0 iref vbn iref vbn_starve vrefr macula_bias
Xrefsel avdd 0 vbn iref ref_en sel0 low low low low low low low
+ pd0_sel pd1_sel avdd avdd avdd avdd avdd avdd macula_refsel
Xpixel0 avdd 0 pd0 low req_n0 vbn_starve vrefr low low low low trim4 macula_pixel
Xpixel1 avdd 0 pd1 low req_n1 vbn_starve vrefr low low low low trim4 macula_pixel
Rpull0 dvdd req_n0 100k
Rpull1 dvdd req_n1 100k
Vmem0 xpixel0.vmem 0 {0.475 * vdd}
Vmem1 xpixel1.vmem 0 {0.475 * vdd}

* bias gates of six more pixels
Xload_starve foot_load vbn_starve 0 0 sg13_lv_nmos w=1u l=2u m=6
Xload_refr reset_load vrefr 0 0 sg13_lv_nmos w=1u l=2u m=150
Vfoot_load foot_load 0 0.1
Vreset_load reset_load 0 0.1
Xcvbn_starve vbn_starve 0 cparasitic c=30f
Xcvrefr vrefr 0 cparasitic c=30f

* temperature for the 4 UT margin
Btemperature temperature 0 v=temper

.control
* The enable is swept from on to off, so each operating point starts from the one before. The first
* point can fall back to a transient that has not settled, so the figures with the reference on are
* taken from the second, where the enable is still 95% of dvdd.
let high = @vdvdd[dc]
let step = high / 20
dc venable $&high 0 -$&step
let on = 1
let last = length(v(avdd)) - 1
let iref_pd_na = i(vsense0)[on] * 1e9
let iref_error_pct = 100 * (iref_pd_na / 6 - 1)
let leak_on_pa = i(vsense1)[on] * 1e12
let vpd0_mv = v(pd0)[on] * 1e3
let leak_off_pa = i(vsense0)[last] * 1e12
let leak_off_other_pa = i(vsense1)[last] * 1e12

* diode margins against 4 UT
let four_ut = 4 * 1.380649e-23 * (v(temperature)[0] + 273.15) / 1.602176634e-19
let drains = vector(4)
let drains[0] = v(vbn)[on]
let drains[1] = v(xbias.copy_low)[on]
let drains[2] = v(xbias.starve_drain)[on]
let drains[3] = v(xbias.refr_drain)[on]
let pmos_diode = v(avdd)[on] - v(xbias.copy)[on]
let diode_margin_mv = (vecmin(drains) - four_ut) * 1e3
if pmos_diode - four_ut < vecmin(drains) - four_ut
  let diode_margin_mv = (pmos_diode - four_ut) * 1e3
end
let vbn_mv = drains[0] * 1e3
let starve_drain_mv = drains[2] * 1e3
let refr_drain_mv = drains[3] * 1e3
let pmos_diode_mv = pmos_diode * 1e3
let starve_na = i(vfoot_load)[on] / 6 * 1e9
let refr_unit_na = i(vreset_load)[on] / 150 * 1e9

echo "iref_pd_na = $&iref_pd_na"
echo "iref_error_pct = $&iref_error_pct"
echo "vpd0_mv = $&vpd0_mv"
echo "diode_margin_mv = $&diode_margin_mv"
echo "vbn_mv = $&vbn_mv"
echo "starve_drain_mv = $&starve_drain_mv"
echo "refr_drain_mv = $&refr_drain_mv"
echo "pmos_diode_mv = $&pmos_diode_mv"
echo "starve_na = $&starve_na"
echo "refr_unit_na = $&refr_unit_na"
echo "leak_unselected_pa = $&leak_on_pa"
echo "leak_off_pa = $&leak_off_pa"
echo "leak_off_other_pa = $&leak_off_other_pa"
rusage time
.endc

.end
