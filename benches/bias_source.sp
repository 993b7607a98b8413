* The chip's bias generator as the benches see it: a PMOS mirror, so IBIAS never rises above VDD while the
* supplies ramp. The reference leg sits on its own supply, which is up from t = 0, and its current starts only
* after the ramp. A diode that ramps with its supply at zero current stopped ngspice at ss_cold, and an ideal
* source pulls REF below ground whenever the diode cannot carry it. The column's power counts only IBIAS.
.subckt bias_source IBIAS VDD VREF VSS
XMREF REF REF VREF VREF sg13_lv_pmos w=4u l=4u              $ 16 um2, so its mismatch stays well under 1%
XMOUT IBIAS REF VDD VDD sg13_lv_pmos w=4u l=4u              $ matches XMREF
iref REF VSS pwl(0 0 {ramp} 0 {2*ramp} 250n)
.ends bias_source
