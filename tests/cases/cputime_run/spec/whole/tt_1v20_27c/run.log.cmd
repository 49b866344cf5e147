cd spec/whole/tt_1v20_27c && ngspice -b run.sp
