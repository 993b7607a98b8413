.subckt core VCM COL VOUT IBIAS NB VRZ TEST TESTB RST RSTB VDD VSS
xota VCM COL VOUT IBIAS NB VRZ VRZ2 VDD VSS ota
xrz NB TEST TESTB VRZ VRZ2 VDD VSS rz_bias
xcf COL VOUT cf_array
xreset COL VOUT RST RSTB VDD VSS reset_switch
.ends core
