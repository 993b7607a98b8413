Tansum count-16 step at TPIN in test mode
.include adc_load.sp
.include bias_source.sp
.include long_transient.inc
.param ramp=0.2u t0=6.5u

* SUPPLIES
vdd VDD 0 pwl(0 0 {ramp} {vdd})
vbench VBENCH 0 pwl(0 0 {ramp} {vdd})
vact VACT 0 pwl(0 0 {ramp} {vdd})
vref VREF 0 {vdd}
xbias IBIAS VDD VREF 0 bias_source
vcm VCM_SRC 0 pwl(0 0 {ramp} 0.75)
xvcm VCM_SRC VCM 0 rppd w=0.5u l=19u
xcvcm VCM 0 cap_cmim w=25.8u l=25.8u                       $ the reference's decoupling, 1 pF

* CONTROL
* Test mode as the sequencer leaves it: MZ2 parked, the mux on VOUT, reset until 6 us.
v_eval EVAL_SRC 0 pwl(0 0 6u 0 6.001u {vdd})
xbuf_eval EVAL EVAL_SRC VBENCH 0 sg13g2_buf_1
xinv_eval EVAL_N EVAL VBENCH 0 sg13g2_inv_1
v_act ACT_SRC 0 pwl(0 0 {t0} 0 {t0+1n} {vdd})
v_test TEST_SRC 0 pwl(0 0 {ramp} {vdd})
xbuf_test TEST TEST_SRC VBENCH 0 sg13g2_buf_1
xinv_test TESTB TEST VBENCH 0 sg13g2_inv_1
xbuf_sel0 SEL0 TEST VBENCH 0 sg13g2_buf_1
xinv_sel0 SELB0 SEL0 VBENCH 0 sg13g2_inv_1
xbuf_off SELOFF 0 VBENCH 0 sg13g2_buf_1
xinv_off SELOFFB SELOFF VBENCH 0 sg13g2_inv_1
vsample SAMPLE 0 0
vsampleb SAMPLE_N 0 pwl(0 0 {ramp} {vdd})

* ROWS
* Every row holds a one from its power-up state; all sixteen ACT lines rise together at t0.
xarray 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 VDD VDD
+ ACT0 ACT1 ACT2 ACT3 ACT4 ACT5 ACT6 ACT7 ACT8 ACT9 ACT10 ACT11 ACT12 ACT13 ACT14 ACT15 0 COL VDD 0 row_array
xbuf_act0 ACT0 ACT_SRC VACT 0 sg13g2_buf_1
xbuf_act1 ACT1 ACT_SRC VACT 0 sg13g2_buf_1
xbuf_act2 ACT2 ACT_SRC VACT 0 sg13g2_buf_1
xbuf_act3 ACT3 ACT_SRC VACT 0 sg13g2_buf_1
xbuf_act4 ACT4 ACT_SRC VACT 0 sg13g2_buf_1
xbuf_act5 ACT5 ACT_SRC VACT 0 sg13g2_buf_1
xbuf_act6 ACT6 ACT_SRC VACT 0 sg13g2_buf_1
xbuf_act7 ACT7 ACT_SRC VACT 0 sg13g2_buf_1
xbuf_act8 ACT8 ACT_SRC VACT 0 sg13g2_buf_1
xbuf_act9 ACT9 ACT_SRC VACT 0 sg13g2_buf_1
xbuf_act10 ACT10 ACT_SRC VACT 0 sg13g2_buf_1
xbuf_act11 ACT11 ACT_SRC VACT 0 sg13g2_buf_1
xbuf_act12 ACT12 ACT_SRC VACT 0 sg13g2_buf_1
xbuf_act13 ACT13 ACT_SRC VACT 0 sg13g2_buf_1
xbuf_act14 ACT14 ACT_SRC VACT 0 sg13g2_buf_1
xbuf_act15 ACT15 ACT_SRC VACT 0 sg13g2_buf_1
.ic v(xarray.xrow0.q)=0.3 v(xarray.xrow1.q)=0.3 v(xarray.xrow2.q)=0.3 v(xarray.xrow3.q)=0.3
.ic v(xarray.xrow4.q)=0.3 v(xarray.xrow5.q)=0.3 v(xarray.xrow6.q)=0.3 v(xarray.xrow7.q)=0.3
.ic v(xarray.xrow8.q)=0.3 v(xarray.xrow9.q)=0.3 v(xarray.xrow10.q)=0.3 v(xarray.xrow11.q)=0.3
.ic v(xarray.xrow12.q)=0.3 v(xarray.xrow13.q)=0.3 v(xarray.xrow14.q)=0.3 v(xarray.xrow15.q)=0.3

* CORE
xcore VCM COL VOUT VOUT IBIAS NB VRZ TEST TESTB EVAL_N EVAL 0 VDD VDD 0 core
xwire_vout VOUT 0 cparasitic c=20f
xwire_ibias IBIAS 0 cparasitic c=50f

* LOADS
xadc VOUT HOLD SAMPLE SAMPLE_N VBENCH 0 adc_load
xmux VOUT VCM VRZ NB TEST SEL0 SELOFF SELOFF SELOFF SELB0 SELOFFB SELOFFB SELOFFB TPIN VDD 0 test_mux
xcpin TPIN 0 cap_cmim w=36.5u l=36.5u                       $ 2 pF
rtester TPIN 0 1G

.tran 10n 12.5u

.control
set num_threads=1
save v(tpin) v(vout)
run
meas tran v_at find v(tpin) at=8.5u
meas tran v_final find v(tpin) at=12.5u
meas tran v_min min v(tpin) from=6.5u to=12.5u
let settle = 1000 * abs(v_at - v_final)
let undershoot = 1000 * (v_final - v_min)
echo "tpin_settle_mv = $&settle"
echo "tpin_undershoot_mv = $&undershoot"
echo "tpin_final_v = $&v_final"
.endc
.end
