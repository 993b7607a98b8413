Tansum core and rows under mismatch: counts 0, 8 and 16
.include adc_load.sp
.include bias_source.sp
.include mismatch_stimulus.inc
.include long_transient.inc

* SUPPLIES
vdd VDD 0 pwl(0 0 {ramp} {vdd})
vbench VBENCH 0 pwl(0 0 {ramp} {vdd})
vact VACT 0 pwl(0 0 {ramp} {vdd})
vref VREF 0 {vdd}
xbias IBIAS VDD VREF 0 bias_source
vcm VCM_SRC 0 pwl(0 0 {ramp} 0.75)
xvcm VCM_SRC VCM 0 rppd w=0.5u l=19u
xcvcm VCM 0 cap_cmim w=25.8u l=25.8u                       $ the reference's decoupling, 1 pF

* ROWS
* Weights come from the power-up states set in the stimulus, so the wordlines stay low and the bitlines sit at
* the precharge level.
xarray 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 VDD VDD
+ ACT0 ACT1 ACT2 ACT3 ACT4 ACT5 ACT6 ACT7 ACT8 ACT9 ACT10 ACT11 ACT12 ACT13 ACT14 ACT15 0 COL VDD 0 row_array

* CORE
* Normal mode: TEST low, and the reset switch follows EVAL.
xcore VCM COL VOUT VOUT IBIAS NB VRZ 0 VDD EVAL_N EVAL 0 VDD VDD 0 core
xwire_vout VOUT 0 cparasitic c=20f
xwire_ibias IBIAS 0 cparasitic c=50f

* LOADS
xadc VOUT HOLD SAMPLE SAMPLE_N VBENCH 0 adc_load

* Steps of up to 200 ns, as in the long benches: a nominal run read the offset 0.03 mV lower than at 50 ns and
* within 0.003 mV of the model bench's 5 ns block run, in two thirds of the CPU time.
.tran 200n {tstop}

.control
set num_threads=1
save v(hold) v(vcm)
run
set wr_singlescale
set wr_vecnames
wrdata mismatch.dat v(hold) v(vcm)
quit
.endc
.end
