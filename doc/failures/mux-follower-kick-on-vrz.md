# Test mux follower kicking VRZ

With the VRZ source follower at L = 0.5 um, TEST rising kicked VRZ by 11.6 mV at tt (scratch transient of test_mux, schematic). The follower's source and well jump by about 0.8 V when TEST powers it, and its gate capacitance couples that step onto the high-impedance VRZ node.

Fix: the follower is 1/0.25 um, which halves the kick to 5.9 mV (5.2 to 6.3 mV over the five corners, same scratch transient) for a slightly larger level shift at TPIN.
