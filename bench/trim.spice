macula-trim trim steps at 6 nA from operating points of the mirror

* supplies
Vavdd avdd 0 {vdd}
Vdvdd dvdd 0 {dvdd}

* reference current with its source impedance
Iref avdd iref 6n
Rref avdd iref 100G

* trim code through kit buffers
Vcode0 code0 0 0
Vcode1 code1 0 0
Vcode2 code2 0 0
Vcode3 code3 0 0
Vcode4 code4 0 0
Xbuf0 trim0 code0 dvdd 0 sg13g2_buf_1
Xbuf1 trim1 code1 dvdd 0 sg13g2_buf_1
Xbuf2 trim2 code2 dvdd 0 sg13g2_buf_1
Xbuf3 trim3 code3 dvdd 0 sg13g2_buf_1
Xbuf4 trim4 code4 dvdd 0 sg13g2_buf_1

* photodiode at the 6 nA of the reference
Xdiode 0 pd dpantenna w=10u l=10u
Ipd pd 0 6n

* pixel and bias, with the request line on its pull-up
Xbias avdd 0 iref vbn vcn vbn_starve vrefr macula_bias
Xpixel avdd 0 pd ack req_n vbn_starve vrefr trim0 trim1 trim2 trim3 trim4 macula_pixel
Rpull dvdd req_n 100k
Cline req_n 0 200f
Vack ack_in 0 0
Xbuf_ack ack ack_in dvdd 0 sg13g2_buf_1

* The membrane is held at the middle of its ramp, so the output current is the one that charges it.
Vmem xpixel.vmem 0 {vmem_mid}
* 0.54 V at tt and 0.47 V at ss lie mid-ramp. At ff the ramp sits higher, but up to its 0.98 V
* threshold the output units still have 0.34 V of drain voltage.
.param vmem_mid = {0.62 * vdd - 0.2}

.control
let high = @vdvdd[dc]
echo "# code current" > trim.dat
let code = 0
while code < 32
  let level0 = (code % 2) * high
  let level1 = (floor(code / 2) % 2) * high
  let level2 = (floor(code / 4) % 2) * high
  let level3 = (floor(code / 8) % 2) * high
  let level4 = (floor(code / 16) % 2) * high
  alter vcode0 dc = $&level0
  alter vcode1 dc = $&level1
  alter vcode2 dc = $&level2
  alter vcode3 dc = $&level3
  alter vcode4 dc = $&level4
  op
  let current = i(vmem)
  echo "$&code $&current" >> trim.dat
  let code = code + 1
end
rusage time
.endc

.end
