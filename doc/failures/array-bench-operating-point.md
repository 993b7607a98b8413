# Array bench operating point and ramp

The charge meter of the array bench is a 1 F capacitor fed by a current source, a node with no DC path. Its first
form passed at tt, ss_cold and ff_hot, but signoff noted that the operating point had converged only through
ngspice's transient fallback (`signoff run signoff/rows.toml`, extracted array). A 1 POhm resistor across the meter
gave the operating point its path, and the run at ss_cold then stopped 0.15 us into the supply ramp with "timestep
too small" at node wl0, a wordline buffer's output (`signoff sim signoff/rows.toml array --corner ss_cold`).

Fix: the array bench takes the long benches' transient options (`benches/long_transient.inc`, Newton's voltage
tolerance at 10 uV with the small gmin), as the column benches do through the same ramp. It then ran at tt,
ss_cold and ff_hot with the resistor in place.

The array bench first limited its time step to 2 ns for the whole run, to resolve each edge, and took about 260 s a
corner in the clean-clone CI run of commit ebf1df6. The charge meter does not need the edges resolved, but with a
20 ns limit the run stopped 90 ns into the ramp at tt with "timestep too small" at wl0 (`signoff sim
signoff/rows.toml array --corner tt`, extracted array). The bench now draws VDD's
ramp in 40 segments of 5 ns, each a breakpoint, and limits the step to 20 ns after it. Runs of the same command at
tt, ss_cold and ff_hot took about 40 s a corner, with the coupling, the unit and the injection figures equal to the
2 ns run's to four digits, and in a copy with the planted ACT fault they read 0.12 to 0.15 LSB. In the clean-clone
CI run named in the README the bench took 130 to 134 s a corner beside the other configurations.
