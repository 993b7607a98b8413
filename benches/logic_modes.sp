Tansum column_ctrl alone as transistors: supply current at 100 kHz, at 25 kHz and held in power-down
.include ../build/logic/column_ctrl.sp
.include long_transient.inc
.include logic_modes_stimulus.inc

* SUPPLIES
* Every supply is up from t = 0 and the run starts from its operating point with RST_N low, because this deck
* measures steady currents only; logic_spice and the co-simulated benches show the logic's power-up. The outputs
* drive no load, because the current asleep and at 25 kHz is the cells' own leakage.
vlogic VLOGIC 0 {vdd}
vbench VBENCH 0 {vdd}
vact VACT 0 {vdd}

xctrl CLK RST_N EVAL TEST WE WADDR0 WADDR1 WADDR2 WADDR3 WDATA ACT0 PD
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PRE_N WEN DIN RST RSTB SEL0 SEL1 SEL2 SEL3 SELB0 SELB1 SELB2 SELB3 TESTB INJ TDONE SLEEP SLEEPB VLOGIC 0 column_ctrl

* Inputs move only a few times, so the step may grow to 1 us between them.
.tran 1u {tstop}
.meas tran ilogic avg i(vlogic) from={power_from} to={power_to}
.meas tran ilogic_25k avg i(vlogic) from={rate25_from} to={rate25_to}
.meas tran ilogic_sleep avg i(vlogic) from={sleep_from} to={sleep_to}
.meas tran logic_power_uw param='-ilogic*vdd*1e6'
.meas tran logic_power_25k_uw param='-ilogic_25k*vdd*1e6'
.meas tran logic_sleep_na param='-ilogic_sleep*1e9'

.control
set num_threads=1
save v(sleep) i(vlogic)
run
quit
.endc
.end
