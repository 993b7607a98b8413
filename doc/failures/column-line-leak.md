# VOUT drift from a simulator leak on the column line

VOUT rose through every evaluation by about 0.16 mV/us at tt and 0.32 mV/us at sf_hot and fs_cold, the same at
count 0 and count 16, so the settling figure (VOUT 2 us after t0 against the hold 5.4 us later) read 0.8 to
1.76 mV against a limit of 2 mV. We had put this on the column bench's start from the operating point. That was
wrong: a deck started from a supply ramp showed the same drift.

Cause: the column bench set `.option rshunt=1e12`, which puts 1 TOhm from every node to ground. On the column line
that takes in the line itself and the inner node of every cap_cmim on it (the kit's cap_cmim is a 55 mOhm resistor
into the capacitor), about 63 nodes near 0.75 V, so some 47 pA leaves the virtual ground and Cf integrates it into
a ramp of VOUT. A real MIM unit leaks nothing like this. In the current column bench (logic in co-simulation, start
from a supply ramp) adding `rshunt=1e12` back gives 0.160 mV/us at count 0 and 0.162 mV/us at count 16 at tt, and
a settling figure of 0.875 mV (scratch run, `signoff sim signoff/column.toml column --corner tt` in a copy of the
project, extracted core).

Fix: every transient bench sets `gmin = 1e-15` and no rshunt (`benches/transient.inc`), and the column bench prints
VOUT's drift from the settling instant to the hold at count 0, where no plate moves and the open reset switch holds
nothing (`column.drift_mv_per_us`, row `drift`, at most 0.02 mV/us in magnitude). With the fix the drift at count 0
is -0.0035 to +0.0018 mV/us over the five corners and the settling figure 0.007 to 0.021 mV (clean-clone CI run
named in the README, extracted core).

gmin itself did not reach the line in these decks. The same scratch run (extracted core) with ngspice's default gmin (1e-12) and no
rshunt gave figures equal to the last digit to those with 1e-15, and at ss_cold 1e-16 moved the count-0 drift only
from -0.0035 to -0.0033 mV/us. A run with `reltol = 1e-5` at ss_cold gave -0.0034 mV/us. The drift left over, about
1 pA into the line at ss_cold, therefore does not come from gmin or the time step. We have not split it into its
parts; gate tunnelling of the input pair and of the reset switch and its dummies is a likely source, since all of
them sit on the column line. We keep gmin at 1e-15 as a guard.
