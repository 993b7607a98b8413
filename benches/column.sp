Tansum column: pattern write and read back, counts 0 to 16
.include column_fixture.sp
.include column_stimulus.inc

.tran 200n {tstop}
.meas tran ivdd avg i(vdd) from={power_from} to={power_to}
.meas tran iact avg i(vact) from={power_from} to={power_to}
.meas tran analog_power_uw param='-(ivdd+iact)*vdd*1e6'

.control
set num_threads=1
save v(hold) v(vout) i(vdd) i(vact)
run
set wr_singlescale
set wr_vecnames
wrdata column.dat v(hold) v(vout)
quit
.endc
.end
