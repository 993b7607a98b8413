# Cell states lost to a failed operating point

The mismatch and testmode benches first set every weight with `.ic` on the cells and started at full supply. Under mismatch at ss_cold and fs_cold, and in the testmode bench at three corners, the operating point did not converge. ngspice fell back to a transient operating point, which does not keep the initial conditions, so cells came up in either state: up to all 16 weights were lost, and the mismatch rows read INL of 10 LSB and gain errors of -100 %. `uic` was no cure either, because the kit's OSDI transistors do not take node initial conditions from it, and cells still flipped in the first nanosecond.

Fix: every transistor bench now ramps its supplies from zero, as the column bench does. The stimulus puts 0.3 V on one side of each cell at t = 0, with the supplies still at zero, and the cell powers up into that state. The operating point at t = 0 is then trivial. The ramp takes 0.2 us. With a 2 us ramp the 0.3 V leaked away at ff_hot before the cell had enough supply to decide, and up to three weights of a sample came up wrong (mismatch bench in a whole `signoff run`, schematic). After the change all 30 samples at ss_cold and at fs_cold read counts 0, 8 and 16 within 0.015 LSB of a line (`signoff sim signoff/column.toml mismatch --corner ss_cold` and `--corner fs_cold`, schematic).
