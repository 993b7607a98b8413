Tansum column in normal mode: counts 0 to 16 with every weight one, the references of the test run
.include column_fixture.sp
.include testmode_normal_stimulus.inc

.tran 200n {tstop}

.control
set num_threads=1
save v(hold)
run
set wr_singlescale
set wr_vecnames
wrdata testmode_normal.dat v(hold)
quit
.endc
.end
