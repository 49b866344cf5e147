macula-trim pixel rate at 6 nA at trim codes 0, 15, 16, 17 and 31

.include bench/receiver.spice

* supplies
Vavdd avdd 0 {vdd}
Vdvdd dvdd 0 {dvdd}

* reference current with its source impedance
Iref avdd iref 6n
Rref avdd iref 100G
Cref iref 0 100f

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

* pixel, bias and receiver
Xbias avdd 0 iref vbn iref vbn_starve vrefr macula_bias
Xpixel avdd 0 pd ack req_n vbn_starve vrefr trim0 trim1 trim2 trim3 trim4 macula_pixel
Xreceiver req_n ack dvdd 0 receiver

.ic v(xpixel.vmem)={0.5*vdd}

* The photodiode model stops the run on a too small timestep as the pixel fires unless chgtol keeps
* the steps short ahead of the edge.
.option reltol=1e-4 itl4=100 method=trap abstol=1e-15 chgtol=1e-16

.control
save req_n dvdd
let high = @vdvdd[dc]
echo "# code rate" > trim_rate.dat

* Mid code runs first with room for a 10 us period (60 fC at 6 nA), and its period sizes the
* other runs by the nominal gain of (28 + code) / 44 with 30% to spare.
set period = 10u
compose codes values 16 0 15 17 31
let index = 0
while index < length(codes)
  let code = codes[index]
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

  * the first spike after the initial condition is skipped, and three periods follow it
  let stop = 2u + 5.5 * $period * 44 / (28 + code)
  tran 20n $&stop 0 20n
  let half = v(dvdd)[0] / 2
  meas tran first when v(req_n)=$&half fall=2
  meas tran final when v(req_n)=$&half fall=5
  let rate = 3 / (final - first)
  echo "$&code $&rate" >> trim_rate.dat
  if index = 0
    let measured = 1.3 / rate
    set period = "$&measured"
  end
  setplot const
  let index = index + 1
end
rusage time
.endc

.end
