Tansum column in power-down: sleep current, VOUT parked, the wake and the stored pattern
.include column_fixture.sp
.include powerdown_stimulus.inc

.tran 200n {tstop}
.meas tran ivdd_sleep avg i(vdd) from={sleep_from} to={sleep_to}
.meas tran iact_sleep avg i(vact) from={sleep_from} to={sleep_to}
.meas tran sleep_analog_na param='-(ivdd_sleep+iact_sleep)*1e9'
.meas tran ivdd_running avg i(vdd) from={asleep_running_from} to={asleep_running_to}
.meas tran iact_running avg i(vact) from={asleep_running_from} to={asleep_running_to}
.meas tran asleep_running_na param='-(ivdd_running+iact_running)*1e9'

.control
set num_threads=1
save v(hold) v(vout) v(vcm) v(xdut.nb) i(vdd) i(vact)
run
set wr_singlescale
set wr_vecnames
wrdata powerdown.dat v(hold) v(vout) v(vcm) v(xdut.nb)
quit
.endc
.end
