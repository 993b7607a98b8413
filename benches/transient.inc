* gmin at 1e-15 and no rshunt. A conductance to ground on the column line or on the inner node of any cap_cmim on
* it leaks charge out of the virtual ground into a ramp of VOUT, and 1 TOhm there (rshunt = 1e12) gave 0.16 mV/us.
.option gmin=1e-15
