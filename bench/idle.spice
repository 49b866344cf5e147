idle supply current of the row after calibration

.include bench/receiver.spice
.include ip/macula_row.spice

* supplies and reference
Vavdd avdd 0 {vdd}
Vdvdd dvdd 0 {dvdd}
Iref avdd iref 6n
Rref avdd iref 100G
Cref iref 0 100f

* frozen codes and steering through kit buffers
* Every line is static after done, so one buffer serves each level.
Vhigh high_in 0 {dvdd}
Vlow low_in 0 0
Xb_high high high_in dvdd 0 sg13g2_buf_1
Xb_low low low_in dvdd 0 sg13g2_buf_1

* photodiodes at 1 nA
Xd0 0 pd0 dpantenna w=10u l=10u
Ipd0 pd0 0 1n
Xd1 0 pd1 dpantenna w=10u l=10u
Ipd1 pd1 0 1n
Xd2 0 pd2 dpantenna w=10u l=10u
Ipd2 pd2 0 1n
Xd3 0 pd3 dpantenna w=10u l=10u
Ipd3 pd3 0 1n
Xd4 0 pd4 dpantenna w=10u l=10u
Ipd4 pd4 0 1n
Xd5 0 pd5 dpantenna w=10u l=10u
Ipd5 pd5 0 1n
Xd6 0 pd6 dpantenna w=10u l=10u
Ipd6 pd6 0 1n
Xd7 0 pd7 dpantenna w=10u l=10u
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

* row at code 16, reference off
Xrow avdd 0 dvdd 0 iref
+ pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7
+ req_n0 req_n1 req_n2 req_n3 req_n4 req_n5 req_n6 req_n7
+ ack0 ack1 ack2 ack3 ack4 ack5 ack6 ack7
+ low low low low high
+ low low low low high
+ low low low low high
+ low low low low high
+ low low low low high
+ low low low low high
+ low low low low high
+ low low low low high
+ low low low low low low low low low
+ macula_row

* Without a starting guess on pd the operating point search fails at ss.
.nodeset v(pd0)={vdd-0.38} v(pd1)={vdd-0.38} v(pd2)={vdd-0.38} v(pd3)={vdd-0.38} v(pd4)={vdd-0.38} v(pd5)={vdd-0.38} v(pd6)={vdd-0.38} v(pd7)={vdd-0.38}

* The request loop has no dc point, so every membrane starts at its own level and the pixels fire out of step.
.ic v(xrow.xpixel0.vmem)=0.8 v(xrow.xpixel1.vmem)=0.7 v(xrow.xpixel2.vmem)=0.6 v(xrow.xpixel3.vmem)=0.5 v(xrow.xpixel4.vmem)=0.4 v(xrow.xpixel5.vmem)=0.3 v(xrow.xpixel6.vmem)=0.2 v(xrow.xpixel7.vmem)=0.1

* The photodiode model stops the run on a too small timestep as a pixel fires unless chgtol keeps
* the steps short ahead of the edge.
.option reltol=1e-3 itl4=100 abstol=1e-12 chgtol=1e-16

.save i(vavdd) v(req_n0)

.control
* two full periods of pixel 0, and the run stops at the third fall
let half = @vdvdd[dc] / 2
set falls = 0
while $falls lt 3
  if $falls = 0
    stop when v(req_n0) > $&half when time > 10n
    tran 20n 58u
  else
    stop when v(req_n0) > $&half
    resume
  end
  delete all
  stop when v(req_n0) < $&half
  resume
  delete all
  let count = $falls + 1
  set falls = "$&count"
end

meas tran first_fall when v(req_n0)=$&half fall=1
meas tran third_fall when v(req_n0)=$&half fall=3
set first_fall = "$&first_fall"
set third_fall = "$&third_fall"
meas tran iavdd avg i(vavdd) from=$first_fall to=$third_fall

let iavdd_ua = -iavdd * 1e6
let period_us = (third_fall - first_fall) * 1e6 / 2
echo "iavdd_ua = $&iavdd_ua"
echo "period_us = $&period_us"
rusage time
.endc

.end
