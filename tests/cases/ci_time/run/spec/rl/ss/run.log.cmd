cd RUN && ngspice -b run.sp
