* The cells of bench own
.subckt ota inp inn out vdd vss
R1 out vss 1k
.ends ota
