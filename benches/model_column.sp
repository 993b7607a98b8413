Tansum core and rows for the model: weights from power-up states, no logic
.include adc_load.sp
.include bias_source.sp
.include model_stimulus.inc
.include long_transient.inc

* SUPPLIES
vdd VDD 0 pwl(0 0 {ramp} {vdd})
vbench VBENCH 0 pwl(0 0 {ramp} {vdd})
vact VACT 0 pwl(0 0 {ramp} {vdd})
vref VREF 0 {vdd}
xbias IBIAS VDD VREF 0 bias_source current={ibias}
vcm VCM_SRC 0 pwl(0 0 {ramp} 0.75)
xvcm VCM_SRC VCM 0 rppd w=0.5u l=19u
xcvcm VCM 0 cap_cmim w=25.8u l=25.8u                       $ the reference's decoupling, 1 pF

* ROWS
* Every weight comes from the power-up state set in the stimulus, so the wordlines stay low.
xarray 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 VDD VDD
+ ACT0 ACT1 ACT2 ACT3 ACT4 ACT5 ACT6 ACT7 ACT8 ACT9 ACT10 ACT11 ACT12 ACT13 ACT14 ACT15 INJ COL VDD 0 row_array

* CORE
* Normal mode, the reset switch follows EVAL, and PD puts the core to sleep directly, with no logic between.
xcore VCM COL VOUT VOUT IBIAS NB VRZ 0 VDD EVAL_N EVAL PD PD_N VDD 0 core
xwire_vout VOUT 0 cparasitic c=20f
xwire_ibias IBIAS 0 cparasitic c=50f

* TEST MUX, OFF
xmux VOUT VCM VRZ NB 0 0 0 0 0 VDD VDD VDD VDD TPIN VDD 0 test_mux
xpin TPIN 0 cap_cmim w=36.5u l=36.5u                       $ 2 pF
rtester TPIN 0 1G

* LOADS
xadc VOUT HOLD SAMPLE SAMPLE_N VBENCH 0 adc_load

.tran {tstep} {tstop}

.control
set num_threads=1
save v(hold) v(vout) v(vcm) v(nb)
run
set wr_singlescale
set wr_vecnames
wrdata model_column.dat v(hold) v(vout) v(vcm) v(nb)
quit
.endc
.end
