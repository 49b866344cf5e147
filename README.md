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

Every pixel row runs on the extracted pixel (layout/macula_pixel.py, C-only extraction), with the bias and the selector from their schematics. signoff's table labels these rows "on the schematic", because the row's other blocks are schematics. The figures come from the clean-clone CI run on commit af02f54 (`bash .ci/run` with CI=true and an empty HOME), unless a row names another run. That run ended SIGNOFF OPEN for macula, with every failure on the pending list, and SIGNOFF PASS for macula_pixel.

| Row | Limit | Result | Source | Status |
|---|---|---|---|---|
| rate_mismatch, p95 of 200 rows at 1 nA | at most 1.5% | 1.26%, 1.24% (tt), 1.73%, 1.72% (ss), 0.95%, 0.98% (ff), two mismatch samples each | model, extracted pixel | missed at ss, the dead time's spread |
| rate_mismatch_median (stretch) | at most 0.75% | 0.85%, 0.80% (tt), 1.17%, 1.16% (ss), 0.72%, 0.68% (ff) | model | printed |
| rate_mismatch_untrimmed, p95 at mid code | printed | 4.40%, 3.60% (tt), 4.70%, 4.16% (ss), 4.44%, 3.12% (ff) | model | printed |
| cal_time, worst of 200 rows | at most 1.5 ms | 1.844, 1.845 ms (tt), 1.851, 1.859 ms (ss), 1.845, 1.848 ms (ff) | model | missed, SETTLE covers the slow pd settling |
| cal_error, worst pixel against the target period | at most 4.5% | 2.33%, 1.82% (tt), 2.19%, 2.01% (ss), 1.99%, 1.77% (ff) | model | met |
| cal_error_untrimmed, at mid code | printed | 17.4%, 15.6% (tt), 27.1%, 29.9% (ss), 19.7%, 15.8% (ff) | model | printed |
| model_agreement, 1 nA rate at codes 0, 16, 31 | at most 2% | 0.66% (tt), 0.42% (ss), 0.65% (ff) | model against extracted, model_agree | met |
| first_decision_tt, first_decision | at most 35 us | 19.85 us (tt), 19.35 us (ss), 19.45 us (ff) | extracted, whole | met |
| first_decision_model | agrees (1) | not built | whole | pending |
| bias_stability | at least 45 degrees | not built | bias_loop | pending |
| untrimmed_rate | 31.25 to 52.08 kHz | 37.8 to 43.2 kHz (tt), 36.6 to 43.3 kHz (ss), 40.4 to 44.7 kHz (ff), eight mismatch samples each | extracted, pixel_rate | met |
| linearity | at most 5% | 3.40% (tt), 6.82% (ss), 0.37% (ff) | extracted, pixel_lin | missed at ss |
| linearity_30p (stretch) | at most 5% | 4.42% (tt) | extracted, pixel_lin30 | met |
| request_edge | at most 10 ns | 0.45 ns (ss) | extracted, pixel_edge | met |
| reset_time | at most 50 ns | 34.8 ns (tt), 45.4 ns (ss), 25.3 ns (ff) | extracted, pixel_edge | met |
| request_hold | held (1) over a 30 us wait | 1 (tt, ss, ff) | extracted, pixel_edge | met |
| trim_step_min, trim_step_max | 1% to 3.5% | 2.258 to 2.274% | extracted, trim | met |
| supply_current | at most 0.6 uA | 0.469 uA, with the pixels firing out of step | extracted, idle | met |
| logic_bench | no failure | 11 failures, every one a calibration of 1.71 to 1.83 ms | logic | missed, SETTLE covers the slow pd settling |
| logic_reset | no unknown output | 0 | logic | met |
| flow_violations | none | 0 | flow | met |
| flow_setup_slack, flow_hold_slack | at least 0 ns | 73.41 ns, 0.109 ns | flow | met |

The project's own budget rows, from the pixel's plan:

