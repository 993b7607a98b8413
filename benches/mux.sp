Tansum test mux: VOUT, VCM, VRZ and NB in turn to TPIN with the pin load
.include adc_load.sp
.include bias_source.sp
.include transient.inc
.param ramp=0.2u

* SUPPLIES AND REFERENCES
vdd VDD 0 pwl(0 0 {ramp} {vdd})
vbench VBENCH 0 pwl(0 0 {ramp} {vdd})
vact VACT 0 pwl(0 0 {ramp} {vdd})
vref VREF 0 {vdd}
xbias IBIAS VDD VREF 0 bias_source
vcm VCM_SRC 0 pwl(0 0 {ramp} 0.75)
xvcm VCM_SRC VCM 0 rppd w=0.5u l=19u
xcvcm VCM 0 cap_cmim w=25.8u l=25.8u                       $ the reference's decoupling, 1 pF

* CORE
* In test mode from the start, so MZ2 is off and the followers are powered.
xcore VCM COL VOUT VOUT IBIAS NB VRZ TEST TESTB RST RSTB 0 VDD VDD 0 core
xwire_vout VOUT 0 cparasitic c=20f
xwire_ibias IBIAS 0 cparasitic c=50f

* COLUMN LINE
* Sixteen units whose plates one kit buffer lifts stand in for 16 rows holding a one, so VOUT reaches count 16.
xplates PLATES ACT_SRC VACT 0 sg13g2_buf_1
xcu0 COL PLATES cap_cmim w=2.0u l=2.0u
xcu1 COL PLATES cap_cmim w=2.0u l=2.0u
xcu2 COL PLATES cap_cmim w=2.0u l=2.0u
xcu3 COL PLATES cap_cmim w=2.0u l=2.0u
xcu4 COL PLATES cap_cmim w=2.0u l=2.0u
xcu5 COL PLATES cap_cmim w=2.0u l=2.0u
xcu6 COL PLATES cap_cmim w=2.0u l=2.0u
xcu7 COL PLATES cap_cmim w=2.0u l=2.0u
xcu8 COL PLATES cap_cmim w=2.0u l=2.0u
xcu9 COL PLATES cap_cmim w=2.0u l=2.0u
xcu10 COL PLATES cap_cmim w=2.0u l=2.0u
xcu11 COL PLATES cap_cmim w=2.0u l=2.0u
xcu12 COL PLATES cap_cmim w=2.0u l=2.0u
xcu13 COL PLATES cap_cmim w=2.0u l=2.0u
xcu14 COL PLATES cap_cmim w=2.0u l=2.0u
xcu15 COL PLATES cap_cmim w=2.0u l=2.0u
xcinj COL 0 cap_cmim w=2.0u l=2.0u
xwire_col COL 0 cparasitic c=60f

* MUX AND LOADS
xmux VOUT VCM VRZ NB TEST SEL0 SEL1 SEL2 SEL3 SELB0 SELB1 SELB2 SELB3 TPIN VDD 0 test_mux
xpin TPIN 0 cap_cmim w=36.5u l=36.5u
xadc VOUT HOLD SAMPLE SAMPLE_N VBENCH 0 adc_load

* CONTROLS
* Reset until 3 us, evaluation to 11 us with ACT from 3.5 us (t0) to 11.5 us. The mux is on VOUT through the
* evaluation and steps at 10.9 us, the ADC's hold instant, then to VCM, VRZ, NB and back to VOUT every 3 us.
xbuf_test TEST VBENCH VBENCH 0 sg13g2_buf_1
xbuf_testb TESTB 0 VBENCH 0 sg13g2_buf_1
xbuf_sample SAMPLE VBENCH VBENCH 0 sg13g2_buf_1
xbuf_sample_n SAMPLE_N 0 VBENCH 0 sg13g2_buf_1
v_rst RST_SRC 0 pwl(0 0 {ramp} {vdd} 3u {vdd} 3.001u 0 11u 0 11.001u {vdd})
v_rstb RSTB_SRC 0 pwl(0 0 3u 0 3.001u {vdd} 11u {vdd} 11.001u 0)
v_act ACT_SRC 0 pwl(0 0 3.5u 0 3.501u {vdd} 11.5u {vdd} 11.501u 0)
v_sel0 SEL0_SRC 0 pwl(0 0 {ramp} {vdd} 10.9u {vdd} 10.901u 0 19.9u 0 19.901u {vdd})
v_sel1 SEL1_SRC 0 pwl(0 0 10.9u 0 10.901u {vdd} 13.9u {vdd} 13.901u 0)
v_sel2 SEL2_SRC 0 pwl(0 0 13.9u 0 13.901u {vdd} 16.9u {vdd} 16.901u 0)
v_sel3 SEL3_SRC 0 pwl(0 0 16.9u 0 16.901u {vdd} 19.9u {vdd} 19.901u 0)
xbuf_rst RST RST_SRC VBENCH 0 sg13g2_buf_1
xbuf_rstb RSTB RSTB_SRC VBENCH 0 sg13g2_buf_1
xbuf_sel0 SEL0 SEL0_SRC VBENCH 0 sg13g2_buf_1
xbuf_sel1 SEL1 SEL1_SRC VBENCH 0 sg13g2_buf_1
xbuf_sel2 SEL2 SEL2_SRC VBENCH 0 sg13g2_buf_1
xbuf_sel3 SEL3 SEL3_SRC VBENCH 0 sg13g2_buf_1
xinv_sel0 SELB0 SEL0 VBENCH 0 sg13g2_inv_1
xinv_sel1 SELB1 SEL1 VBENCH 0 sg13g2_inv_1
xinv_sel2 SELB2 SEL2 VBENCH 0 sg13g2_inv_1
xinv_sel3 SELB3 SEL3 VBENCH 0 sg13g2_inv_1

.tran 10n 22.9u

.control
set num_threads=1
save v(sel0) v(sel1) v(sel2) v(sel3) v(tpin) v(vout) v(vcm) v(vrz) v(nb)
run
set wr_singlescale
set wr_vecnames
wrdata mux.dat v(sel0) v(sel1) v(sel2) v(sel3) v(tpin) v(vout) v(vcm) v(vrz) v(nb)
quit
.endc
.end
