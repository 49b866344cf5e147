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

The figures below come from `signoff run signoff/macula.toml -j 8`, the sign-off step of `make test`, on the schematic netlists of this revision with the kit's estimated wire loads. No block is drawn yet, so nothing is extracted, and the model rows wait for the row model. The verdict is SIGNOFF OPEN, with every unmet row in signoff/pending.

| Row | Limit | Result | Where | Source | Status |
|---|---|---|---|---|---|
| first_decision_tt | at most 35 us | 19.65 us | tt_1v20_27c | schematic | met |
| first_decision | at most 35 us | 23.95 us (tt 19.65, ff 12.95) | ss_1v08_0c | schematic | met |
| untrimmed_rate | 31.25 to 52.08 kHz | 32.85 to 72.70 kHz over 24 samples, 8 outside | ff_1v32_70c | schematic, 8 mismatch samples a corner | missed |
| linearity | at most 5% | 5.01% (tt 4.33%, ff 1.53%) | ss_1v08_0c | schematic | missed |
| linearity_30p (stretch) | at most 5% | not measured | tt_1v20_27c | schematic | the 30 pA transient stops on a too small timestep |
| request_edge | at most 10 ns | 0.59 ns | ss_1v08_0c | schematic | met |
| reset_time | at most 50 ns | 21.5 ns (tt 15.0, ff 7.0) | ss_1v08_0c | schematic | met |
| request_hold | held (1) | 1 at every corner | | schematic | met |
| trim_step_min | at least 1% | 2.264% | tt_1v20_27c | schematic, operating points | met |
| trim_step_max | at most 3.5% | 2.345% | ff_1v32_70c | schematic, operating points | met |
| supply_current | at most 0.6 uA | 0.289 uA | tt_1v20_27c | schematic | met |
| rate_mismatch, cal_time, cal_error, first_decision_model, model_agreement | | | | model | not built |
| logic_bench, logic_reset, flow_violations, flow_setup_slack, flow_hold_slack | | | | logic | not built |

Figures printed beside the rows by the same run:

| Figure | tt_1v20_27c | ss_1v08_0c | ff_1v32_70c |
|---|---|---|---|
| first count at code 16 (target 176) | 157 | 191 | 118 |
| first kept bit | 0 | 1 | 0 |
| charge per period q_fc | 26.9 fC | 30.6 fC | 19.5 fC |
| overshoot dv_stop_mv | 110 mV | 133 mV | 64 mV |
| t_fire at 100 pA / 10 nA | 465 / 245 ns | 628 / 335 ns | 284 / 159 ns |
| membrane capacitance | 140 fF | 148 fF | 128 fF |

## Blocks

| Block | File | Contents |
|---|---|---|
| macula_pixel | ip/macula_pixel.spice | trim mirror of 1 um2 units with steered branches, 100 fF membrane and 20 fF feedback cap_cmim, starved first inverter with a reset assist, two plain inverters, open-drain request, reset stack |
| macula_bias | ip/macula_bias.spice | cascoded diode stack for iref, mirrors that set vbn_starve (20 nA a pixel) and vrefr (reset current) |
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
| whole | row, macula_cal through d_cosim, kit buffers | first_decision_us, with first_count and kept_bit beside it |
| pixel_rate | pixel, bias | rate_khz at 1 nA and code 16, 8 mismatch samples at each corner |
| pixel_lin, pixel_lin30 | pixel, bias | lin_error_pct over 7 currents from 100 pA (12 from 30 pA) |
| pixel_edge | pixel, bias | req_fall_ns, reset_ns, req_held, with q_fc, dv_stop_mv and t_fire |
| trim | pixel, bias | step_min_pct, step_max_pct over 32 codes at 6 nA, from operating points |
| idle | row | iavdd_ua after done, clock stopped |
| pd_settle | pixel, bias, selector | settle_us of pd from dark to 6 nA (design bench, no row) |

Every bench feeds the IP through the kit's photodiode (dantenna, 10 x 10 um) with a current source across it, drives logic levels through sg13g2_buf_1 on dvdd and loads each request line with the receiver (100 kOhm pull-up, 200 fF, acknowledge 20 ns after the request with 1 ns edges). The logic's 10 MHz clock is an XSPICE oscillator inside the digital domain, because it drives no analog node.

Open rows and parts that are not built yet are listed in signoff/pending, which CI prints. A run of `.ci/run` on a clean clone took 835 s on 8 cores, most of it the three whole-row runs, which run in parallel and stop at the first decision.
