# OTA gain short of 60 dB at the typical corner

The plain two-stage OTA reached only 59.8 dB at tt (ota bench, schematic). The kit's lv NMOS has an Early voltage of 2 to 4 V even at L = 4 um in weak inversion, against about 30 V for the PMOS, so the NMOS sinks set the output resistance of both stages.

Fix: every NB mirror device is a self-cascode, a long bottom device (1u/4u per unit) under a wide top device with 16 times its W/L. This needs no extra bias line and gave 66 to 71 dB over the five corners (ota bench, schematic, `signoff run`).
