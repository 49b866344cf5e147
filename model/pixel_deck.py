"""ngspice deck that characterises one pixel for the row model."""
import os

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
STDCELLS = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

DARK = 10e-12
LOW = 1e-9
HIGH = 6e-9
FIRE = 6e-9
HOLD_BELOW_V = 0.2
SETTLE_START = 2e-6
SETTLE_RUN = 240e-6

# The receiver of bench/receiver.spice with an enable, so that the threshold sweep sees no
# acknowledge, and a count of acknowledges that ends a firing run at the third spike.
RECEIVER = """.subckt receiver_counted req_n ack vdd vss enable thrice
Rpull vdd req_n 100k
Cline req_n vss 200f
Aseen [req_n enable] [seen enabled] seen_bridge
Aack seen ack_delayed ack_delay
Agate [ack_delayed enabled] ack_digital gate
Aout [ack_digital] [ack_in] ack_bridge
Xbuffer ack ack_in vdd vss sg13g2_buf_1
Aone one tie_high
Afirst one one ack_digital NULL NULL first first_b toggle
Asecond one one first_b NULL NULL second second_b toggle
Athird [first second] thrice gate
.model seen_bridge adc_bridge(in_low={0.49*vdd} in_high={0.51*vdd})
.model ack_delay d_inverter(rise_delay=20n fall_delay=20n)
.model gate d_and(rise_delay=1p fall_delay=1p)
.model ack_bridge dac_bridge(out_low=0 out_high={vdd} t_rise=1n t_fall=1n)
.model tie_high d_pullup
.model toggle d_jkff(ic=0)
.ends receiver_counted"""

NETLIST = """* supplies and reference
Vavdd avdd 0 {vdd}
Vdvdd dvdd 0 {dvdd}
Iref avdd iref 6n
Rref avdd iref 100G
Cref iref 0 100f

* The code follows one swept source through kit buffers, so that one dc sweep steps through every
* code, each operating point continuing from the one before.
Vcode code 0 16
Bcode0 code0_in 0 v={dvdd}*(floor(v(code)+0.01)-2*floor(v(code)/2+0.01))
Bcode1 code1_in 0 v={dvdd}*(floor(v(code)/2+0.01)-2*floor(v(code)/4+0.01))
Bcode2 code2_in 0 v={dvdd}*(floor(v(code)/4+0.01)-2*floor(v(code)/8+0.01))
Bcode3 code3_in 0 v={dvdd}*(floor(v(code)/8+0.01)-2*floor(v(code)/16+0.01))
Bcode4 code4_in 0 v={dvdd}*(floor(v(code)/16+0.01)-2*floor(v(code)/32+0.01))
Xb_code0 code0 code0_in dvdd 0 sg13g2_buf_1
Xb_code1 code1 code1_in dvdd 0 sg13g2_buf_1
Xb_code2 code2 code2_in dvdd 0 sg13g2_buf_1
Xb_code3 code3 code3_in dvdd 0 sg13g2_buf_1
Xb_code4 code4 code4_in dvdd 0 sg13g2_buf_1

* steering, sel rising 2 us into the settling run
Vsel_time sel_time 0 pwl(0 0 2u 0 2.001u 1)
Vsel_run sel_run 0 0
Vsel_held sel_held 0 0
Bsel sel_in 0 v={dvdd}*max(v(sel_time)*v(sel_run),v(sel_held))
Xb_sel sel sel_in dvdd 0 sg13g2_buf_1
Vref_en ref_en_in 0 0
Xb_ref_en ref_en ref_en_in dvdd 0 sg13g2_buf_1
Vlow low_in 0 0
Xb_low low low_in dvdd 0 sg13g2_buf_1
Venable enable 0 0

* bias and selector with the loads of seven further pixels, as in pixel_rate
Xbias avdd 0 iref vbn iref vbn_starve vrefr macula_bias
Xrefsel avdd 0 vbn iref ref_en sel low low low low low low low pd avdd avdd avdd avdd avdd avdd avdd macula_refsel
Xload avdd 0 vbn_starve vrefr row_load pixels=7
Xwire_starve vbn_starve 0 cparasitic c=30f
Xwire_refr vrefr 0 cparasitic c=30f
Xwire_pd pd 0 cparasitic c=10f

* photodiode, pixel and receiver
Xdiode 0 pd dpantenna w=10u l=10u
Iphoto pd 0 1n
Xpixel avdd 0 pd ack req_n vbn_starve vrefr code0 code1 code2 code3 code4 macula_pixel
Xreceiver req_n ack dvdd 0 enable thrice receiver_counted
* fired passes 0.5 half a microsecond after the third acknowledge, once the third reset has ended
Athrice [thrice] [fired] fired_bridge
.model fired_bridge dac_bridge(out_low=0 out_high=1 t_rise=1u t_fall=1n)

* membrane hold
* Closed for the operating points, where it reads the current into the membrane, and opened 10 ns
* into the firing runs. pixel_rate's hold has the same switch.
Vhold hold 0 {0.475*vdd}
Vheld held hold 0
Shold xpixel.vmem held release 0 hold
Vrelease_time release_time 0 pwl(0 1 10n 1 11n 0)
Vrelease_held release_held 0 1
Brelease release 0 v=max(v(release_time),v(release_held))
.model hold sw(vt=0.5 vh=0.1 ron=1 roff=1e16)

* Without a starting guess on pd the operating point search fails at ss.
.nodeset v(pd)={vdd-0.38}"""


