Tansum column: pattern write and read back, counts 0 to 16
.include column_fixture.sp
.include column_stimulus.inc

* 1 TOhm from every node to ground. Without it the operating point failed at ss_cold, where many of the
* logic's nodes sit behind off transistors and only leakage ties them down.
.option rshunt=1e12

.tran 200n {tstop}
.meas tran ivdd avg i(vdd) from={power_from} to={power_to}
.meas tran iact avg i(vact) from={power_from} to={power_to}
.meas tran power_uw param='-(ivdd+iact)*vdd*1e6'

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
