* Newton's voltage tolerance at 10 uV, and 0.1 fF from every node to ground. Without them the long transients
* stop with "timestep too small" at a quiet bias node on some corners, on write edges and during the ramp.
.option vntol=1e-5 cshunt=1e-16

* SUPPLIES
vdd VDD 0 pwl(0 0 {ramp} {vdd})
vbench VBENCH 0 pwl(0 0 {ramp} {vdd})
vact VACT 0 pwl(0 0 {ramp} {vdd})
ibias VDD IBIAS pwl(0 0 {ramp} 250n)
vcm VCM_SRC 0 0.75
xvcm VCM_SRC VCM 0 rppd w=0.5u l=19u
