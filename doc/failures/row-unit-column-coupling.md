# Row units larger than Cf's once drawn

The drawn array carries the column line on a TopMetal2 spine over the units, with a TopMetal1 pad on each top
plate kept inside the MIM, so no upper metal runs over a unit's Metal5 rim at the pad's level. The extraction still
gives 0.22 fF between COL and each row's plate (`signoff extract signoff/rows.toml row_array`), mostly the spine's
edges over the 0.6 um Metal5 rim and the pad's fringe to it. The array bench reads the extracted unit as 6.55 fF at
tt against 6.32 fF on the schematic (`signoff sim signoff/rows.toml array --corner tt`), 3.6 % more. The core's Cf
trim (46 units and one 1.4 um unit with its wiring) had been fitted against the schematic rows, so the model bench
read a closed-loop gain of 1.035 at tt (`signoff sim signoff/column.toml model --corner tt`, extracted core and
array), past the project's 2 % row and the specification's 24.5 to 25.5 mV per count.

Fix: Cf is fitted again to the extracted unit. The two trimmed grid positions of rows 3 and 4 carry units again,
the 1.4 um unit is gone, and only the first position of row 5 stays a dummy, so Cf is 47 full units with its
wiring. The model bench then read a gain of 1.0035 at tt on the extracted core and array. The figures at every
corner are in the README's table.
