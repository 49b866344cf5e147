macula-trim whole row with its calibration logic

.include bench/receiver.spice
.include ip/macula_row.spice

* supplies
Vavdd avdd 0 {vdd}
Vdvdd dvdd 0 {dvdd}

* reference current with its source impedance
Iref avdd iref 6n
Rref avdd iref 100G
Cref iref 0 100f

* photodiodes, pixel 0 dark on the reference, pixel 1 lit at 1 nA and ignored while unselected,
* the others dim at 50 pA
* With every other pd at 1 pA or less the operating point failed at ss, so pixels 2 to 7 carry
* 50 pA. Pixel 0, the one under calibration, carries 1 pA.
* pd0 starts at its 6 nA level, as after a reset that lasts the measured settling: its source
* carries a further 6 nA in the operating point, where the logic's outputs are still low, and hands
* it over in 200 ns to the reference that the logic selects at once. The reset then needs only to
* outlast the small difference between this 6 nA and the reference copy's. With a 2 ns hand-over
* two runs at tt stopped on a too small timestep as a pixel fired; with 200 ns every corner ran.
Xd0 0 pd0 dpantenna w=10u l=10u
Xd1 0 pd1 dpantenna w=10u l=10u
Xd2 0 pd2 dpantenna w=10u l=10u
Xd3 0 pd3 dpantenna w=10u l=10u
Xd4 0 pd4 dpantenna w=10u l=10u
Xd5 0 pd5 dpantenna w=10u l=10u
Xd6 0 pd6 dpantenna w=10u l=10u
Xd7 0 pd7 dpantenna w=10u l=10u
Ipd0 pd0 0 PWL(0 6.001n 1n 6.001n 200n 1p)
Ipd1 pd1 0 1n
Ipd2 pd2 0 50p
Ipd3 pd3 0 50p
Ipd4 pd4 0 50p
Ipd5 pd5 0 50p
Ipd6 pd6 0 50p
Ipd7 pd7 0 50p

* receivers
Xreceiver0 req_n0 ack0 dvdd 0 receiver
Xreceiver1 req_n1 ack1 dvdd 0 receiver
Xreceiver2 req_n2 ack2 dvdd 0 receiver
Xreceiver3 req_n3 ack3 dvdd 0 receiver
Xreceiver4 req_n4 ack4 dvdd 0 receiver
Xreceiver5 req_n5 ack5 dvdd 0 receiver
Xreceiver6 req_n6 ack6 dvdd 0 receiver
Xreceiver7 req_n7 ack7 dvdd 0 receiver

* row
Xrow avdd 0 dvdd 0 iref
+ pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7
+ req_n0 req_n1 req_n2 req_n3 req_n4 req_n5 req_n6 req_n7
+ ack0 ack1 ack2 ack3 ack4 ack5 ack6 ack7
+ trim0_0 trim0_1 trim0_2 trim0_3 trim0_4
+ trim1_0 trim1_1 trim1_2 trim1_3 trim1_4
+ trim2_0 trim2_1 trim2_2 trim2_3 trim2_4
+ trim3_0 trim3_1 trim3_2 trim3_3 trim3_4
+ trim4_0 trim4_1 trim4_2 trim4_3 trim4_4
+ trim5_0 trim5_1 trim5_2 trim5_3 trim5_4
+ trim6_0 trim6_1 trim6_2 trim6_3 trim6_4
+ trim7_0 trim7_1 trim7_2 trim7_3 trim7_4
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 ref_en
+ macula_row

