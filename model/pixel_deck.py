"""ngspice deck that characterises one pixel for the row model."""
import os

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
STDCELLS = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

DARK = 10e-12
LOW = 1e-9
HIGH = 6e-9
FIRE = 6e-9
HOLD_BELOW_V = 0.2
MID_AT_NOMINAL = 0.678
MID_SLOPE = 1.65
NOMINAL_VDD = 1.2
SETTLE_START = 2e-6
SETTLE_RUN = 240e-6

# The receiver of bench/receiver.spice with an enable, so that the operating points and the threshold
# sweep see no acknowledge, and a count of acknowledges that ends a firing run at the third spike.
# With the receiver's bridge on req_n the gmin stepping of some operating points moved req_n across
# the bridge until ngspice gave up on the analog and event-driven alternations, so the bridge sees
# the supply until the enable rises.
RECEIVER = """.subckt receiver_counted req_n ack vdd vss enable thrice
Rpull vdd req_n 100k
Cline req_n vss 200f
Bseen seen_in vss v=v(vdd)+(v(req_n)-v(vdd))*v(enable)/v(vdd)
Aseen [seen_in] [seen] seen_bridge
Aack seen ack_digital ack_delay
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

# The same receiver for the operating points, with no digital part, because event-driven devices in
# the deck made the dc sweeps fall back to gmin and source stepping at most codes, and one sweep gave
# up on the analog and event-driven alternations. The deck's netlist is otherwise the same, so a seed
# draws the same mismatch in both, which the threshold, measured in each, shows.
QUIET_RECEIVER = """.subckt receiver_counted req_n ack vdd vss enable thrice
Rpull vdd req_n 100k
Cline req_n vss 200f
Xbuffer ack vss vdd vss sg13g2_buf_1
Rthrice thrice vss 1meg
.ends receiver_counted"""

FIRED = """* fired passes 0.5 half a microsecond after the third acknowledge, once the third reset has ended
Athrice [thrice] [fired] fired_bridge
.model fired_bridge dac_bridge(out_low=0 out_high=1 t_rise=1u t_fall=1n)"""

NETLIST = """* supplies and reference
Vavdd avdd 0 {vdd}
Vdvdd dvdd 0 {dvdd}
Iref avdd iref 6n
Rref avdd iref 100G
Cref iref 0 100f

* The code follows one swept source through kit buffers along a chain that sets one more bit at each
* step, MSB first, so that one dc sweep holds codes 0, 16, 24, 28, 30 and 31 and each operating point
* continues from the one before. The mirror's branches add, so these six codes give every code's gain;
* at ss a sweep of all 32 codes took eight times as long, mostly in gmin stepping at each code change,
* and agreed with the sum of the branches within 1e-4 of the mid-code gain.
Vcode code 0 1
Bcode0 code0_in 0 v={dvdd}*(v(code) > 4.5 ? 1 : 0)
Bcode1 code1_in 0 v={dvdd}*(v(code) > 3.5 ? 1 : 0)
Bcode2 code2_in 0 v={dvdd}*(v(code) > 2.5 ? 1 : 0)
Bcode3 code3_in 0 v={dvdd}*(v(code) > 1.5 ? 1 : 0)
Bcode4 code4_in 0 v={dvdd}*(v(code) > 0.5 ? 1 : 0)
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
* The receiver's enable rises 6 ns into a run, after its operating point, so that the point's gmin
* stepping sees no event-driven device move.
Venable_level enable_level 0 0
Venable_time enable_time 0 pwl(0 0 5n 0 6n 1)
Benable enable 0 v=v(enable_level)*v(enable_time)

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

