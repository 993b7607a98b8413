# Array bench stopped by a Metal3 lid on the ACT guards

The first shield for the fed-through ACT lines had a grounded Metal3 strip over the line as well as the two Metal2
guards. The array bench then stopped at ff_hot with "timestep too small" at node wl0 at 1.1003 us, on the rising
edge of WL1's buffer (`signoff run signoff/rows.toml`, and again with `signoff sim signoff/rows.toml array --corner
ff_hot`). The same layout ran through in a copy of the project whose only change was reltol at 1.01e-4 in place of
1e-4, and read 0.0020 LSB there, so the stop is the simulator's step control at a wordline edge and not the
circuit. The lid took 0.85 aF of the 12.8 aF that Magic gives between ACT7 and COL.

Fix: the lid is left out and the two Metal2 guards stay. The bench then ran at tt, ss_cold and ff_hot with the
project's options and read 0.0022 LSB at worst.
