.include ../spice/cim_column.sp
.include column_ctrl_cosim.sp
.include adc_load.sp
.include bias_source.sp
.include long_transient.inc

* SUPPLIES
* Everything rises together from zero, as on the chip, and each cell powers up into the state that the stimulus
* sets on one of its sides at t = 0.
vdd VDD 0 pwl(0 0 {ramp} {vdd})
vbench VBENCH 0 pwl(0 0 {ramp} {vdd})
vact VACT 0 pwl(0 0 {ramp} {vdd})
vcosim VDD_COSIM 0 pwl(0 0 {ramp} {vdd})
vref VREF 0 {vdd}
xbias IBIAS VDD VREF 0 bias_source current={ibias}
vcm VCM_SRC 0 pwl(0 0 {ramp} 0.75)
xvcm VCM_SRC VCM 0 rppd w=0.5u l=19u
xcvcm VCM 0 cap_cmim w=25.8u l=25.8u                       $ the reference's decoupling, 1 pF

* COLUMN
xdut VDD 0 IBIAS VCM CLK EVAL
+ ACT0 ACT1 ACT2 ACT3 ACT4 ACT5 ACT6 ACT7 ACT8 ACT9 ACT10 ACT11 ACT12 ACT13 ACT14 ACT15
+ RST_N WADDR0 WADDR1 WADDR2 WADDR3 WDATA WE TEST PD VOUT TPIN TDONE cim_column

* LOADS
* about 200 um of Metal3 from the macro's edge to the ADC's input, and about 500 um of the bias line that later
* tiles share
xwire_vout VOUT 0 cparasitic c=20f
xwire_ibias IBIAS 0 cparasitic c=50f
xadc VOUT HOLD SAMPLE SAMPLE_N VBENCH 0 adc_load
xpin TPIN 0 cap_cmim w=36.5u l=36.5u
