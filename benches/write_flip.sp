Tansum write driver: time to flip a cell through the drawn array's bitlines
.include transient.inc
.param ramp=0.2u

* SUPPLIES
vdd VDD 0 pwl(0 0 {ramp} {vdd})
vbench VBENCH 0 pwl(0 0 {ramp} {vdd})
vcol COL 0 pwl(0 0 {ramp} 0.75)

* DRIVER AND ARRAY
* Row 0, the farthest from the driver, is written. The other wordlines are held low by their decoder gates and
* every ACT line is low, as in a reset phase.
xwrite BL BLB PRE_N WE DIN VDD 0 write_driver
xarray WL0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 BL BLB
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 COL VDD 0 row_array

* WRITE PORT
* One write a CLK as column_ctrl does it: PRE_N, WE and DIN move on the rising edge, WL is high while CLK is low,
* and the registers move 0.15 ns after WL starts to fall. Writes of 0, 1 and 0, so the last two flip the cell.
v_wl WL_SRC 0 pwl(0 0 1.5u 0 1.501u {vdd} 2u {vdd} 2.001u 0 3.5u 0 3.501u {vdd} 4u {vdd} 4.001u 0
+ 5.5u 0 5.501u {vdd} 6u {vdd} 6.001u 0)
v_we WE_SRC 0 pwl(0 0 1u 0 1.001u {vdd} 2.00015u {vdd} 2.00115u 0 3u 0 3.001u {vdd} 4.00015u {vdd} 4.00115u 0
+ 5u 0 5.001u {vdd} 6.00015u {vdd} 6.00115u 0)
v_din DIN_SRC 0 pwl(0 0 3u 0 3.001u {vdd} 5u {vdd} 5.001u 0)
xbuf_wl WL0 WL_SRC VBENCH 0 sg13g2_buf_1
xbuf_pre PRE_N WE_SRC VBENCH 0 sg13g2_buf_1
xbuf_we WE WE_SRC VBENCH 0 sg13g2_buf_1
xbuf_din DIN DIN_SRC VBENCH 0 sg13g2_buf_1

* POWER-UP STATES
* Row 0 starts at one, so the first write flips it too.
.ic v(xarray.xrow0.q)=0.3 v(xarray.xrow1.qb)=0.3 v(xarray.xrow2.q)=0.3 v(xarray.xrow3.qb)=0.3
.ic v(xarray.xrow4.q)=0.3 v(xarray.xrow5.qb)=0.3 v(xarray.xrow6.q)=0.3 v(xarray.xrow7.qb)=0.3
.ic v(xarray.xrow8.q)=0.3 v(xarray.xrow9.qb)=0.3 v(xarray.xrow10.q)=0.3 v(xarray.xrow11.qb)=0.3
.ic v(xarray.xrow12.q)=0.3 v(xarray.xrow13.qb)=0.3 v(xarray.xrow14.q)=0.3 v(xarray.xrow15.qb)=0.3

.tran 1n 6.5u

.control
set num_threads=1
save v(vdd) v(wl0) v(xarray.xrow0.q) v(xarray.xrow0.qb)
run

* FLIP TIMES
* From WL at half the supply to q and qb crossing, in the second write (to one) and the third (to zero).
let cell = v(xarray.xrow0.q) - v(xarray.xrow0.qb)
meas tran supply find v(vdd) at=3u
let half = supply / 2
meas tran flip_one trig v(wl0) val=$&half rise=1 td=3u targ cell val=0 rise=1 td=3u
meas tran flip_zero trig v(wl0) val=$&half rise=1 td=5u targ cell val=0 fall=1 td=5u
let one_ns = flip_one * 1e9
let zero_ns = flip_zero * 1e9
let flips = vector(2)
let flips[0] = one_ns
let flips[1] = zero_ns
let worst_ns = vecmax(flips)
echo "flip_one_ns = $&one_ns"
echo "flip_zero_ns = $&zero_ns"
echo "flip_ns = $&worst_ns"
quit
.endc
.end
