* run at tt, 1.2 V, 27 C
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt_mismatch
.option seed=1 reltol=1e-4 abstol=1e-13 method=gear rshunt=1e15 gmin=1e-15 itl1=500
.temp 27
.include cells.spice
.subckt row_load avdd avss vbn_starve vrefr pixels=7
XMstarve_load avss vbn_starve avss avss sg13_lv_nmos w=1u l=2u m={27*pixels}
XMreset_load avss vrefr avss avss sg13_lv_nmos w=1u l=2u
+ m={10*pixels} $ seven pixels' reset gates
.ends row_load
Xbuffer_low low low_in dvdd 0 sg13g2_buf_1
Xbias avdd 0 iref vbn iref vbn_starve vrefr macula_bias
Xload avdd 0 vbn_starve vrefr row_load pixels=7
Xpixel avdd 0 pd ack req_n vbn_starve vrefr low low low low high macula_pixel
.option reltol=1e-4 itl4=100 method=trap abstol=1e-15 chgtol=1e-16
.end
