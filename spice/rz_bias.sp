.subckt rz_bias NB TEST TESTB VRZ VRZ2 VDD VSS

* REPLICA STACK
XMR2 A A VDD VDD sg13_lv_pmos w=1u l=1u                     $ one finger of the OTA's XM2, equal density at 0.25 uA
XMRZ VRZ VRZ A A sg13_lv_pmos w=2u l=0.5u                   $ MZ1 plus MZ2 as one device, body on its source as in the OTA
XMRST VRZ NB R1 VSS sg13_lv_nmos w=4u l=1u                  $ one NB unit, 0.25 uA
XMRSB R1 NB VSS VSS sg13_lv_nmos w=1u l=4u                  $ one NB unit

* VRZ2 SELECT
XMTN VRZ2 TESTB VRZ VSS sg13_lv_nmos w=0.3u l=0.13u         $ drives only the gate of MZ2
XMTP VRZ2 TEST VRZ VDD sg13_lv_pmos w=0.3u l=0.13u          $ passes VRZ at ff_hot, where it sits near 0.74 V
XMOFF VRZ2 TESTB VDD VDD sg13_lv_pmos w=0.3u l=0.13u        $ parks MZ2 off in test mode

.ends rz_bias
