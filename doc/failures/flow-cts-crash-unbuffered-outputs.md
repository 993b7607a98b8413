# Clock tree builder crash with unbuffered outputs

With DONT_BUFFER_PORTS set, the flow's clock tree step stopped with signal 11 in TritonCTS (4_1_cts.log of flow/run.sh). The tree builder follows EVAL as a clock through the gates that use it as data and reached nets that drive output ports directly (RST, RSTB and the wordlines through the row decoder), which the port buffers had hidden before.

Fix: the tree is built for clk alone (`-clk_nets clk` in CTS_ARGS). EVAL clocks only the sequencer's counter and the power-down latch, so it needs no tree, and its net is sized like any other.
