# macula-trim

macula-trim is a self-calibrating row of eight integrate-and-fire photopixels for the foveal centre of a low-power event-based imager. It is built from IHP SG13G2 sg13_lv devices for 1.08 to 1.32 V and 0 to 70 C. Each pixel is Mead's axon-hillock neuron fed by its photodiode through a 5-bit binary-weighted trim mirror. After reset the calibration logic steers a 6 nA reference into one dark pixel at a time, counts clock cycles over four periods and sets the pixel's trim code by successive approximation, so that every pixel fires near the target period and the pixel-to-pixel rate mismatch at 1 nA stays small.

```
  iref ---> macula_bias ---- vbn_starve, vrefr ----+
    |          | vbn, vcn                          v
    |          +--> macula_refsel == 6 nA on sel ==> macula_pixel x8 ---- req_n[7:0] ---> receiver
    |                   ^            pd[7:0] =====>  trim mirror        <--- ack[7:0] ---
    |                   | sel, ref_en                axon hillock
    |                   |                               ^ trim[39:0]
    |                macula_cal (clk, rst_n, target) ---+
    |                   ^ req_n[7:0]
```

## Results

The figures below come from the CI run of this revision (`bash .ci/run` on a clean clone, 1439 s and 1513 s on 8 cores in two runs), which runs `signoff run` on both configurations, on the schematic netlists unless stated. The pixel is drawn and extracted in its own configuration, but the row's pixel rows do not run on the extracted pixel yet. The model rows wait for the row model. Both configurations end SIGNOFF OPEN, with every unmet row in signoff/pending, which also says why several transient rows are open: some transients of this pixel stop on a too small timestep at the photodiode model, and a stopped run gives no figure.

| Row | Limit | Result | Source | Status |
|---|---|---|---|---|
| first_decision_tt, first_decision | at most 35 us | 20.45 us (ss), 18.15 us (ff); the tt run stopped on the photodiode's timestep (18.75 us in an earlier run) | schematic, whole | open |
| untrimmed_rate | 31.25 to 52.08 kHz | 41.6 to 45.7 kHz (tt, 8 samples), 39.6 to 44.5 kHz (ss, 7 samples), 43.8 to 51.3 kHz (ff, 8 samples) | schematic, pixel_rate | open, not every run gave a value |
| linearity | at most 5% | 0.37% (tt) and 2.06% (ff) from rates written by runs that later stopped | schematic, pixel_lin | open |
| request_edge | at most 10 ns | 0.24 ns at ff in CI, 1.95 to 1.97 ns in earlier runs; the ss run stopped | schematic, pixel_edge | open |
| reset_time | at most 50 ns | 17.0 ns (ff, worse of normal and late), 24.3 ns (tt) and 33.0 ns (ss) after the normal acknowledge in earlier runs | schematic, pixel_edge | open |
| request_hold | held (1) | 1 at ff | schematic, pixel_edge | open |
| trim_step_min, trim_step_max | 1% to 3.5% | 2.247 to 2.289% | schematic, trim | met |
| supply_current | at most 0.6 uA | 0.456 uA | schematic, idle | met |
| model, logic and flow rows | | | | not built |

Figures of the pixel printed beside the rows, schematic, pixel_edge at each corner (ff from the CI run, tt and ss from earlier runs of the same deck):

| Figure | tt_1v20_27c | ss_1v08_0c | ff_1v32_70c |
|---|---|---|---|
| charge of a steady period at 10 nA, q_fc | 36.0 fC | 38.3 fC | 35.1 fC |
| membrane capacitance | 129.7 fF | 140.5 fF | 128.6 fF |
| ramp from the post-reset level to firing | 278 mV | 272 mV | 272 mV |
| kick swing over avdd before ack | | | 1.00 |
| firing threshold (100 pA ramp) | | | 1040 mV |
| t_fire at 10 nA (membrane past the threshold to the kick) | | | 151 ns |
| t_fire at 100 pA (vout leaving avss to the kick) | | | 41.6 ns |
| t_dead at 10 nA | | | 191 ns |
| period at 10 nA | 2.75 us | 2.86 us | 2.57 us |

