Tansum core and rows under mismatch: counts 0, 8 and 16
.include ../spice/core.sp
.include adc_load.sp
.include mismatch_stimulus.inc

* SUPPLIES
vdd VDD 0 {vdd}
vbench VBENCH 0 {vdd}
vact VACT 0 {vdd}
ibias VDD IBIAS 250n
vcm VCM_SRC 0 0.75
xvcm VCM_SRC VCM 0 rppd w=0.5u l=19u

* ROWS
* Weights come from initial conditions, so the wordlines stay low and the bitlines sit at the precharge level.
xrow0 0 VDD VDD ACT0 COL VDD 0 cim_row
xrow1 0 VDD VDD ACT1 COL VDD 0 cim_row
xrow2 0 VDD VDD ACT2 COL VDD 0 cim_row
xrow3 0 VDD VDD ACT3 COL VDD 0 cim_row
xrow4 0 VDD VDD ACT4 COL VDD 0 cim_row
xrow5 0 VDD VDD ACT5 COL VDD 0 cim_row
xrow6 0 VDD VDD ACT6 COL VDD 0 cim_row
xrow7 0 VDD VDD ACT7 COL VDD 0 cim_row
xrow8 0 VDD VDD ACT8 COL VDD 0 cim_row
xrow9 0 VDD VDD ACT9 COL VDD 0 cim_row
xrow10 0 VDD VDD ACT10 COL VDD 0 cim_row
xrow11 0 VDD VDD ACT11 COL VDD 0 cim_row
xrow12 0 VDD VDD ACT12 COL VDD 0 cim_row
xrow13 0 VDD VDD ACT13 COL VDD 0 cim_row
xrow14 0 VDD VDD ACT14 COL VDD 0 cim_row
xrow15 0 VDD VDD ACT15 COL VDD 0 cim_row
xinject 0 COL VDD 0 inj_cap
.ic v(xrow0.q)={vdd} v(xrow0.qb)=0 v(xrow1.q)={vdd} v(xrow1.qb)=0 v(xrow2.q)={vdd} v(xrow2.qb)=0
.ic v(xrow3.q)={vdd} v(xrow3.qb)=0 v(xrow4.q)={vdd} v(xrow4.qb)=0 v(xrow5.q)={vdd} v(xrow5.qb)=0
.ic v(xrow6.q)={vdd} v(xrow6.qb)=0 v(xrow7.q)={vdd} v(xrow7.qb)=0 v(xrow8.q)={vdd} v(xrow8.qb)=0
.ic v(xrow9.q)={vdd} v(xrow9.qb)=0 v(xrow10.q)={vdd} v(xrow10.qb)=0 v(xrow11.q)={vdd} v(xrow11.qb)=0
.ic v(xrow12.q)={vdd} v(xrow12.qb)=0 v(xrow13.q)={vdd} v(xrow13.qb)=0 v(xrow14.q)={vdd} v(xrow14.qb)=0
.ic v(xrow15.q)={vdd} v(xrow15.qb)=0

* CORE
* Normal mode: TEST low, and the reset switch follows EVAL.
xcore VCM COL VOUT IBIAS NB VRZ 0 VDD EVAL_N EVAL VDD 0 core
xwire_vout VOUT 0 cparasitic c=20f

* LOADS
xadc VOUT HOLD SAMPLE SAMPLE_N VBENCH 0 adc_load

.tran 50n {tstop}

.control
set num_threads=1
save v(hold) v(vcm)
run
set wr_singlescale
set wr_vecnames
wrdata mismatch.dat v(hold) v(vcm)
quit
.endc
.end
