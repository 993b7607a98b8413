Tansum column in test mode: the sequencer's test run at TPIN from the supply ramp
.include column_fixture.sp
.include testmode_stimulus.inc

.tran 200n {tstop}

.control
set num_threads=1
save v(hold) v(tpin) v(tdone) v(vcm) v(xdut.vrz) v(xdut.nb) v(xdut.xmux.frz) v(xdut.xmux.fnb)
run
set wr_singlescale
set wr_vecnames
wrdata testmode.dat v(hold) v(tpin) v(tdone) v(vcm) v(xdut.vrz) v(xdut.nb) v(xdut.xmux.frz) v(xdut.xmux.fnb)
quit
.endc
.end