* requests into the logic through kit buffers
Xb_req0 req_b0 req_n0 dvdd 0 sg13g2_buf_1
Xb_req1 req_b1 req_n1 dvdd 0 sg13g2_buf_1
Xb_req2 req_b2 req_n2 dvdd 0 sg13g2_buf_1
Xb_req3 req_b3 req_n3 dvdd 0 sg13g2_buf_1
Xb_req4 req_b4 req_n4 dvdd 0 sg13g2_buf_1
Xb_req5 req_b5 req_n5 dvdd 0 sg13g2_buf_1
Xb_req6 req_b6 req_n6 dvdd 0 sg13g2_buf_1
Xb_req7 req_b7 req_n7 dvdd 0 sg13g2_buf_1
Areq [req_b7 req_b6 req_b5 req_b4 req_b3 req_b2 req_b1 req_b0 rst_a]
+    [req7 req6 req5 req4 req3 req2 req1 req0 rst_n] to_logic
.model to_logic adc_bridge(in_low={0.49*dvdd} in_high={0.51*dvdd})

* reset released 20 us into the run with a 1 ns edge
Vrst rst_a 0 PWL(0 0 20u 0 20.001u {dvdd})

* 10 MHz clock
Vclock_control clock_control 0 1
Aclock clock_control clk clock
.model clock d_osc(cntl_array=[0 1] freq_array=[10e6 10e6] duty_cycle=0.5 init_phase=0 rise_delay=1e-10 fall_delay=1e-10)

* target of 183 counts, four 6 nA periods of a nominal drawn pixel at code 16 at tt (pixel_rate, 4.58 us)
Ahigh high tie_high
Alow low tie_low
.model tie_high d_pullup
.model tie_low d_pulldown

* calibration logic, inputs {clk, rst_n, target[11:0], req_n[7:0]}, outputs {done, ref_en, sel[7:0], trim[39:0]}
Acal [clk rst_n low low low low high low high high low high high high
+     req7 req6 req5 req4 req3 req2 req1 req0]
+    [done ref_en_d sel7_d sel6_d sel5_d sel4_d sel3_d sel2_d sel1_d sel0_d
+     t7_4 t7_3 t7_2 t7_1 t7_0 t6_4 t6_3 t6_2 t6_1 t6_0
+     t5_4 t5_3 t5_2 t5_1 t5_0 t4_4 t4_3 t4_2 t4_1 t4_0
+     t3_4 t3_3 t3_2 t3_1 t3_0 t2_4 t2_3 t2_2 t2_1 t2_0
+     t1_4 t1_3 t1_2 t1_1 t1_0 t0_4 t0_3 t0_2 t0_1 t0_0] calibration
.model calibration d_cosim simulation="$ROOT/build/cosim/macula_cal_cosim.so"

* logic outputs into the row through kit buffers
* The logic's nodes carry names of their own, because ngspice joins a digital node to the analog
* node of the same name, and the logic would then drive the row's ref_en and sel lines past the
* buffers.
Aout [ref_en_d sel7_d sel6_d sel5_d sel4_d sel3_d sel2_d sel1_d sel0_d
+     t7_4 t7_3 t7_2 t7_1 t7_0 t6_4 t6_3 t6_2 t6_1 t6_0
+     t5_4 t5_3 t5_2 t5_1 t5_0 t4_4 t4_3 t4_2 t4_1 t4_0
+     t3_4 t3_3 t3_2 t3_1 t3_0 t2_4 t2_3 t2_2 t2_1 t2_0
+     t1_4 t1_3 t1_2 t1_1 t1_0 t0_4 t0_3 t0_2 t0_1 t0_0]
+    [ref_en_l sel7_l sel6_l sel5_l sel4_l sel3_l sel2_l sel1_l sel0_l
+     t7_4_l t7_3_l t7_2_l t7_1_l t7_0_l t6_4_l t6_3_l t6_2_l t6_1_l t6_0_l
+     t5_4_l t5_3_l t5_2_l t5_1_l t5_0_l t4_4_l t4_3_l t4_2_l t4_1_l t4_0_l
+     t3_4_l t3_3_l t3_2_l t3_1_l t3_0_l t2_4_l t2_3_l t2_2_l t2_1_l t2_0_l
+     t1_4_l t1_3_l t1_2_l t1_1_l t1_0_l t0_4_l t0_3_l t0_2_l t0_1_l t0_0_l] to_analog
.model to_analog dac_bridge(out_low=0 out_high={dvdd} t_rise=1n t_fall=1n)

