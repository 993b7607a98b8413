# The macro bench stopped in the supply ramp at the cold corners

The first whole run of the macro's configuration (`signoff run signoff/macro.toml`) stopped at ss_cold and at
fs_cold with "timestep too small" at node CLK, 75 ns and 57 ns into the 0.2 us supply ramp. The deck then put the
bench's input drivers on a supply that is up from t = 0, as the logic_spice deck does for the same failure, while
the macro's supply, which column_ctrl shares with the analog blocks, ramped. A copy of the ss_cold deck with the
drivers' supply ramped with the macro's ran through the ramp.

Fix: the macro deck ramps the drivers' supply with the rest.
