.subckt inj_cap INJ COL VDD VSS

XBUF plate INJ VDD VSS sg13g2_buf_1
XCU COL plate cap_cmim w=2.0u l=2.0u $ same unit as the rows, so one step is one LSB

* WIRE LOADS
* Same estimate as one row, 0.6 fF of COL and 0.3 fF of bottom plate.
XWCOL COL VSS cparasitic c=0.6f
XWPLATE plate VSS cparasitic c=0.3f

.ends inj_cap
