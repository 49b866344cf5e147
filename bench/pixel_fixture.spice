* one pixel at mid code with its bias and receiver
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
Xbuf0 trim0 code_low dvdd 0 sg13g2_buf_1
Xbuf1 trim1 code_low dvdd 0 sg13g2_buf_1
Xbuf2 trim2 code_low dvdd 0 sg13g2_buf_1
Xbuf3 trim3 code_low dvdd 0 sg13g2_buf_1
Xbuf4 trim4 code_high dvdd 0 sg13g2_buf_1

* photodiode
Xdiode 0 pd dpantenna w=10u l=10u
Ipd pd 0 1n

* pixel, bias and receiver
Xbias avdd 0 iref vbn vcn vbn_starve vrefr macula_bias
Xpixel avdd 0 pd ack req_n vbn_starve vrefr trim0 trim1 trim2 trim3 trim4 macula_pixel
Xreceiver req_n ack dvdd 0 receiver