def control(settle, full=True, code=16, current=None):
    current = FIRE if current is None else current
    lines = [
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "let high = @vdvdd[dc]",
        "let analog = @vavdd[dc]",
        "",
    ]
    if full:
        lines += ["* membrane current at every code at two photocurrents"]
        for name, photo in (("high", HIGH), ("low", LOW)):
            lines += [f"alter iphoto dc = {photo:g}", "dc vcode 0 31 1", f"wrdata gain_{name}.dat i(vheld)",
                      "destroy all"]
    lines += [
        f"alter vcode dc = {code}",
        "",
        "* threshold on an upward sweep with no acknowledge, coarse and then fine",
        f"alter iphoto dc = {current:g}",
        "let bottom = 0.35 * analog",
        "let top = 0.95 * analog",
        "let half = analog / 2",
        "dc vhold $&bottom $&top 10m",
        "meas dc coarse when v(xpixel.vout)=$&half rise=1",
        "* The fine sweep starts under the band in which a fresh operating point can come up latched.",
        "let bottom = coarse - 0.16",
        "let top = coarse + 0.005",
        "destroy all",
        "dc vhold $&bottom $&top 0.5m",
        "wrdata threshold.dat v(xpixel.vout)",
        "meas dc threshold when v(xpixel.vout)=$&half rise=1",
        f"let hold_level = threshold - {HOLD_BELOW_V:g}",
        "set hold_level = \"$&hold_level\"",
        "destroy all",
        "let mid = 0.475 * analog",
        "alter vhold dc = $&mid",
    ]
    if full:
        lines += [
        "",
        "* reference into pd, against the dark pixel",
        f"alter iphoto dc = {DARK:g}",
        "alter vref_en dc = $&high",
        "op",
        "wrdata reference_dark.dat i(vheld)",
        "destroy all",
        "alter vsel_held dc = 1",
        "op",
        "wrdata reference_selected.dat i(vheld)",
        "destroy all",
        "alter vsel_held dc = 0",
        "alter vref_en dc = 0",
    ]
    lines += [
        "",
        "* firing from the hold, three spikes",
        "option abstol=1e-15 chgtol=1e-16 method=trap itl4=100",
        f"alter iphoto dc = {current:g}",
        "alter vhold dc = $hold_level",
        "alter venable dc = $&high",
        "alter vrelease_held dc = 0",
        "stop when v(fired) > 0.5",
        f"tran 2n {60e-6 * FIRE / current:g} 0 {50e-9 * FIRE / current:g}",
        "wrdata fire.dat v(xpixel.kick) v(xpixel.vmem)",
        "delete all",
        "destroy all",
    ]
    # The settling run comes last, because the receiver's digital parts do not work in a second
    # transient of the same run, and the settling run needs no acknowledge.
    if settle:
        lines += [
            "",
            "* settling of the mirror output from dark, membrane held",
            "alter vrelease_held dc = 1",
            "alter venable dc = 0",
            "alter vhold dc = $&mid",
            "alter vcode dc = 16",
            f"alter iphoto dc = {DARK:g}",
            "alter vref_en dc = $&high",
            "alter vsel_run dc = 1",
            f"tran 50n {SETTLE_RUN:g} 0 500n",
            "wrdata settle.dat i(vheld)",
        ]
    lines += [".endc"]
    return lines


def deck(header, netlist, seed, settle, full=True, code=16, current=None):
    stdcells = os.path.expandvars(STDCELLS)
    files = [header, netlist, stdcells] + [os.path.join(ROOT, path) for path in
                                           ("ip/macula_bias.spice", "ip/macula_refsel.spice", "bench/row_load.spice")]
    lines = ["macula-trim pixel characterisation for the row model"]
    lines += [f".include {path}" for path in files]
    # Each instance runs as its own deck, because no operating point of a deck with two or more pixel
    # fixtures converged without the transient fallback. The seed gives each its own mismatch draw.
    lines += [f".option seed={seed}", "", RECEIVER, "", NETLIST, ""] + control(settle, full, code, current)
    lines += [".end", ""]
    return "\n".join(lines)


def rate_control(code, current):
    return [
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "let high = @vdvdd[dc]",
        "let analog = @vavdd[dc]",
        f"alter vcode dc = {code}",
        f"alter iphoto dc = {current:g}",
        "",
        "* threshold on an upward sweep with no acknowledge, to place the hold under it",
        "let bottom = 0.35 * analog",
        "let top = 0.95 * analog",
        "let half = analog / 2",
        "dc vhold $&bottom $&top 10m",
        "meas dc coarse when v(xpixel.vout)=$&half rise=1",
        f"let hold_level = coarse - {HOLD_BELOW_V:g}",
        "set hold_level = \"$&hold_level\"",
        "destroy all",
        "",
        "* firing from the hold, three spikes",
        "option abstol=1e-15 chgtol=1e-16 method=trap itl4=100",
        "alter vhold dc = $hold_level",
        "alter venable dc = $&high",
        "alter vrelease_held dc = 0",
        "stop when v(fired) > 0.5",
        "tran 20n 400u 0 200n",
        "wrdata rate.dat v(xpixel.kick)",
        ".endc",
    ]


def rate_deck(header, netlist, code, current):
    """The pixel's steady rate at a code and photocurrent, by transient."""
    stdcells = os.path.expandvars(STDCELLS)
    files = [header, netlist, stdcells] + [os.path.join(ROOT, path) for path in
                                           ("ip/macula_bias.spice", "ip/macula_refsel.spice", "bench/row_load.spice")]
    lines = [f"macula-trim pixel rate at code {code} for the model agreement"]
    lines += [f".include {path}" for path in files]
    lines += ["", RECEIVER, "", NETLIST, ""] + rate_control(code, current) + [".end", ""]
    return "\n".join(lines)