Empty cells come from runs that stopped before the 100 pA pixel fired. A separate review run (schematic decks with a fine time step) gave thresholds of 829, 639 and 1039 mV, t_fire from vout leaving avss to the kick of 103, 93 and 35 ns at 1 nA, and a reset from ack to the request releasing of 22.9, 29.0 and 17.7 ns at tt, ss and ff. In CI, pixel_rate gave a 6 nA to 1 nA rate ratio of 5.17 to 5.34 at tt (about 1.0% one sigma), and the whole bench counted 185 cycles at ss and 163 at ff over the first four 6 nA periods of pixel 0 (target 169, code needed 20.2 and 14.4), and 182 at tt in an earlier run, because pd0 has not fully settled 50 us after reset.

The drawn pixel (layout/macula_pixel.py, doc/macula_pixel_layout.png) measures 254.3 x 56.2 um (macula_pixel.area_um2 = 14280) and passes DRC, LVS and the C-only extraction in the CI run. Its one row, request_edge on the extracted pixel at ss, is open (see signoff/pending). Both planted faults are caught in CI: the MSB branch's swapped steering gates fail trim_step_min, and a mirror unit's drain on the wrong branch fails LVS.

The photodiode is the kit's dpantenna of 10 x 10 um (p+ in n-well). Its model gives a dark current of 2.3, 1.5 and 3.4 pA at tt, ss and ff (mirror bench, 100 pA run), which is the simulator's junction floor rather than a physical reverse current. The dantenna was not used because its model leaks 233 pA at ff and 70 C at every size, from a soft-breakdown branch that does not scale with area.

## Blocks

| Block | File | Contents |
|---|---|---|
| macula_pixel | ip/macula_pixel.spice | trim mirror of 6 um2 units (25 input, 28 + 1..16 output) with steered branches, 100 fF membrane and 20 fF feedback cap_cmim, first inverter starved at 20 nA and boosted twenty-fold during the reset, regenerative second stage, kick driver, open-drain request after the kick, reset source under two switches |
| macula_bias | ip/macula_bias.spice | self-cascoded stack for iref, mirrors that set vbn_starve (20 nA a unit) and vrefr (160 nA in its diode, 104 to 133 nA in a pixel unit over the corners, ten units reset a pixel) |
| macula_refsel | ip/macula_refsel.spice | cascoded 1:1 NMOS copy of iref, output cut and pull-up under ref_en, eight steering switches |
| macula_row | ip/macula_row.spice | eight pixels, bias and selector, with estimated wire loads (a parent, included by the benches) |
| macula_cal | rtl/macula_cal.sv | calibration controller, synthesisable SystemVerilog |
| macula_cal_cosim | rtl/macula_cal_cosim.sv | d_cosim wrapper with one input vector and two 25-bit output vectors |

## Ports of macula_row

| Port | Direction | Description |
|---|---|---|
| avdd, avss | supply | analog supply, 1.08 to 1.32 V |
| dvdd, dvss | supply | logic supply |
| pd0 .. pd7 | in | photodiode cathodes, the photocurrent leaves the node |
| iref | in | 6 nA reference current into the IP |
| req_n0 .. req_n7 | out | open-drain requests, active low |
| ack0 .. ack7 | in | acknowledges, active high |
| trim0_0 .. trim7_4 | in | 5-bit trim code of each pixel (trimP_B is pixel P, bit B) |
| sel0 .. sel7 | in | one-hot reference select |
| ref_en | in | reference enable, low after done |

## Ports of macula_cal

| Port | Direction | Description |
|---|---|---|
| clk | in | 10 MHz |
| rst_n | in | asynchronous assert, synchronous release |
| target[11:0] | in | target count of clock cycles over four periods |
| req_n[7:0] | in | pixel requests, asynchronous |
| trim[39:0] | out | five bits a pixel, pixel P in trim[5P+4:5P] |
| sel[7:0], ref_en | out | reference steering |
| done | out | calibration finished, codes frozen |

## Operation

During reset the logic selects pixel 0, holds ref_en high and sets every code to 10000, so pixel 0 settles on the reference while reset is held. After release it discards the next spike of the selected pixel, counts clock cycles over the following four periods and keeps the trial bit when the count exceeds the target less half a code (target/88). It then tries the next bit. After the LSB of a pixel it selects the next one and waits SETTLE clocks (480 by default) for its pd node. A measurement that sees no spike for 4095 cycles keeps its bit. After pixel 7 it drops sel and ref_en and asserts done with the codes frozen.

