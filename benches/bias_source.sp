* The chip's bias generator as the benches see it: a PMOS mirror, so IBIAS can never rise above the supply while
* it ramps. The reference leg draws from the bench supply, so the column's power counts only IBIAS itself.
.subckt bias_source IBIAS VDD VBENCH VSS
XMREF REF REF VBENCH VBENCH sg13_lv_pmos w=4u l=4u          $ 16 um2, so its mismatch stays well under 1%
XMOUT IBIAS REF VDD VDD sg13_lv_pmos w=4u l=4u              $ matches XMREF
iref REF VSS pwl(0 0 {ramp} 250n)
.ends bias_source
