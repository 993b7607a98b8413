* AMP is the OTA's output and VOUT the feedback node (Cf's bottom plates and the reset switch).
* The level above joins them with a strap; the loop bench breaks the loop between them.
.subckt core VCM COL AMP VOUT IBIAS NB VRZ TEST TESTB RST RSTB VDD VSS
xota VCM COL AMP IBIAS NB VRZ VRZ2 VDD VSS ota
xrz NB TEST TESTB VRZ VRZ2 VDD VSS rz_bias
xcf COL VOUT cf_array
xreset COL VOUT RST RSTB VDD VSS reset_switch
.ends core
