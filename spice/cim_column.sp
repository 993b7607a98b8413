.subckt cim_column VDD VSS IBIAS VCM CLK EVAL
+ ACT0 ACT1 ACT2 ACT3 ACT4 ACT5 ACT6 ACT7 ACT8 ACT9 ACT10 ACT11 ACT12 ACT13 ACT14 ACT15
+ RST_N WADDR0 WADDR1 WADDR2 WADDR3 WDATA WE TEST PD VOUT TPIN TDONE

* CONTROL
xctrl CLK RST_N EVAL TEST WE WADDR0 WADDR1 WADDR2 WADDR3 WDATA ACT0 PD
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PRE_N WEN DIN RST RSTB SEL0 SEL1 SEL2 SEL3 SELB0 SELB1 SELB2 SELB3 TESTB INJ TDONE SLEEP SLEEPB VDD VSS column_ctrl

* ROWS AND INJECTION UNIT
xarray WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 BL BLB
+ ACT0 ACT1 ACT2 ACT3 ACT4 ACT5 ACT6 ACT7 ACT8 ACT9 ACT10 ACT11 ACT12 ACT13 ACT14 ACT15 INJ COL VDD VSS row_array
xwrite BL BLB PRE_N WEN DIN VDD VSS write_driver

* CORE
* AMP and VOUT joined by a strap at the core's edge
xcore VCM COL VOUT VOUT IBIAS NB VRZ TEST TESTB RST RSTB SLEEP SLEEPB VDD VSS core

* TEST MUX
xmux VOUT VCM VRZ NB TEST SEL0 SEL1 SEL2 SEL3 SELB0 SELB1 SELB2 SELB3 TPIN VDD VSS test_mux

.ends cim_column
