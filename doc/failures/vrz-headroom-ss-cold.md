# VRZ headroom at ss_cold

With the body of the MZ replica on VDD, the rz_bias stack left VRZ at 0.146 V at ss_cold (1.08 V, 0 C, operating point of the loop bench, schematic), too little for the NB sink under it to stay saturated.

Fix: the replica's body is tied to its own source, and MZ1 and MZ2 in the OTA take their body from the first-stage output X in the same way, so the replica still matches MZ. VRZ rose to 0.21 V at ss_cold in the same run, and the sink stack carries 0.245 uA of its 0.25 uA.
