# Time step too small on the tester's first write

In the testmode bench the tester's write of the next row started on the same instant as the fall of all 16 ACT lines, and the write strobe and address bits moved together with them. ngspice stopped with "timestep too small" in the bench's clock buffer at ff_hot and fs_cold (whole `signoff run`, schematic).

Fix: the tester starts its write 0.2 us after ACT falls, still well inside the reset phase.
