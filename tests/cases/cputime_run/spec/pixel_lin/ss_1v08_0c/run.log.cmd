cd spec/pixel_lin/ss_1v08_0c && ngspice -b run.sp
