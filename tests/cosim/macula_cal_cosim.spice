macula_cal cosimulation through d_cosim

* clock, reset and pixel 0 requests at 1.2 V
Vclk clk_a 0 PULSE(0 1.2 0 1n 1n 49n 100n)
Vrst rst_a 0 PWL(0 0 1.005u 0 1.006u 1.2)
Vreq req0_a 0 PULSE(1.2 0 2.03u 1n 1n 40n 1u)

Ain [clk_a rst_a req0_a] [clk rst_n req0] to_logic
.model to_logic adc_bridge(in_low=0.59 in_high=0.61)

* constant inputs
Ahigh high tie_high
Alow low tie_low
.model tie_high d_pullup
.model tie_low d_pulldown

* target 20, requests of pixels 1 to 7 idle
Acal [clk rst_n low low low low low low low high low high low low
+     high high high high high high high req0]
+    [done ref_en sel7 sel6 sel5 sel4 sel3 sel2 sel1 sel0
+     trim39 trim38 trim37 trim36 trim35 trim34 trim33 trim32 trim31 trim30
+     trim29 trim28 trim27 trim26 trim25 trim24 trim23 trim22 trim21 trim20
+     trim19 trim18 trim17 trim16 trim15 trim14 trim13 trim12 trim11 trim10
+     trim9 trim8 trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0] calibration
.model calibration d_cosim simulation="build/cosim/macula_cal_cosim.so"

Aout [done ref_en sel0 sel1 trim4 trim3 trim2 trim9]
+    [done_a ref_en_a sel0_a sel1_a trim4_a trim3_a trim2_a trim9_a] to_analog
.model to_analog dac_bridge(out_low=0 out_high=1.2 t_rise=1n t_fall=1n)

.control
save done_a ref_en_a sel0_a sel1_a trim4_a trim3_a trim2_a trim9_a
tran 5n 12u

let passed = 0
let failed = 0

* reset state
meas tran ref_en_reset find v(ref_en_a) at=0.8u
meas tran sel0_reset find v(sel0_a) at=0.8u
meas tran sel1_reset find v(sel1_a) at=0.8u
meas tran trim4_reset find v(trim4_a) at=0.8u
meas tran trim3_reset find v(trim3_a) at=0.8u
meas tran trim9_reset find v(trim9_a) at=0.8u
meas tran done_reset find v(done_a) at=0.8u

* four periods of 1 us count 40 against a threshold of 20, so each bit is kept
let t_bit3 = 0
let t_bit2 = 0
meas tran t_bit3 when v(trim3_a)=0.6 rise=1
meas tran t_bit2 when v(trim2_a)=0.6 rise=1
meas tran trim4_after find v(trim4_a) at=11.8u
meas tran trim3_after find v(trim3_a) at=11.8u
meas tran ref_en_after find v(ref_en_a) at=11.8u

let first_decision_us = t_bit3 * 1e6
let second_decision_us = t_bit2 * 1e6
echo "first_decision_us = $&first_decision_us"
echo "second_decision_us = $&second_decision_us"

if ref_en_reset > 0.6 & sel0_reset > 0.6 & sel1_reset < 0.6
  let passed = passed + 1
else
  let failed = failed + 1
  echo "miss: steering after reset"
end
if trim4_reset > 0.6 & trim3_reset < 0.6 & trim9_reset > 0.6 & done_reset < 0.6
  let passed = passed + 1
else
  let failed = failed + 1
  echo "miss: codes after reset"
end

* spikes fall at 2.03 us and every 1 us after, and the fifth ends the trial
if t_bit3 > 6.03u & t_bit3 < 6.5u
  let passed = passed + 1
else
  let failed = failed + 1
  echo "miss: first decision at $&first_decision_us us"
end
if t_bit2 > 11.03u & t_bit2 < 11.5u
  let passed = passed + 1
else
  let failed = failed + 1
  echo "miss: second decision at $&second_decision_us us"
end
if trim4_after > 0.6 & trim3_after > 0.6 & ref_en_after > 0.6
  let passed = passed + 1
else
  let failed = failed + 1
  echo "miss: kept bits"
end

echo "$&passed passed, $&failed failed"
.endc
.end
