Tansum column from a supply ramp: writes and evaluations as its stimulus gives them
.include column_fixture.sp
.include column_stimulus.inc

.tran 200n {tstop}
.meas tran ivdd avg i(vdd) from={power_from} to={power_to}
.meas tran iact avg i(vact) from={power_from} to={power_to}
.meas tran analog_power_uw param='-(ivdd+iact)*vdd*1e6'

.control
set num_threads=1
save v(hold) v(vout) v(xdut.nb) i(vdd) i(vact)
run
set wr_singlescale
set wr_vecnames
wrdata column.dat v(hold) v(vout) v(xdut.nb)
quit
.endc
.end
