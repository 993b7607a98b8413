# Time step too small in the row bench with the long benches' tolerance

The transient options were first shared by every transient bench in one include, Newton's voltage tolerance of
10 uV with the small gmin. The row bench, which had always run at the default 1 uV, then stopped with "timestep
too small" at node xrow.q at 3.5 us, on the wordline edge of a write that flips the cell, at sf_cold_low (clean-clone
CI run of commit 2881587, `signoff/crossings.toml`, schematic). Scratch runs at that corner (`signoff sim signoff/crossings.toml row --corner
sf_cold_low` in copies of the project) ran through with the small gmin alone and stopped with the tolerance alone.

Fix: `benches/transient.inc` holds only the small gmin, which every transient bench includes. The 10 uV tolerance
sits in `benches/long_transient.inc`, which only the long benches include, as before. The row and mux benches then
ran through at all thirteen crossings (`signoff sim signoff/crossings.toml row mux`, and the clean-clone CI run
named in the README, schematic).
