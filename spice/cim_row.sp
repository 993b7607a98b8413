.subckt cim_row WL BL BLB ACT COL VDD VSS

* WEIGHT CELL
XPUQ q qb VDD VDD sg13_lv_pmos w=0.15u l=0.13u $ weak pull-up, the access device must beat it at sf_hot
XPDQ q qb VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XPUQB qb q VDD VDD sg13_lv_pmos w=0.15u l=0.13u
XPDQB qb q VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XAQ BL WL q VSS sg13_lv_nmos w=0.3u l=0.13u $ as wide as the pull-down for write margin, the cell still holds with WL high on precharged bitlines
XAQB BLB WL qb VSS sg13_lv_nmos w=0.3u l=0.13u

* PLATE SWITCH
XTGN ACT q plate VSS sg13_lv_nmos w=0.15u l=0.13u $ minimum, the plate carries one unit of about 6.3 fF
XTGP ACT qb plate VDD sg13_lv_pmos w=0.15u l=0.13u
XGND plate qb VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ holds the plate at 0 V for a zero weight

* UNIT CAPACITOR
XCU COL plate cap_cmim w=2.0u l=2.0u

.ends cim_row
