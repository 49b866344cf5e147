* bias-line load of further pixels at rest: each pixel's 27 starving units and 10 reset units
.subckt row_load avdd avss vbn_starve vrefr pixels=7
XMstarve_load avss vbn_starve avss avss sg13_lv_nmos w=1u l=2u m={27*pixels}
XMreset_load avss vrefr avss avss sg13_lv_nmos w=1u l=2u m={10*pixels}
.ends row_load
