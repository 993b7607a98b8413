Tansum 6T row: writes, holds through ACT edges and drives its plate
.include transient.inc
.param ramp=0.2u

* SUPPLIES
vdd VDD 0 pwl(0 0 {ramp} {vdd})
vbench VBENCH 0 pwl(0 0 {ramp} {vdd})
vact VACT 0 pwl(0 0 {ramp} {vdd})
vcm VCM_SRC 0 pwl(0 0 {ramp} 0.75)

* ROW UNDER TEST
xrow WL BL BLB ACT COL VDD 0 cim_row

* REST OF THE COLUMN
* The other 15 rows load the bitlines and the column line with their access devices, plate switches and units.
xload1 0 BL BLB 0 COL VDD 0 cim_row
xload2 0 BL BLB 0 COL VDD 0 cim_row
xload3 0 BL BLB 0 COL VDD 0 cim_row
xload4 0 BL BLB 0 COL VDD 0 cim_row
xload5 0 BL BLB 0 COL VDD 0 cim_row
xload6 0 BL BLB 0 COL VDD 0 cim_row
xload7 0 BL BLB 0 COL VDD 0 cim_row
xload8 0 BL BLB 0 COL VDD 0 cim_row
xload9 0 BL BLB 0 COL VDD 0 cim_row
xload10 0 BL BLB 0 COL VDD 0 cim_row
xload11 0 BL BLB 0 COL VDD 0 cim_row
xload12 0 BL BLB 0 COL VDD 0 cim_row
xload13 0 BL BLB 0 COL VDD 0 cim_row
xload14 0 BL BLB 0 COL VDD 0 cim_row
xload15 0 BL BLB 0 COL VDD 0 cim_row
xwrite BL BLB PRE_N WEN DIN VDD 0 write_driver

* WIRE LOADS
* The schematic rows carry no wiring, so the bench adds the estimate: 1 fF of each bitline and 0.6 fF of the column
* line a row, 1.5 fF of WL and ACT across the row under test. The 0.3 fF on each plate is inside the row, where the
* bench can't reach it, and is left out.
xwire_bl BL 0 cparasitic c=16f
xwire_blb BLB 0 cparasitic c=16f
xwire_wl WL 0 cparasitic c=1.5f
xwire_act ACT 0 cparasitic c=1.5f
xwire_rows COL 0 cparasitic c=9.6f

* COLUMN LINE
* The amplifier's virtual ground is stood in for by VCM through the bench's 10 kOhm and Cf as one capacitor.
xvcm VCM_SRC COL 0 rppd w=0.5u l=19u
xcf COL 0 cap_cmim w=13.9u l=13.9u
xwire_col COL 0 cparasitic c=60f

* WRITE PORT
* One write a CLK as column_ctrl does it: PRE_N, WEN and DIN move on the rising edge, WL is high while CLK is low,
* and the registers move 0.15 ns after WL starts to fall, inside the race margin measured on the logic.
* Writes of 0, 1 and 0, so each of the last two flips the cell.
v_wl WL_SRC 0 pwl(0 0 1.5u 0 1.501u {vdd} 2u {vdd} 2.001u 0 3.5u 0 3.501u {vdd} 4u {vdd} 4.001u 0
+ 8u 0 8.001u {vdd} 8.5u {vdd} 8.501u 0)
v_wen WEN_SRC 0 pwl(0 0 1u 0 1.001u {vdd} 2.00015u {vdd} 2.00115u 0 3u 0 3.001u {vdd} 4.00015u {vdd} 4.00115u 0
+ 7.5u 0 7.501u {vdd} 8.50015u {vdd} 8.50115u 0)
v_din DIN_SRC 0 pwl(0 0 3u 0 3.001u {vdd} 7.5u {vdd} 7.501u 0)
xbuf_wl WL WL_SRC VBENCH 0 sg13g2_buf_1
xbuf_pre PRE_N WEN_SRC VBENCH 0 sg13g2_buf_1
xbuf_wen WEN WEN_SRC VBENCH 0 sg13g2_buf_1
xbuf_din DIN DIN_SRC VBENCH 0 sg13g2_buf_1

* ACTIVATION
* Two pulses under each weight, each 1 us long, well clear of the writes.
v_act ACT_SRC 0 pwl(0 0 4.5u 0 4.501u {vdd} 5.5u {vdd} 5.501u 0 6u 0 6.001u {vdd} 7u {vdd} 7.001u 0
+ 9u 0 9.001u {vdd} 10u {vdd} 10.001u 0 10.5u 0 10.501u {vdd} 11.5u {vdd} 11.501u 0)
xbuf_act ACT ACT_SRC VACT 0 sg13g2_buf_1

* POWER-UP STATES
* 0.3 V on one side of each cell while the supplies are still at zero decides its state. The row under test starts
* at one, so the first write already flips it.
.ic v(xrow.q)=0.3
.ic v(xload1.q)=0.3 v(xload2.qb)=0.3 v(xload3.q)=0.3 v(xload4.qb)=0.3 v(xload5.q)=0.3
.ic v(xload6.qb)=0.3 v(xload7.q)=0.3 v(xload8.qb)=0.3 v(xload9.q)=0.3 v(xload10.qb)=0.3
.ic v(xload11.q)=0.3 v(xload12.qb)=0.3 v(xload13.q)=0.3 v(xload14.qb)=0.3 v(xload15.q)=0.3

.tran 5n 12u

.control
set num_threads=1
save v(wl) v(din) v(act) v(xrow.q) v(xrow.qb) v(xrow.plate)
run
set wr_singlescale
set wr_vecnames
wrdata row.dat v(wl) v(din) v(act) v(xrow.q) v(xrow.qb) v(xrow.plate)
quit
.endc
.end
