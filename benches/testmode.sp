Tansum column in test mode: tester thermometer code at TPIN against normal-mode counts
.include column_fixture.sp
.include testmode_stimulus.inc

.tran 50n {tstop}

.control
set num_threads=1
save v(hold) v(tpin)
run
set wr_singlescale
set wr_vecnames
wrdata testmode.dat v(hold) v(tpin)
quit
.endc
.end