Each request is shorter than a clock period, so its falling edge toggles a flip-flop of its own, which a two-flip-flop synchroniser brings into the clock domain.

## Integration

| Rule | Value |
|---|---|
| rst_n low after the later of its assertion and iref becoming valid, on every reset | at least 50 us |
| iref | 6 nA into the IP |
| receiver | acknowledges each request, which holds until acknowledged |
| trim, sel, ref_en levels | dvdd, shifted to avdd inside the blocks |

A reset shorter than 50 us after done gives pixel 0 no time to settle from dark, and its first count reads high.

No block is self-biased and no amplifier closes a linear loop, so the specification's rows on stability and start-up do not apply. The bias runs from iref, which the chip's bias generator provides.

## Tools

The project needs the following tools, all present on the design machines:

| Tool | Used for |
|---|---|
| signoff | the project's sign-off; only its verdict SIGNOFF PASS is a sign-off |
| ngspice 45 with XSPICE, d_cosim and vlnggen | every bench |
| Verilator 5 | the logic inside ngspice |
| Icarus Verilog | the logic tests |
| Python 3 | the measurement scripts and their tests |
| KLayout with the kit's SG13_dev PCells | the pixel's layout script |
| IHP SG13G2 kit under PDK_ROOT | models and kit cells |

## Commands

The main job runs the whole row with its logic at the typical corner and prints the first trim decision:

    make whole

The tests build everything, run the unit and logic tests and then `signoff run` on every configuration in signoff/:

    make test

CI runs `bash .ci/run`, which checks the tools, builds from source and calls `make test`.

## Verification

| Bench | Cells | Figures |
|---|---|---|
| whole | row, macula_cal through d_cosim, kit buffers | first_decision_us, with first_count, period_6n_us and code_needed beside it |
| pixel_rate | pixel, bias, selector, row loads | rate_khz at 1 nA and code 16, 8 mismatch samples at each corner, with the 6 nA rate and the ratio of the two |
| pixel_lin, pixel_lin30 | pixel, bias | lin_error_pct over 7 currents from 100 pA (12 from 30 pA), rates counted from the second request |
| pixel_edge | pixel, bias, selector, row loads | req_fall_ns at 100 pA, reset_ns (ack to the membrane within 5 mV of its post-reset level, normal and 1 us late acknowledge), req_held, with q_fc, cmem_ff, kick_swing, vthr_mv, t_fire and t_dead |
| trim | pixel, bias | step_min_pct, step_max_pct over 32 codes at 6 nA, from operating points |
| trim_rate | pixel, bias | rate steps at codes 0, 15, 16, 17 and 31 at 6 nA by transient |
| mirror | pixel, bias, selector | mirror gain at 100 pA, 1 nA and 10 nA and the input diode's drain voltage |
| reference | bias, selector | current into the selected pd and the diodes' margin over 4 UT |
| idle | row | iavdd_ua with the after-done levels applied as static inputs, clock stopped |
| pd_settle | pixel, bias, selector | settle_us of pd from dark to 6 nA (design bench, no row) |

Every bench feeds the IP through the kit's photodiode (dpantenna, 10 x 10 um) with a current source across it, drives logic levels through sg13g2_buf_1 on dvdd and loads each request line with the receiver (100 kOhm pull-up, 200 fF, acknowledge 20 ns after the request with 1 ns edges, ack through sg13g2_buf_1). pixel_rate and pixel_edge load vbn_starve and vrefr with the bias units of the row's further pixels (bench/row_load.spice) and pd with the selector's switch and wire loads. The logic's 10 MHz clock is an XSPICE oscillator inside the digital domain, because it drives no analog node.

`make layout` draws the pixel into build/gds/macula_pixel.gds, `make layout-png` renders doc/macula_pixel_layout.png, and `make crossings` runs each block's shortest bench at the crossings outside CI and writes doc/crossings.rst.

Open rows and parts that are not built yet are listed in signoff/pending, which CI prints.
