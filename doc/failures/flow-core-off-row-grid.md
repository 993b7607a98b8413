# Core area off the row grid

The first floorplan for the smaller die put the core's lower edge at 3.36 um. The flow snapped it up to 3.78 um, the next multiple of the row height, and fitted 15 rows instead of 16 (2_1_floorplan.log of flow/run.sh, IFP-0028), so the density rose from 0.58 to 0.62.

Fix: the core's lower and upper edges lie on multiples of 3.78 um from the die's origin (3.78 to 64.26 um, 16 rows), and its left and right edges on multiples of the 0.48 um site. A unit test reads both from flow/config.mk.
