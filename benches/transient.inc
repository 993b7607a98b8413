* gmin at 1e-15 and no rshunt. ngspice keeps gmin for the whole run on nodes it can't trace to ground through a
* DC path, which takes in the column line and the inner node of every cap_cmim on it, and the default 1 pS there
* leaks about 47 pA out of the virtual ground into a ramp of VOUT.
.option gmin=1e-15

* Newton's voltage tolerance at 10 uV. At the default 1 uV the long transients stopped with "timestep too small"
* at a quiet bias node where the bench's inputs move.
.option vntol=1e-5