Xb_ref_en ref_en ref_en_l dvdd 0 sg13g2_buf_1
Xb_sel0 sel0 sel0_l dvdd 0 sg13g2_buf_1
Xb_sel1 sel1 sel1_l dvdd 0 sg13g2_buf_1
Xb_sel2 sel2 sel2_l dvdd 0 sg13g2_buf_1
Xb_sel3 sel3 sel3_l dvdd 0 sg13g2_buf_1
Xb_sel4 sel4 sel4_l dvdd 0 sg13g2_buf_1
Xb_sel5 sel5 sel5_l dvdd 0 sg13g2_buf_1
Xb_sel6 sel6 sel6_l dvdd 0 sg13g2_buf_1
Xb_sel7 sel7 sel7_l dvdd 0 sg13g2_buf_1
Xb_trim0_0 trim0_0 t0_0_l dvdd 0 sg13g2_buf_1
Xb_trim0_1 trim0_1 t0_1_l dvdd 0 sg13g2_buf_1
Xb_trim0_2 trim0_2 t0_2_l dvdd 0 sg13g2_buf_1
Xb_trim0_3 trim0_3 t0_3_l dvdd 0 sg13g2_buf_1
Xb_trim0_4 trim0_4 t0_4_l dvdd 0 sg13g2_buf_1
Xb_trim1_0 trim1_0 t1_0_l dvdd 0 sg13g2_buf_1
Xb_trim1_1 trim1_1 t1_1_l dvdd 0 sg13g2_buf_1
Xb_trim1_2 trim1_2 t1_2_l dvdd 0 sg13g2_buf_1
Xb_trim1_3 trim1_3 t1_3_l dvdd 0 sg13g2_buf_1
Xb_trim1_4 trim1_4 t1_4_l dvdd 0 sg13g2_buf_1
Xb_trim2_0 trim2_0 t2_0_l dvdd 0 sg13g2_buf_1
Xb_trim2_1 trim2_1 t2_1_l dvdd 0 sg13g2_buf_1
Xb_trim2_2 trim2_2 t2_2_l dvdd 0 sg13g2_buf_1
Xb_trim2_3 trim2_3 t2_3_l dvdd 0 sg13g2_buf_1
Xb_trim2_4 trim2_4 t2_4_l dvdd 0 sg13g2_buf_1
Xb_trim3_0 trim3_0 t3_0_l dvdd 0 sg13g2_buf_1
Xb_trim3_1 trim3_1 t3_1_l dvdd 0 sg13g2_buf_1
Xb_trim3_2 trim3_2 t3_2_l dvdd 0 sg13g2_buf_1
Xb_trim3_3 trim3_3 t3_3_l dvdd 0 sg13g2_buf_1
Xb_trim3_4 trim3_4 t3_4_l dvdd 0 sg13g2_buf_1
Xb_trim4_0 trim4_0 t4_0_l dvdd 0 sg13g2_buf_1
Xb_trim4_1 trim4_1 t4_1_l dvdd 0 sg13g2_buf_1
Xb_trim4_2 trim4_2 t4_2_l dvdd 0 sg13g2_buf_1
Xb_trim4_3 trim4_3 t4_3_l dvdd 0 sg13g2_buf_1
Xb_trim4_4 trim4_4 t4_4_l dvdd 0 sg13g2_buf_1
Xb_trim5_0 trim5_0 t5_0_l dvdd 0 sg13g2_buf_1
Xb_trim5_1 trim5_1 t5_1_l dvdd 0 sg13g2_buf_1
Xb_trim5_2 trim5_2 t5_2_l dvdd 0 sg13g2_buf_1
Xb_trim5_3 trim5_3 t5_3_l dvdd 0 sg13g2_buf_1
Xb_trim5_4 trim5_4 t5_4_l dvdd 0 sg13g2_buf_1
Xb_trim6_0 trim6_0 t6_0_l dvdd 0 sg13g2_buf_1
Xb_trim6_1 trim6_1 t6_1_l dvdd 0 sg13g2_buf_1
Xb_trim6_2 trim6_2 t6_2_l dvdd 0 sg13g2_buf_1
Xb_trim6_3 trim6_3 t6_3_l dvdd 0 sg13g2_buf_1
Xb_trim6_4 trim6_4 t6_4_l dvdd 0 sg13g2_buf_1
Xb_trim7_0 trim7_0 t7_0_l dvdd 0 sg13g2_buf_1
Xb_trim7_1 trim7_1 t7_1_l dvdd 0 sg13g2_buf_1
Xb_trim7_2 trim7_2 t7_2_l dvdd 0 sg13g2_buf_1
Xb_trim7_3 trim7_3 t7_3_l dvdd 0 sg13g2_buf_1
Xb_trim7_4 trim7_4 t7_4_l dvdd 0 sg13g2_buf_1

