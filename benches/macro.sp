Tansum column drawn as one macro: count 0, zero-weight ACT edges, writes of all ones and count 16
.include adc_load.sp
.include bias_source.sp
.include long_transient.inc
.include macro_stimulus.inc

* SUPPLIES
* Everything rises together from zero, and the cells power up holding zero. With the bench's input drivers on a
* supply that is up from t = 0, as in the logic_spice deck, this deck stopped in the ramp with "timestep too small"
* at CLK at ss_cold and fs_cold.
vdd VDD 0 pwl(0 0 {ramp} {vdd})
vbench VBENCH 0 pwl(0 0 {ramp} {vdd})
vact VACT 0 pwl(0 0 {ramp} {vdd})
vref VREF 0 {vdd}
xbias IBIAS VDD VREF 0 bias_source current={ibias}
vcm VCM_SRC 0 pwl(0 0 {ramp} 0.75)
xvcm VCM_SRC VCM 0 rppd w=0.5u l=19u
xcvcm VCM 0 cap_cmim w=25.8u l=25.8u                       $ the reference's decoupling, 1 pF

* MACRO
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

* KLU in place of ngspice's default sparse solver. The extraction couples the logic's nets through some 10,000
* capacitors, and the default solver took about 1 s a time point on that matrix, against about 0.1 s with KLU.
.option klu
* Steps of at most 20 ns. At 200 ns, as the other long decks take them, VOUT wandered by up to 0.5 mV within an
* evaluation whose ACT lines rose one at a time, and one row's edge read as 0.024 LSB; at 20 ns every edge reads
* about 0.0035 LSB, as the extracted 23 aF between each ACT line and COL gives.
.tran 20n {tstop}

.control
set num_threads=1
save v(hold) v(vout) v(vcm)
run
set wr_singlescale
set wr_vecnames
wrdata macro.dat v(hold) v(vout) v(vcm)
quit
.endc
.end
