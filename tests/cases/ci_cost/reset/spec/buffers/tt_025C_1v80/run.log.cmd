cd /project/build/signoff/ugari/spec/buffers/tt_025C_1v80 && ngspice -b run.sp
