# logic_spice stopped in the ramp with the whole array

logic_spice first held rows 0 and 15 alone, the two it writes, and gave only those two cells a power-up state. With
the drawn array it holds all 16 rows, and the stimulus still nudged only rows 0 and 15. The other 14 cells rose
with the supply from exactly balanced sides, and the run stopped 65 ns into the ramp with "timestep too small" at
node xbuf_clk.net1 at tt (`signoff sim signoff/column.toml column --corner tt`, whose command runs logic_spice
beside the column deck; extracted core and array).

Fix: every bench's stimulus gives each of the 16 cells its power-up state, whether the bench drives that row or
not. A copy of the failing deck with the 16 initial conditions ran through at tt in 123 s, with the logic's power
at 0.037 uW as before.
