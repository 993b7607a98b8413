.subckt cim_column VDD VSS IBIAS VCM CLK EVAL
+ ACT0 ACT1 ACT2 ACT3 ACT4 ACT5 ACT6 ACT7 ACT8 ACT9 ACT10 ACT11 ACT12 ACT13 ACT14 ACT15
+ RST_N WADDR0 WADDR1 WADDR2 WADDR3 WDATA WE TEST VOUT TPIN TDONE

* CONTROL
xctrl CLK RST_N EVAL TEST WE WADDR0 WADDR1 WADDR2 WADDR3 WDATA ACT0
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PRE_N WEN DIN RST RSTB SEL0 SEL1 SEL2 SEL3 SELB0 SELB1 SELB2 SELB3 TESTB INJ TDONE VDD VSS column_ctrl

* ROWS
xrow0 WL0 BL BLB ACT0 COL VDD VSS cim_row
xrow1 WL1 BL BLB ACT1 COL VDD VSS cim_row
xrow2 WL2 BL BLB ACT2 COL VDD VSS cim_row
xrow3 WL3 BL BLB ACT3 COL VDD VSS cim_row
xrow4 WL4 BL BLB ACT4 COL VDD VSS cim_row
xrow5 WL5 BL BLB ACT5 COL VDD VSS cim_row
xrow6 WL6 BL BLB ACT6 COL VDD VSS cim_row
xrow7 WL7 BL BLB ACT7 COL VDD VSS cim_row
xrow8 WL8 BL BLB ACT8 COL VDD VSS cim_row
xrow9 WL9 BL BLB ACT9 COL VDD VSS cim_row
xrow10 WL10 BL BLB ACT10 COL VDD VSS cim_row
xrow11 WL11 BL BLB ACT11 COL VDD VSS cim_row
xrow12 WL12 BL BLB ACT12 COL VDD VSS cim_row
xrow13 WL13 BL BLB ACT13 COL VDD VSS cim_row
xrow14 WL14 BL BLB ACT14 COL VDD VSS cim_row
xrow15 WL15 BL BLB ACT15 COL VDD VSS cim_row
xwrite BL BLB PRE_N WEN DIN VDD VSS write_driver
xinject INJ COL VDD VSS inj_cap

* CORE
* AMP and VOUT joined by a strap at the core's edge
xcore VCM COL VOUT VOUT IBIAS NB VRZ TEST TESTB RST RSTB VDD VSS core

* TEST MUX
xmux VOUT VCM VRZ NB TEST SEL0 SEL1 SEL2 SEL3 SELB0 SELB1 SELB2 SELB3 TPIN VDD VSS test_mux

* WIRING
* about 200 um of Metal3 from the core to the ADC's input
xwire_vout VOUT VSS cparasitic c=20f
* about 500 um of the bias line that later tiles share
xwire_ibias IBIAS VSS cparasitic c=50f
.ends cim_column
