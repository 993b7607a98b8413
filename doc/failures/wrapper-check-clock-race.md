# Gate netlist and RTL apart in the wrapper check

The first check of the d_cosim wrapper against the RTL failed on about half of its steps, with rows and write
enables that differed between the two. The bench moved CLK and the write inputs in the same time
step, which leaves it to the simulator's event order whether a register takes the old input or the new one, and the
RTL's processes and the gate netlist's primitives came out differently.

Fix: the bench moves its inputs 4 ns before each clock edge, as the chip's registered sources do, and compares the
outputs after both. It also starts RST_N high and then drops it, so the RTL's asynchronous reset sees an edge (note
"Registers left unknown at time zero in Icarus"). The check (`make rtl-test`, gate netlist against RTL in Icarus) then passed every one of its 40,000 comparisons, and it
fails every one with RST and RSTB swapped in a copy of the wrapper.
