# Slow transients from a fine print step

ngspice also takes the transient's print step as its largest time step. A scratch row bench with `tran 0.1n 13u` took 275 s of CPU, and the column bench at `tran 5n` took 15 minutes at tt (`signoff sim signoff/column.toml column --corner tt`, schematic).

Fix: benches give a print step that the waveform needs and no finer, and let the truncation-error control shorten steps at the edges. The scratch row bench took 17 to 45 s at 1 to 2 ns with write times within about 15 ps. The column bench runs at 50 ns, where the sampled levels agree with a 5 ns run within 0.03 mV, and the first 60 us of it took 113 s of CPU instead of 180 s (scratch copy of the column deck, tt, schematic).
