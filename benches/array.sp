Tansum row array: charge on COL from ACT edges of rows holding zero, and per unit
.include long_transient.inc
.include array_stimulus.inc

* SUPPLIES
* VDD comes from the stimulus, its ramp drawn in 5 ns pieces: with one straight piece and 20 ns steps the run
* stopped 90 ns into the ramp at tt with "timestep too small" at wl0.
vbench VBENCH 0 pwl(0 0 {ramp} {vdd})
vact VACT 0 pwl(0 0 {ramp} {vdd})

* ARRAY
* COL sits at VCM on the bench's source, which stands for the amplifier's virtual ground; the charge that each
* edge puts on the column line flows through it.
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
