.subckt test_mux VOUT VCM VRZ NB TEST SEL0 SEL1 SEL2 SEL3 SELB0 SELB1 SELB2 SELB3 TPIN VDD VSS

* VOUT GATE
* The shared middle diffusion of each two-finger device faces VOUT to keep the load on the amplifier output small.
XNOUT VOUT SEL0 TPIN VSS sg13_lv_nmos w=2.4u l=0.13u ng=2 $ with XPOUT, 21 kOhm or less over 0.3 to 0.8 V at ss_cold
XPOUT VOUT SELB0 TPIN VDD sg13_lv_pmos w=4.8u l=0.13u ng=2 $ carries the upper half of the VOUT range

* VCM GATE
XNCM VCM SEL1 TPIN VSS sg13_lv_nmos w=1u l=0.13u $ VCM is fixed at 0.75 V, so a small gate does
XPCM VCM SELB1 TPIN VDD sg13_lv_pmos w=2u l=0.13u $ PMOS side has 0.75 V of drive at every corner

* VRZ FOLLOWER, POWERED BY TEST
* The followers draw from TEST rather than VDD, so they are dead in normal mode and VRZ and NB see only a gate.
* TPIN reads VRZ plus about 0.46 V and NB plus about 0.48 V at tt, and the shifts span 0.36 to 0.54 V over the corners.
XLRZ FRZ VSS TEST VDD sg13_lv_pmos w=0.15u l=2u $ load in triode, about 2 uA at tt
XFRZ VSS VRZ FRZ FRZ sg13_lv_pmos w=1u l=0.25u $ own well on its source to remove body effect and keep the shift near 0.5 V
XNRZ FRZ SEL2 TPIN VSS sg13_lv_nmos w=0.5u l=0.13u
XPRZ FRZ SELB2 TPIN VDD sg13_lv_pmos w=2u l=0.13u $ follower output sits high, so the PMOS side conducts

* NB FOLLOWER, POWERED BY TEST
XLNB FNB VSS TEST VDD sg13_lv_pmos w=0.15u l=2u $ load in triode, about 2 uA at tt
XFNB VSS NB FNB FNB sg13_lv_pmos w=1u l=0.25u $ own well, output near 0.85 V with NB at 0.34 V and 1.08 V supply
XNNB FNB SEL3 TPIN VSS sg13_lv_nmos w=0.5u l=0.13u
XPNB FNB SELB3 TPIN VDD sg13_lv_pmos w=2u l=0.13u

.ends test_mux
