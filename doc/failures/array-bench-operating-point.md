# Array bench operating point and ramp

The charge meter of the array bench is a 1 F capacitor fed by a current source, a node with no DC path. Its first
form passed at tt, ss_cold and ff_hot, but signoff noted that the operating point had converged only through
ngspice's transient fallback (`signoff run signoff/rows.toml`, extracted array). A 1 POhm resistor across the meter
gave the operating point its path, and the run at ss_cold then stopped 0.15 us into the supply ramp with "timestep
too small" at node wl0, a wordline buffer's output (`signoff sim signoff/rows.toml array --corner ss_cold`).

Fix: the array bench takes the long benches' transient options (`benches/long_transient.inc`, Newton's voltage
tolerance at 10 uV with the small gmin), as the column benches do through the same ramp. It then ran at tt,
ss_cold and ff_hot with the resistor in place.
