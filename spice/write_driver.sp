.subckt write_driver BL BLB PRE_N WE DIN VDD VSS

* PRECHARGE AND EQUALISER
XPREBL BL PRE_N VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ restores about 25 fF of bitline in under 1 ns
XPREBLB BLB PRE_N VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XEQ BL PRE_N BLB VDD sg13_lv_pmos w=0.3u l=0.13u

* DATA INVERTER
XPDIN dinb DIN VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XNDIN dinb DIN VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* WRITE PULL-DOWNS
XNWEBL BL WE wbl VSS sg13_lv_nmos w=1u l=0.13u $ stack of two must hold BL low against a cell pull-up through the access device
XNDBL wbl dinb VSS VSS sg13_lv_nmos w=1u l=0.13u
XNWEBLB BLB WE wblb VSS sg13_lv_nmos w=1u l=0.13u
XNDBLB wblb DIN VSS VSS sg13_lv_nmos w=1u l=0.13u

.ends write_driver
