idle supply current of the row after calibration

.include bench/receiver.spice
.include ip/macula_row.spice

* supplies and reference
Vavdd avdd 0 {vdd}
Vdvdd dvdd 0 {dvdd}
Iref avdd iref 6n

* frozen codes and steering through kit buffers
Vhigh high 0 {dvdd}
Vlow low 0 0
Xb_trim0_0 trim0_0 low dvdd 0 sg13g2_buf_1
Xb_trim0_1 trim0_1 low dvdd 0 sg13g2_buf_1
Xb_trim0_2 trim0_2 low dvdd 0 sg13g2_buf_1
Xb_trim0_3 trim0_3 low dvdd 0 sg13g2_buf_1
Xb_trim0_4 trim0_4 high dvdd 0 sg13g2_buf_1
Xb_trim1_0 trim1_0 low dvdd 0 sg13g2_buf_1
Xb_trim1_1 trim1_1 low dvdd 0 sg13g2_buf_1
Xb_trim1_2 trim1_2 low dvdd 0 sg13g2_buf_1
Xb_trim1_3 trim1_3 low dvdd 0 sg13g2_buf_1
Xb_trim1_4 trim1_4 high dvdd 0 sg13g2_buf_1
Xb_trim2_0 trim2_0 low dvdd 0 sg13g2_buf_1
Xb_trim2_1 trim2_1 low dvdd 0 sg13g2_buf_1
Xb_trim2_2 trim2_2 low dvdd 0 sg13g2_buf_1
Xb_trim2_3 trim2_3 low dvdd 0 sg13g2_buf_1
Xb_trim2_4 trim2_4 high dvdd 0 sg13g2_buf_1
Xb_trim3_0 trim3_0 low dvdd 0 sg13g2_buf_1
Xb_trim3_1 trim3_1 low dvdd 0 sg13g2_buf_1
Xb_trim3_2 trim3_2 low dvdd 0 sg13g2_buf_1
Xb_trim3_3 trim3_3 low dvdd 0 sg13g2_buf_1
Xb_trim3_4 trim3_4 high dvdd 0 sg13g2_buf_1
Xb_trim4_0 trim4_0 low dvdd 0 sg13g2_buf_1
Xb_trim4_1 trim4_1 low dvdd 0 sg13g2_buf_1
Xb_trim4_2 trim4_2 low dvdd 0 sg13g2_buf_1
Xb_trim4_3 trim4_3 low dvdd 0 sg13g2_buf_1
Xb_trim4_4 trim4_4 high dvdd 0 sg13g2_buf_1
Xb_trim5_0 trim5_0 low dvdd 0 sg13g2_buf_1
Xb_trim5_1 trim5_1 low dvdd 0 sg13g2_buf_1
Xb_trim5_2 trim5_2 low dvdd 0 sg13g2_buf_1
Xb_trim5_3 trim5_3 low dvdd 0 sg13g2_buf_1
Xb_trim5_4 trim5_4 high dvdd 0 sg13g2_buf_1
Xb_trim6_0 trim6_0 low dvdd 0 sg13g2_buf_1
Xb_trim6_1 trim6_1 low dvdd 0 sg13g2_buf_1
Xb_trim6_2 trim6_2 low dvdd 0 sg13g2_buf_1
Xb_trim6_3 trim6_3 low dvdd 0 sg13g2_buf_1
Xb_trim6_4 trim6_4 high dvdd 0 sg13g2_buf_1
Xb_trim7_0 trim7_0 low dvdd 0 sg13g2_buf_1
Xb_trim7_1 trim7_1 low dvdd 0 sg13g2_buf_1
Xb_trim7_2 trim7_2 low dvdd 0 sg13g2_buf_1
Xb_trim7_3 trim7_3 low dvdd 0 sg13g2_buf_1
Xb_trim7_4 trim7_4 high dvdd 0 sg13g2_buf_1
Xb_sel0 sel0 low dvdd 0 sg13g2_buf_1
Xb_sel1 sel1 low dvdd 0 sg13g2_buf_1
Xb_sel2 sel2 low dvdd 0 sg13g2_buf_1
Xb_sel3 sel3 low dvdd 0 sg13g2_buf_1
Xb_sel4 sel4 low dvdd 0 sg13g2_buf_1
Xb_sel5 sel5 low dvdd 0 sg13g2_buf_1
Xb_sel6 sel6 low dvdd 0 sg13g2_buf_1
Xb_sel7 sel7 low dvdd 0 sg13g2_buf_1
Xb_ref_en ref_en low dvdd 0 sg13g2_buf_1

* photodiodes at 1 nA
Xd0 0 pd0 dantenna w=10u l=10u
Ipd0 pd0 0 1n
Xd1 0 pd1 dantenna w=10u l=10u
Ipd1 pd1 0 1n
Xd2 0 pd2 dantenna w=10u l=10u
Ipd2 pd2 0 1n
Xd3 0 pd3 dantenna w=10u l=10u
Ipd3 pd3 0 1n
Xd4 0 pd4 dantenna w=10u l=10u
Ipd4 pd4 0 1n
Xd5 0 pd5 dantenna w=10u l=10u
Ipd5 pd5 0 1n
Xd6 0 pd6 dantenna w=10u l=10u
Ipd6 pd6 0 1n
Xd7 0 pd7 dantenna w=10u l=10u
Ipd7 pd7 0 1n

* receivers
Xreceiver0 req_n0 ack0 dvdd 0 receiver
Xreceiver1 req_n1 ack1 dvdd 0 receiver
Xreceiver2 req_n2 ack2 dvdd 0 receiver
Xreceiver3 req_n3 ack3 dvdd 0 receiver
Xreceiver4 req_n4 ack4 dvdd 0 receiver
Xreceiver5 req_n5 ack5 dvdd 0 receiver
Xreceiver6 req_n6 ack6 dvdd 0 receiver
Xreceiver7 req_n7 ack7 dvdd 0 receiver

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

* The request loop has no dc point, so every membrane starts at its own level and the pixels fire out of step.
.ic v(xrow.xpixel0.vmem)=0.60 v(xrow.xpixel1.vmem)=0.52 v(xrow.xpixel2.vmem)=0.44 v(xrow.xpixel3.vmem)=0.36 v(xrow.xpixel4.vmem)=0.28 v(xrow.xpixel5.vmem)=0.20 v(xrow.xpixel6.vmem)=0.12 v(xrow.xpixel7.vmem)=0.04

.save i(vavdd) v(req_n0)
.tran 20n 60u

.control
run

* two full periods of pixel 0
meas tran req_high find v(req_n0) at=10n
let half = req_high / 2
set half = "$&half"
meas tran first_fall when v(req_n0)=$half fall=1
meas tran third_fall when v(req_n0)=$half fall=3
set first_fall = "$&first_fall"
set third_fall = "$&third_fall"
meas tran iavdd avg i(vavdd) from=$first_fall to=$third_fall

let iavdd_ua = -iavdd * 1e6
let period_us = (third_fall - first_fall) * 1e6 / 2
echo "iavdd_ua = $&iavdd_ua"
echo "period_us = $&period_us"
.endc

.end
