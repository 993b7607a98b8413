Tansum test mux: TPIN against each selected input at the end of its step, 2 pF on TPIN
.include transient.inc

* SUPPLY AND INPUTS
* VRZ and NB at their typical test-mode levels. VOUT takes five levels over its range, each set while the mux is on
* NB, so every VOUT step starts from the NB follower's level near 0.8 V.
vdd VDD 0 {vdd}
vcm VCM 0 0.75
vrz VRZ 0 0.46
vnb NB 0 0.28
vout VOUT 0 pwl(0 0.31 45u 0.31 45.1u 0.42 85u 0.42 85.1u 0.53 125u 0.53 125.1u 0.64 165u 0.64 165.1u 0.75)

* CONTROLS
* column_ctrl moves the mux on EVAL's falling edge, one evaluation of 10 us a step, and the tester reads TPIN where
* the ADC would hold, 0.1 us before the next fall. The cycle is NB, VOUT, VCM, VRZ, as in the test sequence. The
* run starts on NB, so that TPIN has a driver in the operating point.
v_test TEST_SRC 0 {vdd}
v_sel0 SEL0_SRC 0 pulse(0 {vdd} 10u 1n 1n 9.999u 40u)
v_sel1 SEL1_SRC 0 pulse(0 {vdd} 20u 1n 1n 9.999u 40u)
v_sel2 SEL2_SRC 0 pulse(0 {vdd} 30u 1n 1n 9.999u 40u)
v_sel3 SEL3_SRC 0 pulse({vdd} 0 10u 1n 1n 29.999u 40u)
xbuf_test TEST TEST_SRC VDD 0 sg13g2_buf_1
xbuf_sel0 SEL0 SEL0_SRC VDD 0 sg13g2_buf_1
xbuf_sel1 SEL1 SEL1_SRC VDD 0 sg13g2_buf_1
xbuf_sel2 SEL2 SEL2_SRC VDD 0 sg13g2_buf_1
xbuf_sel3 SEL3 SEL3_SRC VDD 0 sg13g2_buf_1
xinv_sel0 SELB0 SEL0 VDD 0 sg13g2_inv_1
xinv_sel1 SELB1 SEL1 VDD 0 sg13g2_inv_1
xinv_sel2 SELB2 SEL2 VDD 0 sg13g2_inv_1
xinv_sel3 SELB3 SEL3 VDD 0 sg13g2_inv_1

* MUX AND PIN
xmux VOUT VCM VRZ NB TEST SEL0 SEL1 SEL2 SEL3 SELB0 SELB1 SELB2 SELB3 TPIN VDD 0 test_mux
xpin TPIN 0 cap_cmim w=36.5u l=36.5u                        $ 2 pF

.tran 10n 210u

.control
set num_threads=1
save v(tpin) v(vout) v(vcm) v(vrz) v(nb)
run
let vout_error = v(tpin) - v(vout)
let vcm_error = v(tpin) - v(vcm)
let vrz_shift = v(tpin) - v(vrz)
let nb_shift = v(tpin) - v(nb)

* TRANSMISSION GATES
let errors = vector(10)
meas tran vout1 find vout_error at=19.9u
let errors[0] = vout1
meas tran vout2 find vout_error at=59.9u
let errors[1] = vout2
meas tran vout3 find vout_error at=99.9u
let errors[2] = vout3
meas tran vout4 find vout_error at=139.9u
let errors[3] = vout4
meas tran vout5 find vout_error at=179.9u
let errors[4] = vout5
meas tran vcm1 find vcm_error at=29.9u
let errors[5] = vcm1
meas tran vcm2 find vcm_error at=69.9u
let errors[6] = vcm2
meas tran vcm3 find vcm_error at=109.9u
let errors[7] = vcm3
meas tran vcm4 find vcm_error at=149.9u
let errors[8] = vcm4
meas tran vcm5 find vcm_error at=189.9u
let errors[9] = vcm5
if vecmax(errors) > -vecmin(errors)
  let signed = 1000 * vecmax(errors)
else
  let signed = 1000 * vecmin(errors)
end
let magnitude = abs(signed)
echo "error_mv = $&magnitude"
echo "error_signed_mv = $&signed"

* FOLLOWERS
meas tran vrz_at find vrz_shift at=39.9u
meas tran nb_at find nb_shift at=49.9u
let vrz_mv = 1000 * vrz_at
let nb_mv = 1000 * nb_at
echo "vrz_shift_mv = $&vrz_mv"
echo "nb_shift_mv = $&nb_mv"
quit
.endc
.end
