* column_ctrl's gate-level netlist in Icarus, as the long transient benches run it. Inputs are read at half the
* supply, and each output reaches the column through a kit buffer, so the analog side sees a real gate's drive and
* edges. The buffers draw from VDD_COSIM, a supply of their own, because the logic's current is measured on its
* transistors elsewhere.
.global VDD_COSIM

.subckt column_ctrl CLK RST_N EVAL TEST WE WADDR0 WADDR1 WADDR2 WADDR3 WDATA ACT0 PD
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PRE_N WEN DIN RST RSTB SEL0 SEL1 SEL2 SEL3 SELB0 SELB1 SELB2 SELB3 TESTB INJ TDONE SLEEP SLEEPB
+ VDD VSS

* INPUTS
aread [CLK RST_N EVAL TEST WE WADDR0 WADDR1 WADDR2 WADDR3 WDATA ACT0 PD]
+ [d_clk d_rst_n d_eval d_test d_we d_waddr0 d_waddr1 d_waddr2 d_waddr3 d_wdata d_act0 d_pd] threshold
.model threshold adc_bridge in_low={vdd/2} in_high={vdd/2}

* LOGIC
alogic [d_clk d_rst_n d_eval d_test d_we d_waddr0 d_waddr1 d_waddr2 d_waddr3 d_wdata d_act0 d_pd]
+ [d_wl0 d_wl1 d_wl2 d_wl3 d_wl4 d_wl5 d_wl6 d_wl7 d_wl8 d_wl9 d_wl10 d_wl11 d_wl12 d_wl13 d_wl14 d_wl15
+ d_pre_n d_wen d_din d_rst d_rstb d_sel0 d_sel1 d_sel2 d_sel3 d_selb0 d_selb1 d_selb2 d_selb3
+ d_testb d_inj d_tdone d_sleep d_sleepb]
+ netlist
.model netlist d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/column_ctrl_cosim.vvp"]

* OUTPUTS
adrive [d_wl0 d_wl1 d_wl2 d_wl3 d_wl4 d_wl5 d_wl6 d_wl7 d_wl8 d_wl9 d_wl10 d_wl11 d_wl12 d_wl13 d_wl14 d_wl15
+ d_pre_n d_wen d_din d_rst d_rstb d_sel0 d_sel1 d_sel2 d_sel3 d_selb0 d_selb1 d_selb2 d_selb3
+ d_testb d_inj d_tdone d_sleep d_sleepb]
+ [a_wl0 a_wl1 a_wl2 a_wl3 a_wl4 a_wl5 a_wl6 a_wl7 a_wl8 a_wl9 a_wl10 a_wl11 a_wl12 a_wl13 a_wl14 a_wl15
+ a_pre_n a_wen a_din a_rst a_rstb a_sel0 a_sel1 a_sel2 a_sel3 a_selb0 a_selb1 a_selb2 a_selb3
+ a_testb a_inj a_tdone a_sleep a_sleepb]
+ levels
.model levels dac_bridge out_low=0 out_high={vdd} out_undef=0
xbuf_wl0 WL0 a_wl0 VDD_COSIM VSS sg13g2_buf_1
xbuf_wl1 WL1 a_wl1 VDD_COSIM VSS sg13g2_buf_1
xbuf_wl2 WL2 a_wl2 VDD_COSIM VSS sg13g2_buf_1
xbuf_wl3 WL3 a_wl3 VDD_COSIM VSS sg13g2_buf_1
xbuf_wl4 WL4 a_wl4 VDD_COSIM VSS sg13g2_buf_1
xbuf_wl5 WL5 a_wl5 VDD_COSIM VSS sg13g2_buf_1
xbuf_wl6 WL6 a_wl6 VDD_COSIM VSS sg13g2_buf_1
xbuf_wl7 WL7 a_wl7 VDD_COSIM VSS sg13g2_buf_1
xbuf_wl8 WL8 a_wl8 VDD_COSIM VSS sg13g2_buf_1
xbuf_wl9 WL9 a_wl9 VDD_COSIM VSS sg13g2_buf_1
xbuf_wl10 WL10 a_wl10 VDD_COSIM VSS sg13g2_buf_1
xbuf_wl11 WL11 a_wl11 VDD_COSIM VSS sg13g2_buf_1
xbuf_wl12 WL12 a_wl12 VDD_COSIM VSS sg13g2_buf_1
xbuf_wl13 WL13 a_wl13 VDD_COSIM VSS sg13g2_buf_1
xbuf_wl14 WL14 a_wl14 VDD_COSIM VSS sg13g2_buf_1
xbuf_wl15 WL15 a_wl15 VDD_COSIM VSS sg13g2_buf_1
xbuf_pre_n PRE_N a_pre_n VDD_COSIM VSS sg13g2_buf_1
xbuf_wen WEN a_wen VDD_COSIM VSS sg13g2_buf_1
xbuf_din DIN a_din VDD_COSIM VSS sg13g2_buf_1
xbuf_rst RST a_rst VDD_COSIM VSS sg13g2_buf_1
xbuf_rstb RSTB a_rstb VDD_COSIM VSS sg13g2_buf_1
xbuf_sel0 SEL0 a_sel0 VDD_COSIM VSS sg13g2_buf_1
xbuf_sel1 SEL1 a_sel1 VDD_COSIM VSS sg13g2_buf_1
xbuf_sel2 SEL2 a_sel2 VDD_COSIM VSS sg13g2_buf_1
xbuf_sel3 SEL3 a_sel3 VDD_COSIM VSS sg13g2_buf_1
xbuf_selb0 SELB0 a_selb0 VDD_COSIM VSS sg13g2_buf_1
xbuf_selb1 SELB1 a_selb1 VDD_COSIM VSS sg13g2_buf_1
xbuf_selb2 SELB2 a_selb2 VDD_COSIM VSS sg13g2_buf_1
xbuf_selb3 SELB3 a_selb3 VDD_COSIM VSS sg13g2_buf_1
xbuf_testb TESTB a_testb VDD_COSIM VSS sg13g2_buf_1
xbuf_inj INJ a_inj VDD_COSIM VSS sg13g2_buf_1
xbuf_tdone TDONE a_tdone VDD_COSIM VSS sg13g2_buf_1
xbuf_sleep SLEEP a_sleep VDD_COSIM VSS sg13g2_buf_1
xbuf_sleepb SLEEPB a_sleepb VDD_COSIM VSS sg13g2_buf_1

.ends column_ctrl
