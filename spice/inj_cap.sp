.subckt inj_cap INJ COL VDD VSS

XBUF plate INJ VDD VSS sg13g2_buf_1
XCU COL plate cap_cmim w=2.0u l=2.0u $ same unit as the rows, so one step is one LSB

.ends inj_cap
