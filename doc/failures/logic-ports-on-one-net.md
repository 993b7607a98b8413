# Logic ports on one net

After synthesis PRE_N and WEN, and SELB0 and TESTB, each came out as one net, and SEL0 and RSTB were the inputs TEST and EVAL passed straight through. A SPICE subcircuit cannot join two of its ports inside itself.

Fix: synthesis adds a buffer (insbuf) on every port that shares a net, and the netlist writer refuses any shared port that is left.
