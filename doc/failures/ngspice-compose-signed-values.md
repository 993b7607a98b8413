# compose adding measured values

The mux bench first gathered its ten measured errors with `compose errors values $&vout1 $&vout2 ...`. ngspice reads the substituted list as one expression, so a value that came out negative was subtracted from the one before it, and `errors` held a single number. The bench printed 4.19e-5 mV as its worst error at tt where the largest single error was 7.34e-6 mV (`signoff sim signoff/test_mux.toml mux_error --corner tt`).

Fix: the bench makes `errors` with `vector(10)` and sets each element by index, and every step's measurement keeps a name of its own, so a failed measurement leaves no stale value behind. The same command then printed 7.34e-6 mV, the largest of the ten.
