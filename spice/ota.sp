.subckt ota INP INN OUT IBIAS NB VRZ VRZ2 SLEEP SLEEPB VDD VSS

* BIAS
* Every NB mirror is a self-cascode, a long bottom device under a wide top device.
* The kit's NMOS has an Early voltage of only 2 to 4 V even at L = 4 um, and the
* stack gives the second stage its gain without a cascode bias line.
XMB0 IB IB NB VSS sg13_lv_nmos w=1u l=0.5u                  $ level shift, keeps the pin a separate net from NB
XMB1T NB NB NB1 VSS sg13_lv_nmos w=4u l=1u                  $ 16 times the bottom's W/L, bottom near 0.1 V
XMB1B NB1 NB VSS VSS sg13_lv_nmos w=1u l=4u                 $ unit of every NB mirror, 0.25 uA

* INPUT STAGE
XMTT TAIL NB T1 VSS sg13_lv_nmos w=8u l=1u ng=2             $ two units, 0.5 uA
XMTB T1 NB VSS VSS sg13_lv_nmos w=2u l=4u ng=2              $ two units
XM1P X INP TAIL VSS sg13_lv_nmos w=10u l=2u ng=2            $ weak inversion for gm/Id, 20 um2 for offset
XM1N D INN TAIL VSS sg13_lv_nmos w=10u l=2u ng=2            $ matches XM1P, about 30 fF on the column line
XM3D D D VDD VDD sg13_lv_pmos w=2u l=2u                     $ 4 um2 for offset
XM3X X D VDD VDD sg13_lv_pmos w=2u l=2u                     $ matches XM3D

* OUTPUT STAGE
XM2 OUT X VDD VDD sg13_lv_pmos w=6u l=1u ng=6               $ six fingers of the rz_bias replica, gate about 35 fF
XMST OUT NB S1 VSS sg13_lv_nmos w=24u l=1u ng=6             $ six units, 1.5 uA
XMSB S1 NB VSS VSS sg13_lv_nmos w=6u l=4u ng=6              $ six units

* COMPENSATION
XCC Z OUT cap_cmim w=16.3u l=16.3u                          $ 0.4 pF, bottom plate on the low-impedance output
XMZ1 Z VRZ X X sg13_lv_pmos w=0.8u l=0.5u                   $ alone in test mode, Rz about 9.7/gm2 for the pin load
XMZ2 Z VRZ2 X X sg13_lv_pmos w=1.2u l=0.5u                  $ with MZ1, Rz about 3.9/gm2 for the ADC load

* SLEEP
XMSIB IB SLEEP IBIAS VDD sg13_lv_pmos w=1u l=0.13u          $ a PMOS, since the pin sits 0.7 V up at ss_cold
XMSNB NB SLEEP VSS VSS sg13_lv_nmos w=0.3u l=0.13u          $ stops the tail, the sinks and the replica
XMSX X SLEEPB VDD VDD sg13_lv_pmos w=0.15u l=0.13u          $ turns XM2 off, minimum size because its drain counts in C1
XMSD D SLEEPB VDD VDD sg13_lv_pmos w=0.15u l=0.13u          $ turns the mirror off, minimum size for the mirror pole

.ends ota
