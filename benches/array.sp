Tansum row array: charge on COL from ACT edges of rows holding zero, and per unit
.include long_transient.inc
.include array_stimulus.inc

* SUPPLIES
* VDD rises in 40 segments, each corner a breakpoint, so the simulator steps at most 5 ns through the ramp; with one
* straight segment and 20 ns steps the run stopped 90 ns into the ramp at tt with "timestep too small" at wl0.
vdd VDD 0 pwl(0 0 {ramp*1/40} {vdd*1/40} {ramp*2/40} {vdd*2/40} {ramp*3/40} {vdd*3/40} {ramp*4/40} {vdd*4/40}
+ {ramp*5/40} {vdd*5/40} {ramp*6/40} {vdd*6/40} {ramp*7/40} {vdd*7/40} {ramp*8/40} {vdd*8/40}
+ {ramp*9/40} {vdd*9/40} {ramp*10/40} {vdd*10/40} {ramp*11/40} {vdd*11/40} {ramp*12/40} {vdd*12/40}
+ {ramp*13/40} {vdd*13/40} {ramp*14/40} {vdd*14/40} {ramp*15/40} {vdd*15/40} {ramp*16/40} {vdd*16/40}
+ {ramp*17/40} {vdd*17/40} {ramp*18/40} {vdd*18/40} {ramp*19/40} {vdd*19/40} {ramp*20/40} {vdd*20/40}
+ {ramp*21/40} {vdd*21/40} {ramp*22/40} {vdd*22/40} {ramp*23/40} {vdd*23/40} {ramp*24/40} {vdd*24/40}
+ {ramp*25/40} {vdd*25/40} {ramp*26/40} {vdd*26/40} {ramp*27/40} {vdd*27/40} {ramp*28/40} {vdd*28/40}
+ {ramp*29/40} {vdd*29/40} {ramp*30/40} {vdd*30/40} {ramp*31/40} {vdd*31/40} {ramp*32/40} {vdd*32/40}
+ {ramp*33/40} {vdd*33/40} {ramp*34/40} {vdd*34/40} {ramp*35/40} {vdd*35/40} {ramp*36/40} {vdd*36/40}
+ {ramp*37/40} {vdd*37/40} {ramp*38/40} {vdd*38/40} {ramp*39/40} {vdd*39/40} {ramp*40/40} {vdd*40/40})
vbench VBENCH 0 pwl(0 0 {ramp} {vdd})
vact VACT 0 pwl(0 0 {ramp} {vdd})

* ARRAY
* COL sits at VCM on the bench's source, which stands for the amplifier's virtual ground; its current is the
* charge that each edge puts on the column line.
xarray WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 BL BLB
+ ACT0 ACT1 ACT2 ACT3 ACT4 ACT5 ACT6 ACT7 ACT8 ACT9 ACT10 ACT11 ACT12 ACT13 ACT14 ACT15 INJ COL VDD 0 row_array
vcol COL 0 pwl(0 0 {ramp} 0.75)

* CHARGE METER
* COL's current into a 1 F capacitor, so v(charge) in volts is the charge in coulombs. The simulator integrates it
* with the same formula as every capacitor on COL; a sum of the saved currents was off by up to 0.9 %. The 1 POhm
* gives the operating point a path to ground and leaks nothing in a run of 45 us.
fmeter 0 CHARGE vcol 1
cmeter CHARGE 0 1
rmeter CHARGE 0 1e15

.tran 20n {tstop}

.control
set num_threads=1
save v(charge)
run
set wr_singlescale
set wr_vecnames
wrdata array.dat v(charge)
quit
.endc
.end