| Row | Budget | tt_1v20_27c | ss_1v08_0c | ff_1v32_70c | Status |
|---|---|---|---|---|---|
| firing_time_10n, threshold to the kick at 10 nA | at most 80 ns | 500 ns | 691 ns | 306 ns | missed |
| firing_time_100p, vout leaving avss to the kick | at most 80 ns | 420 ns | 591 ns | 78 ns | missed at tt and ss |
| dead_time at 10 nA | at most 150 ns | 557 ns | 759 ns | 353 ns | missed |
| kick_swing over avdd before ack | at least 0.95 | 1.01 | 1.01 | 1.00 | met |
| ratio_spread, sigma/mean of the 6 nA to 1 nA ratio, eight samples | at most 0.5% | 0.63% | 1.08% | 0.31% | missed at tt and ss (signoff judges the statistic at tt; ss and ff are computed from the same run's eight ratios) |
| mirror_gain_spread at 100 pA, 1 nA, 10 nA | at most 3% | 6.1% | 0.36% | 38.7% | missed at tt and ff |
| vmem_dark, membrane current beyond the mirrored 5 pA | within 10 pA | 15.4 pA | 3.3 pA | 123.5 pA | missed at tt and ff |
| reference_current into the selected pd | within 3% | +0.29% | +0.16% | +3.77% (its operating point converged only through the transient fallback) | missed at ff |
| diode_margin over 4 UT | at least 0 | 80.7 mV | 94.4 mV | 20.9 mV | met |

Further figures of the pixel and the row, from the same CI run:

| Figure | tt_1v20_27c | ss_1v08_0c | ff_1v32_70c | Source |
|---|---|---|---|---|
| charge of a steady period at 10 nA, q_fc | 52.6 fC | 57.1 fC | 47.8 fC | pixel_edge |
| membrane capacitance, cmem_ff | 198 fF | 210 fF | 189 fF | pixel_edge |
| firing threshold (100 pA ramp) | 831 mV | 644 mV | 1041 mV | pixel_edge |
| charge at 6 nA and code 16, 16 pixels | 54.8, 54.1 fC | 54.5, 53.8 fC | 53.1, 52.4 fC | model, two samples |
| t_dead at 6 nA, mean and sigma of 16 pixels | 660 ns, 29 ns | 913 ns, 50 ns | 412 ns, 15 ns | model, first sample |
| mirror output settled to 0.3% from dark | 111.5, 112.3 us | 111.9, 108.2 us | 100.6, 106.7 us | model, one pixel a sample |
| whole bench, first count (target 183) and code needed | 176, 14.3 | 188, 17.2 | 158, 10.0 | whole |

The charge of a period is within 10% of tt at each corner, and the kick swings rail to rail. The whole bench starts pd0 at its 6 nA level, as after a reset that meets the integration rule, and pixel 0 then runs a 6 nA period of 4.41 us at tt (row_agreement in signoff/pending). The untrimmed spread at tt over 32 seeds was 4.20% one sigma with every device and 3.26% without the bias, against a 2.5% aim (make spread, doc/untrimmed_spread.rst, run before the top reset switch was gated by ack). `make crossings` on an earlier drawing of the pixel passed 25 of 33 runs, and the 8 pixel_edge runs miss the firing and dead-time budgets above (doc/crossings.rst). Every unmet row is listed in signoff/pending.

The drawn pixel (doc/macula_pixel_layout.png) measures 157.0 x 80.9 um (macula_pixel.area_um2 = 12699) and passes DRC, LVS and the C-only extraction, and signoff ends SIGNOFF PASS for it. Every trim unit has its own join and dump switch at its drain, so no code-dependent wiring reaches the membrane. The four planted faults are caught: one MSB unit steered by bit 3, drawn and netlisted alike, fails trim_step_min; a mirror unit's drain on the wrong branch in the drawing alone fails LVS; the MSB branch's join and dump gates swapped fails model_agreement (4.45% at tt); and the request toggles cleared by rst_n again fail logic_reset.

## Blocks

| Block | File | Contents |
|---|---|---|
| macula_pixel | ip/macula_pixel.spice | trim mirror of 6 um2 units (19 input, 28 + 1..16 output), each trim unit with its own join and dump switch, 100 fF membrane and 20 fF feedback cap_cmim, first inverter starved at 20 nA and boosted twenty-fold during the reset, regenerative second stage, kick driver, open-drain request after the kick, reset source under two switches, the upper one closed only while vout and ack are both high |
| macula_bias | ip/macula_bias.spice | self-cascoded stack for iref, mirrors that set vbn_starve (20 nA a unit) and vrefr (160 nA in its diode, 104 to 133 nA in a pixel unit over the corners, ten units reset a pixel) |
| macula_refsel | ip/macula_refsel.spice | cascoded 1:1 NMOS copy of iref, output cut and pull-up under ref_en, eight steering switches |
| macula_row | ip/macula_row.spice | eight pixels, bias and selector, with estimated wire loads (a parent, included by the benches) |
| macula_cal | rtl/macula_cal.sv | calibration controller, synthesisable SystemVerilog, clock gated at done by the kit's sg13g2_lgcp_1 |
| row model | model/ | real-number SystemVerilog pixel (macula_pixel_model) and the row around macula_cal (macula_row_model), with the model's benches |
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

During reset the logic selects pixel 0, holds ref_en high and sets every code to 10000, so pixel 0 settles on the reference while reset is held. After release it discards the next spike of the selected pixel, counts clock cycles over the following four periods and keeps the trial bit when the count exceeds the target less half a code (target/88). It then tries the next bit. After the LSB of a pixel it selects the next one and waits SETTLE clocks for its pd node. A measurement that sees no spike for 400 cycles (40 us, about four times the longest 6 nA period) counts as too slow and keeps its bit. After pixel 7 it drops sel and ref_en, asserts done, freezes the codes and stops its clock with the kit's sg13g2_lgcp_1.

A dead pixel ends at code 31, because each of its five trials times out and counts as too slow. A pixel whose request is stuck low ends at code 31 too, because its toggle sees one falling edge and then none. A recalibration from done with the shortest reset the integration rule allows (130 us) derives every code again, every pixel ending within 0.85% of the target period in the logic bench. A pixel lit during calibration is trimmed for its photocurrent plus the reference: lit at 1 nA it ends 0.11% from the target period with its light on and 14.27% slow once dark (logic bench, listed case), which is why the pixels must be dark during calibration.

Each request is shorter than a clock period, so its falling edge toggles a flip-flop of its own, which a two-flip-flop synchroniser brings into the clock domain.

## Row model

The row model (model/) is a real-number SystemVerilog pixel around the real macula_cal RTL. Each pixel integrates g(code) x (I + I_dark) - I_leak onto its membrane until the charge of a period Q, holds its request low until the acknowledge, and is dead for t_dead. Its pd node follows the weak-inversion diode, q_pd di/dt = i (i_in - i), from the current it had when the reference arrives. The model bench characterises the extracted pixel at its corner and draws 200 rows from what it finds.

| Parameter | Taken from | Spread in the drawn rows |
|---|---|---|
| g(code), as the base and the five branches | operating points of 16 pixels at 6 nA and at 1 nA at codes 0, 16, 24, 28, 30 and 31, which set one branch more at each step | each branch's share and the total drawn from the 16 |
| Q at 6 nA and code 16 | steady firing of the 16 pixels | drawn from the 16 |
| t_dead | the same runs | drawn from the 16 |
| change of Q with the code | steady firing of one pixel at code 0 | none |
| change of t_dead with the ramp | firing of one pixel at a second current | none |
| I_dark, I_leak | operating points of the 16 | drawn from the 16 |
| reference into pd | operating points of the 16 | one draw a row, shared by its pixels |
| q_pd and pd's starting current | settling of one pixel from dark to 6 nA, judged at the mirror's output | none |

Each characterised pixel has a bias and selector of its own, because decks of two or more pixel fixtures found no operating point without the transient fallback, so the drawn spreads include the bias's, which a real row shares among its pixels, and are an upper bound. Unknown to the model: the spread of the settling law and of the charge's change with the code (one instance each), correlations between the parameters (each is drawn on its own), a bias shared by the row other than the reference, and noise, since ngspice's devices are silent in a transient.

## Integration

| Rule | Value |
|---|---|
| rst_n low after the later of its assertion and iref becoming valid, on every reset | at least 130 us (SETTLE clock periods) |
| iref | 6 nA into the IP |
| photocurrents during calibration | dark, differing from pixel to pixel by 12 pA or less |
| receiver | acknowledges each request, which holds until acknowledged (pixel_edge waits 30 us) |
| trim, sel, ref_en levels | dvdd, shifted to avdd inside the blocks |

The reset and SETTLE follow from the settling of the mirror's output after a selection from dark, judged on the current into a held membrane of the extracted pixel (model bench). The slowest measured is 112.5 us to within 0.3% at tt (signoff sim), so 1300 cycles leave a margin of 15%. The clean-clone CI run gave 110.5 and 111.8 us at tt and 101.1 and 107.2 us at ff, and ss gave 109.4 and 106.2 us (signoff sim). A shorter reset gives pixel 0 too little time, so its first count reads high, its MSB is kept and it ends fast. The pixels must be dark during calibration because the reference adds to the light that falls on the selected pixel, and 12 pA is 0.2% of the reference.

The bias drives the gates of its starving and refractory diodes from followers on their drains, which closes two feedback loops. Their phase margin is the locked row bias_stability. Its bench is not built yet, and the loops as built fall short of 45 degrees, the vrefr loop at ss and the vbn_starve loop at ff. No block is self-biased, so no start-up row applies. The bias runs from iref, which the chip's bias generator provides.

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
| OpenROAD-flow-scripts with Yosys and OpenROAD | the flow bench of macula_cal on sg13g2_stdcell |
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
| whole | row, macula_cal through d_cosim, kit buffers | first_decision_us, with first_count, period_6n_us and code_needed beside it; pd0 starts at its 6 nA level, as after a reset that meets the integration rule |
| pixel_rate | pixel, bias, selector, row loads | rate_khz at 1 nA and code 16, 8 mismatch samples at each corner, with the 6 nA rate and the ratio of the two (ratio_spread) |
| pixel_lin, pixel_lin30 | pixel, bias | lin_error_pct over 7 currents from 100 pA (12 from 30 pA), the largest distance from the straight line fitted by least squares on the relative error, with a free offset, rates counted from the second request |
| pixel_edge | pixel, bias, selector, row loads | req_fall_ns at 100 pA, reset_ns (ack to the membrane within 5 mV of its post-reset level, normal and 30 us late acknowledge), req_held over the 30 us wait, with q_fc, cmem_ff, kick_swing, vthr_mv, t_fire and t_dead (firing_time_10n, firing_time_100p, dead_time, kick_swing) |
| trim | pixel, bias | step_min_pct, step_max_pct over 32 codes at 6 nA, from operating points |
| trim_rate | pixel, bias | rate steps at codes 0, 15, 16, 17 and 31 at 6 nA by transient |
| mirror | pixel, bias, selector | mirror gain at 100 pA, 1 nA and 10 nA and their spread (mirror_gain_spread), the membrane's current beyond the mirrored photocurrent at 5 pA (vmem_dark), the input diode's drain voltage |
| reference | bias, selector, pixel | current into the selected pd (reference_current) and the diodes' smallest margin over 4 UT (diode_margin) |
| idle | row | iavdd_ua with the after-done levels applied as static inputs, clock stopped |
| pd_settle | pixel, bias, selector | settle_us of pd from dark to 6 nA, judged at the pin (design bench, no row) |
| model | pixel, bias, selector; 16 pixels, each in a deck of its own with a mismatch seed of its own | characterises the pixel at the corner (the base's and each branch's gain from operating points at six codes, charge and dead time from steady firing, leakage, the mirror output's settling on one instance), then calibrates 200 rows drawn from those spreads through macula_cal in Icarus: mismatch_p95_pct, mismatch_median_pct, untrimmed_p95_pct, untrimmed_median_pct, cal_time_ms, cal_error_pct, untrimmed_error_pct |
| model_agree | pixel, bias, selector | error_pct, the largest difference between the model and the extracted pixel on the 1 nA rate at codes 0, 16 and 31, with the model characterised at 6 nA and from operating points |
| logic | macula_cal in Icarus, around the row model and alone | failures of the self-checking testbench, reset_unknowns of the reset test |
| flow | stock OpenROAD flow on sg13g2_stdcell, slow and fast corners, 5% derate | violations, setup_slack_ns, hold_slack_ns |

Every bench feeds the IP through the kit's photodiode (dpantenna, 10 x 10 um) with a current source across it, drives logic levels through sg13g2_buf_1 on dvdd and loads each request line with the receiver (100 kOhm pull-up, 200 fF, acknowledge 20 ns after the request with 1 ns edges, ack through sg13g2_buf_1). pixel_rate and pixel_edge load vbn_starve and vrefr with the bias units of the row's further pixels (bench/row_load.spice) and pd with the selector's switch and wire loads. The logic's 10 MHz clock is an XSPICE oscillator inside the digital domain, because it drives no analog node.

Besides the specification's rows, signoff/macula.toml holds the pixel's own budgets from its plan, named in parentheses above, so that CI prints and judges those figures at every corner. They are design targets, not limits of the specification, and those missed are in signoff/pending. pd_settle and trim_rate are design benches. No row uses them, so `signoff run` and CI do not run them, and their figures come from `signoff sim signoff/macula.toml BENCH --corner CORNER`.

The pixel benches run with trap at reltol 1e-4, abstol 1 fA and a charge tolerance of 1e-16 C, and the whole and idle benches with gear at reltol 1e-3 and the same charge tolerance. Without it the photodiode model's convergence test stopped some transients on a too small timestep as a pixel fired (doc/design_notes.rst). The node shunt and gmin are 1 fS, because at 1 pS the shunt loaded every inner node of the PSP devices and drew about 85 pA from pd at tt.

`make mutants` applies each mutant of tests/mutants/ to a copy of the project, runs the logic bench and writes doc/mutants.rst. `make datasheet-plots` draws the datasheet's plots from the run folder of the last `make test`. `make layout` draws the pixel into build/gds/macula_pixel.gds, `make layout-png` renders doc/macula_pixel_layout.png, and `make crossings` runs each block's shortest bench at the crossings outside CI and writes doc/crossings.rst. `make spread` runs pixel_rate at tt over 32 mismatch seeds, in total and with mismatch on one group of devices at a time, and writes doc/untrimmed_spread.rst (about 2.5 hours on 4 cores). The recorded page ran the mirror, core and bias groups over 8 seeds only; without the bias the untrimmed spread is 3.26% one sigma against the 2.5% aim.

### CPU time

CI runs the two configurations one after the other, each on every core (JOBS, default nproc), and then prints each bench's runs and CPU time (scripts/cputime.py) from the time line that every run prints: ngspice's `rusage time` in a deck, and the CPU time of its child processes in a command bench. The clean-clone run on commit af02f54 took 2150 s on 8 cores (exit 0) and printed:

| Bench | Runs | Core-minutes | Longest run |
|---|---|---|---|
| model | 6 | 93.6 | 16.8 |
| pixel_rate | 24 | 20.6 | 1.1 |
| whole | 3 | 17.7 | 6.9 |
| flow | 1 | 13.0 | 13.0 |
| model_agree | 3 | 9.8 | 3.5 |
| fault fault_circuit_model (model_agree) | 3 | 9.7 | 3.7 |
| pixel_lin | 3 | 9.4 | 3.2 |
| pixel_edge (both configurations) | 4 | 8.9 | 2.3 |
| idle | 1 | 6.0 | 6.0 |
| pixel_lin30 | 1 | 5.0 | 5.0 |
| reference, trim, mirror | 9 | 2.5 | 0.6 |
| fault fault_circuit (trim), fault fault_logic (logic), logic | 5 | 1.9 | 0.7 |
| total | | 197.9 | |

CI is therefore over its 30 minutes and its 150 core-minutes, mostly in the model's characterisation (ci_time in signoff/pending). The same benches took 161.6 core-minutes in the clean-clone run on commit ef75c10, when the flow took 8.7 core-minutes against 13.0 here, so the machine's speed moves the total by a fifth or more.

Open rows and parts that are not built yet are listed in signoff/pending, which CI prints.
