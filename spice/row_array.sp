.subckt row_array WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 BL BLB
+ ACT0 ACT1 ACT2 ACT3 ACT4 ACT5 ACT6 ACT7 ACT8 ACT9 ACT10 ACT11 ACT12 ACT13 ACT14 ACT15 INJ COL VDD VSS

* ROWS
xrow0 WL0 BL BLB ACT0 COL VDD VSS cim_row
xrow1 WL1 BL BLB ACT1 COL VDD VSS cim_row
xrow2 WL2 BL BLB ACT2 COL VDD VSS cim_row
xrow3 WL3 BL BLB ACT3 COL VDD VSS cim_row
xrow4 WL4 BL BLB ACT4 COL VDD VSS cim_row
xrow5 WL5 BL BLB ACT5 COL VDD VSS cim_row
xrow6 WL6 BL BLB ACT6 COL VDD VSS cim_row
xrow7 WL7 BL BLB ACT7 COL VDD VSS cim_row
xrow8 WL8 BL BLB ACT8 COL VDD VSS cim_row
xrow9 WL9 BL BLB ACT9 COL VDD VSS cim_row
xrow10 WL10 BL BLB ACT10 COL VDD VSS cim_row
xrow11 WL11 BL BLB ACT11 COL VDD VSS cim_row
xrow12 WL12 BL BLB ACT12 COL VDD VSS cim_row
xrow13 WL13 BL BLB ACT13 COL VDD VSS cim_row
xrow14 WL14 BL BLB ACT14 COL VDD VSS cim_row
xrow15 WL15 BL BLB ACT15 COL VDD VSS cim_row

* INJECTION UNIT
xinject INJ COL VDD VSS inj_cap

* END DUMMIES
* One unit below row 0 and one above the injection unit, both plates on VSS, so every active unit has a unit
* on each side.
XDUMMY0 VSS VSS cap_cmim w=2.0u l=2.0u
XDUMMY1 VSS VSS cap_cmim w=2.0u l=2.0u

.ends row_array
