Tansum column_ctrl as transistors: writes into two rows, evaluations, reset switch edges, power-down
.include ../build/logic/column_ctrl.sp
.include adc_load.sp
.include bias_source.sp
.include long_transient.inc
.include logic_spice_stimulus.inc

* SUPPLIES
* The logic draws from VLOGIC alone, so its current is measured apart from the column's.
vdd VDD 0 pwl(0 0 {ramp} {vdd})
vlogic VLOGIC 0 pwl(0 0 {ramp} {vdd})
* The bench's input drivers stand on a supply that is up from t = 0, so they hold column_ctrl's inputs low while its
* own supply ramps.
vbench VBENCH 0 {vdd}
vact VACT 0 pwl(0 0 {ramp} {vdd})
vref VREF 0 {vdd}
xbias IBIAS VDD VREF 0 bias_source current={ibias}
vcm VCM_SRC 0 pwl(0 0 {ramp} 0.75)
xvcm VCM_SRC VCM 0 rppd w=0.5u l=19u
xcvcm VCM 0 cap_cmim w=25.8u l=25.8u                       $ the reference's decoupling, 1 pF

* CONTROL
xctrl CLK RST_N EVAL TEST WE WADDR0 WADDR1 WADDR2 WADDR3 WDATA ACT0 PD
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PRE_N WEN DIN RST RSTB SEL0 SEL1 SEL2 SEL3 SELB0 SELB1 SELB2 SELB3 TESTB INJ TDONE SLEEP SLEEPB VLOGIC 0 column_ctrl

* ROWS
* The whole array. The stimulus writes and reads the first and the last row, so every address bit moves, and the
* other rows' ACT lines stay low.
xarray WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 BL BLB
+ ACT0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 ACT15 INJ COL VDD 0 row_array
xwrite BL BLB PRE_N WEN DIN VDD 0 write_driver

* CORE AND MUX
xcore VCM COL VOUT VOUT IBIAS NB VRZ TEST TESTB RST RSTB SLEEP SLEEPB VDD 0 core
xmux VOUT VCM VRZ NB TEST SEL0 SEL1 SEL2 SEL3 SELB0 SELB1 SELB2 SELB3 TPIN VDD 0 test_mux
xwire_vout VOUT 0 cparasitic c=20f
xwire_ibias IBIAS 0 cparasitic c=50f

* LOADS
xadc VOUT HOLD SAMPLE SAMPLE_N VBENCH 0 adc_load
xpin TPIN 0 cap_cmim w=36.5u l=36.5u

* A charge tolerance of 1e-16 C. With the flow's netlist the deck stopped 74 ns into the supply ramp at ss_cold with
* "timestep too small" at CLK, whatever supply its drivers stood on.
.option chgtol=1e-16
.tran 200n {tstop}
.meas tran ilogic avg i(vlogic) from={power_from} to={power_to}
.meas tran logic_current_na param='-ilogic*1e9'
.meas tran logic_power_uw param='-ilogic*vdd*1e6'
.meas tran ilogic_sleep avg i(vlogic) from={sleep_from} to={sleep_to}
.meas tran logic_sleep_na param='-ilogic_sleep*1e9'

.control
set num_threads=1
save v(hold) i(vlogic)
run
set wr_singlescale
set wr_vecnames
wrdata logic_spice.dat v(hold)
quit
.endc
.end
