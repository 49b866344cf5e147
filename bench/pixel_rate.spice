macula-trim pixel rate at 1 nA and mid code

.include bench/receiver.spice

* supplies
Vavdd avdd 0 {vdd}
Vdvdd dvdd 0 {dvdd}

* reference current with its source impedance
Iref avdd iref 6n
Rref avdd iref 100G
Cref iref 0 100f

* mid code through kit buffers
Vcode_low code_low 0 0
Vcode_high code_high 0 {dvdd}
Rcode0 code_low code0 1k
Rcode1 code_low code1 1k
Rcode2 code_low code2 1k
Rcode3 code_low code3 1k
Rcode4 code_high code4 1k
Xbuf0 trim0 code0 dvdd 0 sg13g2_buf_1
Xbuf1 trim1 code1 dvdd 0 sg13g2_buf_1
Xbuf2 trim2 code2 dvdd 0 sg13g2_buf_1
Xbuf3 trim3 code3 dvdd 0 sg13g2_buf_1
Xbuf4 trim4 code4 dvdd 0 sg13g2_buf_1

* photodiode at 1 nA
Xdiode 0 pd dantenna w=10u l=10u
Ipd pd 0 1n

* pixel, bias and receiver
Xbias avdd 0 iref vbn iref vbn_starve vrefr macula_bias
Xpixel avdd 0 pd ack req_n vbn_starve vrefr trim0 trim1 trim2 trim3 trim4 macula_pixel
Xreceiver req_n ack dvdd 0 receiver

.ic v(xpixel.vmem)=0.6

.control
save req_n dvdd
tran 20n 150u 0 20n
let half = v(dvdd)[0] / 2

meas tran first when v(req_n)=$&half fall=2
meas tran last when v(req_n)=$&half fall=4
let rate = 2 / (last - first) / 1e3
echo "rate_khz = $&rate"
.endc

.end
