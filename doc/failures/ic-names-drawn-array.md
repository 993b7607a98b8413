# Power-up states lost with the drawn array

The mismatch, model and testmode decks give each cell its power-up state with an initial condition on one side of
the cell, written as the schematic names it (`v(xarray.xrow0.q)`). signoff rewrites such names for its own deck
benches, but the column and model benches are commands that assemble their decks themselves. Once the array was
simulated from its extraction, whose nets are flat (`xrow0_q`), ngspice printed "IC on non-existent node" for
every cell and went on. The model bench's transistor run then started every cell from a random state and read a
closed-loop gain of 0.906 and a settling tau of 2.6 us at tt (`signoff sim signoff/column.toml model --corner tt`,
extracted core and array), with no error.

Fix: `benches/spice_run.py` spells each inner net of an `.ic` line as the bench's netlist has it, joining the part
below a flat block with underscores, as signoff does for its decks. The warning "IC on non-existent node" is now
among the lines that void a run, so a lost initial condition fails the bench instead of changing its figures.
The model bench then read a gain of 1.035 at tt, which is the note "Row units larger than Cf's once drawn".

The testmode deck, a deck bench, then stopped at once on the same warning (`signoff sim signoff/column.toml
testmode --corner tt`): signoff spells the inner nets of the blocks that a deck instantiates itself, and the
testmode deck reaches the array through cim_column. Its stimulus alone now names the extracted array's flat
nets (`xdut.xarray.xrow0_q`); every other deck keeps the schematic's names, which signoff or `benches/spice_run.py`
spells for the netlist it runs.