* Without a starting guess on pd the operating point search fails at ss.
.nodeset v(pd0)={vdd-0.25} v(pd1)={vdd-0.38} v(pd2)={vdd-0.25} v(pd3)={vdd-0.25} v(pd4)={vdd-0.25} v(pd5)={vdd-0.25} v(pd6)={vdd-0.25} v(pd7)={vdd-0.25}

* The request loop has no dc point, so every membrane is set, and the lit pixels start out of step.
* Every level stays 140 mV or more under the threshold at ss, clear of the latched state there.
.ic v(xrow.xpixel0.vmem)=0.3 v(xrow.xpixel1.vmem)=0.48 v(xrow.xpixel2.vmem)=0.50 v(xrow.xpixel3.vmem)=0.45 v(xrow.xpixel4.vmem)=0.40
+ v(xrow.xpixel5.vmem)=0.35 v(xrow.xpixel6.vmem)=0.30 v(xrow.xpixel7.vmem)=0.25

* The figures are clock counts, so 1e-3 is enough, and 1e-4 triples the run time. The photodiode
* model stops the run on a too small timestep as a pixel fires unless chgtol keeps the steps short
* ahead of the edge, and with gear it still stopped at ss as pixel 0 fired.
.option reltol=1e-3 itl4=100 method=trap abstol=1e-12 chgtol=1e-16

.control
save req_n0 req_n1 sel0 sel1 trim0_3 trim0_4 rst_a

* The run stops at pixel 0's first decision, which sets trial bit 3 whether or not bit 4 is kept.
let high = @vdvdd[dc]
let half = high / 2
let decided = 0.9 * high
stop when v(trim0_3) > $&decided
tran 10n 60u 0 50n

* waveforms for the datasheet's plot, left in the run folder
wrdata whole.dat v(rst_a) v(req_n0) v(req_n1) v(sel0) v(sel1) v(trim0_4) v(trim0_3)

meas tran release when v(rst_a)=$&half rise=1
meas tran decision when v(trim0_3)=$&half rise=1
let first_decision_us = (decision - release) * 1e6
echo "first_decision_us = $&first_decision_us"

* bit 4 has settled at either rail by the time bit 3 has risen to 90%
let kept_bit = v(trim0_4)[length(time) - 1] gt half
echo "kept_bit = $&kept_bit"

* the discarded spike and the four periods after it, seen at the pixel
meas tran spike1 when v(req_n0)=$&half fall=1 from=$&release
meas tran spike5 when v(req_n0)=$&half fall=5 from=$&release
let first_count = floor((spike5 - spike1) * 10e6)
let period_6n_us = (spike5 - spike1) / 4 * 1e6
let target_distance_pct = (183 - first_count) / first_count * 100
let code_needed = 44 * first_count / 183 - 28
echo "first_count = $&first_count"
echo "period_6n_us = $&period_6n_us"
echo "target_distance_pct = $&target_distance_pct"
echo "code_needed = $&code_needed"
rusage time
.endc

.end
