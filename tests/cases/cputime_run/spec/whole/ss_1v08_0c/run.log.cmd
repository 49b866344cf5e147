cd spec/whole/ss_1v08_0c && ngspice -b run.sp
