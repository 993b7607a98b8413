.include ../spice/cim_column.sp
.include ../spice/core.sp
.include ../build/logic/column_ctrl.sp
.include adc_load.sp
.include supplies.sp

* COLUMN
xdut VDD 0 IBIAS VCM CLK EVAL
+ ACT0 ACT1 ACT2 ACT3 ACT4 ACT5 ACT6 ACT7 ACT8 ACT9 ACT10 ACT11 ACT12 ACT13 ACT14 ACT15
+ RST_N WADDR0 WADDR1 WADDR2 WADDR3 WDATA WE TEST VOUT TPIN TDONE cim_column

* LOADS
xadc VOUT HOLD SAMPLE SAMPLE_N VBENCH 0 adc_load
xpin TPIN 0 cap_cmim w=36.5u l=36.5u
