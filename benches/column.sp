Tansum column: supply ramp, pattern write and read back, counts 0 to 16
.include ../spice/cim_column.sp
.include ../spice/core.sp
.include ../build/logic/column_ctrl.sp
.include adc_load.sp
.include column_stimulus.inc

* SUPPLIES
vdd VDD 0 pwl(0 0 2u {vdd})
vbench VBENCH 0 pwl(0 0 2u {vdd})
vact VACT 0 pwl(0 0 2u {vdd})
ibias VDD IBIAS 250n
vcm VCM_SRC 0 0.75
xvcm VCM_SRC VCM 0 rppd w=0.5u l=19u

* COLUMN
xdut VDD 0 IBIAS VCM CLK EVAL
+ ACT0 ACT1 ACT2 ACT3 ACT4 ACT5 ACT6 ACT7 ACT8 ACT9 ACT10 ACT11 ACT12 ACT13 ACT14 ACT15
+ RST_N WADDR0 WADDR1 WADDR2 WADDR3 WDATA WE TEST VOUT TPIN TDONE cim_column

* LOADS
xadc VOUT HOLD SAMPLE SAMPLE_N VBENCH 0 adc_load
xpin TPIN 0 cap_cmim w=36.5u l=36.5u

.tran 50n {tstop}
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
