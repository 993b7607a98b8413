.include ../spice/cim_column.sp
.include ../build/logic/column_ctrl.sp
.include adc_load.sp
.include bias_source.sp

* Newton's voltage tolerance at 10 uV. At the default 1 uV the long transients stop with "timestep too small"
* at a quiet bias node on some corners, where the bench's write inputs move.
.option vntol=1e-5

* SUPPLIES
* The column starts from its operating point at full supply. From a supply ramp ngspice stopped with "timestep
* too small" as VDD passed 0.25 to 0.4 V, at the bias mirror; the mismatch and model benches show the core's
* start-up from a ramp.
vdd VDD 0 {vdd}
vbench VBENCH 0 {vdd}
vact VACT 0 {vdd}
vref VREF 0 {vdd}
xbias IBIAS VDD VREF 0 bias_source
vcm VCM_SRC 0 0.75
xvcm VCM_SRC VCM 0 rppd w=0.5u l=19u
xcvcm VCM 0 cap_cmim w=25.8u l=25.8u                       $ the reference's decoupling, 1 pF

* COLUMN
xdut VDD 0 IBIAS VCM CLK EVAL
+ ACT0 ACT1 ACT2 ACT3 ACT4 ACT5 ACT6 ACT7 ACT8 ACT9 ACT10 ACT11 ACT12 ACT13 ACT14 ACT15
+ RST_N WADDR0 WADDR1 WADDR2 WADDR3 WDATA WE TEST VOUT TPIN TDONE cim_column

* LOADS
xadc VOUT HOLD SAMPLE SAMPLE_N VBENCH 0 adc_load
xpin TPIN 0 cap_cmim w=36.5u l=36.5u
