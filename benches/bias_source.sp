* The chip's bias generator as the benches see it: a PMOS mirror, so IBIAS never rises above VDD while the
* supplies ramp. The reference leg sits on a supply of its own and carries its current from t = 0. A reference
* diode at zero current leaves REF floating, and ngspice stopped there during the ramp at ss_cold and fs_cold.
* Both the gate line and the output carry 1 pF of decoupling, as an on-chip generator's would. The column's
* power counts only IBIAS. The reference current is a parameter, so the bias-scaled benches can run at IBIAS/2 and
* IBIAS/4.
.subckt bias_source IBIAS VDD VREF VSS current=250n
XMREF REF REF VREF VREF sg13_lv_pmos w=4u l=4u              $ 16 um2, so its mismatch stays well under 1%
XMOUT IBIAS REF VDD VDD sg13_lv_pmos w=4u l=4u              $ matches XMREF
iref REF VSS {current}
XCREF REF VREF cap_cmim w=25.8u l=25.8u                    $ gate line decoupling, 1 pF
XCOUT IBIAS VSS cap_cmim w=25.8u l=25.8u                   $ output decoupling, 1 pF
.ends bias_source
