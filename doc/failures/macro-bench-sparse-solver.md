# The macro bench at one second a time point

The first run of the macro bench (`signoff sim signoff/macro.toml macro --corner tt`) took over 15 minutes of CPU
without reaching its end. A copy of the deck run to 8 us took 316 s for 324 time points, about 1 s a point. The
extracted macro couples the logic's nets to each other through about 10,000 capacitors, and ngspice's default
sparse solver spent that second factoring the matrix. The same 1 us took 125 s with the default solver and 11 s
with KLU. The logic_spice deck, whose logic is a schematic netlist, ran 5.7 times slower with KLU than without, so
only the macro's deck takes it.

Fix: `.option klu` in `benches/macro.sp`.
