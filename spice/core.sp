* AMP is the OTA's output and VOUT the feedback node (Cf's bottom plates and the reset switch).
* The level above joins them with a strap; the loop bench breaks the loop between them.
.subckt core VCM COL AMP VOUT IBIAS NB VRZ TEST TESTB RST RSTB SLEEP SLEEPB VDD VSS
xota VCM COL AMP IBIAS NB VRZ VRZ2 SLEEP SLEEPB VDD VSS ota
xrz NB TEST TESTB VRZ VRZ2 VDD VSS rz_bias
xcf COL VOUT cf_array
xreset COL VOUT RST RSTB VDD VSS reset_switch

* PARK SWITCH
* The reset switch is closed in sleep as well, so COL follows VOUT to VCM.
XMPARKN VOUT SLEEP VCM VSS sg13_lv_nmos w=0.3u l=0.13u      $ carries only leakage and ACT charge in sleep
XMPARKP VOUT SLEEPB VCM VDD sg13_lv_pmos w=0.6u l=0.13u     $ the NMOS has about 0.33 V of drive at VCM at ss_cold

.ends core
