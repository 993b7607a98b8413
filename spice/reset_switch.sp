.subckt reset_switch COL OUT RST RSTB VDD VSS

* SWITCH
XMN COL RST OUT VSS sg13_lv_nmos w=0.3u l=0.13u             $ little drive at VCM, kept small for injection
XMP COL RSTB OUT VDD sg13_lv_pmos w=0.6u l=0.13u            $ carries the reset, about 14 kOhm at ss_cold

* DUMMIES
XMND COL RSTB COL VSS sg13_lv_nmos w=0.15u l=0.13u          $ half of XMN, absorbs its column-side charge
XMPD COL RST COL VDD sg13_lv_pmos w=0.3u l=0.13u            $ half of XMP

.ends reset_switch