* Without a starting guess on pd the operating point search fails at ss. The guesses on the firing
* path keep the search away from the latched state, with which operating points fell back to the
* transient op now and then.
.nodeset v(pd)={vdd-PD_GUESS} v(xpixel.vout)=0 v(xpixel.kick)=0 v(req_n)={dvdd}"""

# starting guesses of pd below avdd, one an attempt
PD_GUESSES = (0.38, 0.33, 0.43)


# codes of the sweep, in its order
CHAIN = (0, 16, 24, 28, 30, 31)


def sweep_index(code):
    if code not in CHAIN:
        raise ValueError(f"code {code} is not on the sweep's chain {CHAIN}")
    return CHAIN.index(code)


def threshold_lines(code, current):
    return [
        f"alter vcode dc = {sweep_index(code)}",
        f"alter iphoto dc = {current:g}",
        "",
        "* threshold on an upward sweep with no acknowledge, coarse and then fine",
        "let half = analog / 2",
        "let bottom = 0.35 * analog",
        "let top = 0.95 * analog",
        "dc vhold $&bottom $&top 10m",
        "meas dc coarse when v(xpixel.vout)=$&half rise=1",
        "* The fine sweep starts under the band in which a fresh operating point can come up latched.",
        "let fine_bottom = coarse - 0.16",
        "let fine_top = coarse + 0.015",
        "set fine_bottom = \"$&fine_bottom\"",
        "set fine_top = \"$&fine_top\"",
        "destroy all",
        "dc vhold $fine_bottom $fine_top 0.5m",
        "wrdata threshold.dat v(xpixel.vout)",
        "meas dc found when v(xpixel.vout)=$&half rise=1",
        "set found = \"$&found\"",
        "destroy all",
        "let threshold = $found",
        f"let hold_level = threshold - {HOLD_BELOW_V:g}",
        "set hold_level = \"$&hold_level\"",
    ]


# The operating points take a current tolerance of 1 pA, a thousandth of the smallest current that they
# measure, because with the configuration's 100 fA their Newton iterations failed now and then.
START = [".control", "set wr_singlescale", "set wr_vecnames", "option abstol=1e-12", "let high = @vdvdd[dc]",
         "let analog = @vavdd[dc]", ""]


def points_control(settle):
    # The membrane is held near the middle of its ramp, 150 mV under a threshold that follows the
    # supply as the threshold of the nominal pixel does over the corners (828, 644 and 1041 mV at
    # 1.2, 1.08 and 1.32 V). A level of 0.475 of the supply lay under the ramp at ff, where the
    # membrane's leakage grows with its voltage.
    lines = START + [
        f"let mid = {MID_AT_NOMINAL:g} + {MID_SLOPE:g} * (analog - {NOMINAL_VDD:g})",
        "alter vhold dc = $&mid",
        "echo \"# held $&mid\" > held.dat",
        "",
        "* membrane current at the codes of the chain, at 6 nA and 1 nA",
        f"dc iphoto {HIGH:g} {LOW:g} {LOW - HIGH:g} vcode 0 {len(CHAIN) - 1} 1",
        "wrdata gains.dat i(vheld) v(code)",
        "destroy all",
        f"alter iphoto dc = {LOW:g}",
        f"alter vcode dc = {sweep_index(16)}",
        "",
        "* reference into pd at 1 nA, the selector's gate rising",
        "alter vref_en dc = $&high",
        "dc vsel_held 0 1 0.05",
        "wrdata reference.dat i(vheld)",
        "destroy all",
        "alter vref_en dc = 0",
    ] + threshold_lines(16, FIRE)
    if settle:
        lines += [
            "",
            "* settling of the mirror output from dark, membrane held",
            "alter vhold dc = $&mid",
            "alter vref_en dc = $&high",
            f"dc iphoto {FIRE:g} {DARK:g} {(DARK - FIRE) / 30:g}",
            "destroy all",
            f"alter iphoto dc = {DARK:g}",
            "* Gear, because trap rings in the current of the held membrane's capacitance at the long steps.",
            "option abstol=1e-15 chgtol=1e-16 method=gear itl4=100",
            "alter vsel_run dc = 1",
            f"tran 50n {SETTLE_RUN:g} 0 500n",
            "wrdata settle.dat i(vheld)",
        ]
    return lines + [".endc"]


def firing_control(code, current):
    return START + threshold_lines(code, current) + [
        "",
        "* firing from the hold, three spikes",
        "option abstol=1e-15 chgtol=1e-16 method=trap itl4=100",
        "alter vhold dc = $hold_level",
        "alter venable_level dc = $&high",
        "alter vrelease_held dc = 0",
        "stop when v(fired) > 0.5",
        f"tran 2n {60e-6 * FIRE / current:g} 0 {50e-9 * FIRE / current:g}",
        "wrdata fire.dat v(xpixel.kick) v(xpixel.vmem)",
        ".endc",
    ]


def seeded_header(header, seed):
    """The configuration's header with another seed. Each instance runs as its own deck, because no
    operating point of a deck with two or more pixel fixtures converged without the transient
    fallback, and a second seed option in the deck is not honoured by ngspice. Seeds of a thousand and
    more gave nearly equal draws, so the seeds are kept small."""
    with open(header) as handle:
        text = handle.read()
    lines = text.splitlines()
    options = [index for index, line in enumerate(lines) if line.startswith(".option") and " seed=" in f" {line}"]
    if len(options) != 1:
        raise ValueError(f"{header}: {len(options)} option lines with a seed, expected 1")
    words = lines[options[0]].split()
    lines[options[0]] = " ".join(f"seed={seed}" if word.startswith("seed=") else word for word in words)
    return "\n".join(lines) + "\n"


def deck(header, netlist, part, settle=False, code=16, current=FIRE, attempt=0):
    """One of the two decks of an instance: "points" (operating points, threshold, reference and the
    settling) or "firing" (threshold and three spikes from a hold)."""
    stdcells = os.path.expandvars(STDCELLS)
    files = [header, netlist, stdcells] + [os.path.join(ROOT, path) for path in
                                           ("ip/macula_bias.spice", "ip/macula_refsel.spice", "bench/row_load.spice")]
    lines = [f"macula-trim pixel {part} for the row model"]
    lines += [f".include {path}" for path in files]
    netlist_lines = NETLIST.replace("PD_GUESS", f"{PD_GUESSES[attempt]:g}")
    if part == "points":
        lines += ["", QUIET_RECEIVER, "", netlist_lines, ""] + points_control(settle)
    else:
        lines += ["", RECEIVER, "", netlist_lines, FIRED, ""] + firing_control(code, current)
    return "\n".join(lines + [".end", ""])


def rate_deck(header, netlist, code, current):
    """The pixel's steady rate at a code and photocurrent, by transient: the firing deck."""
    return deck(header, netlist, "firing", code=code, current=current)
