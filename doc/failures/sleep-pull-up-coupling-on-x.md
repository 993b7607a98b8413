# Sleep pull-ups coupling onto X

The first drawing of the sleep switches put the pull-ups of X and D in one two-finger PCell in the gap between XM2
and the mirror, with D's strip on a Metal2 track that ran under the X riser to the mirror and 0.21 um beside X's
own track, and the gate contact over X's strip. The reset-phase margin fell by about 0.4 degrees at every corner
(66.76 against 67.17 degrees at ff_hot, loop bench on the extracted core, `signoff run signoff/core.toml` in a copy
of the project). In the extraction X gained 0.31 fF to D and 0.46 fF to SLEEPB. Loop decks at ff_hot in which single
capacitors of the extracted netlist were set back to their old values showed that X to D costs about 0.5 degrees
per femtofarad, more than twice as much as X to SLEEP or SLEEPB.

Fix: the pull-ups are two PCells, each at a riser of its own net. D's lands on the mirror's gate contact above the
mirror, and X's strip rises straight to XM2's gate track with its gate bar below the device, so no wire of D or
SLEEPB runs along X. X now gains 0.08 fF to D, 0.35 fF to SLEEPB and 0.12 fF to SLEEP, and the reset-phase margin
is 68.49, 68.52 and 66.92 degrees at tt, ss_cold and ff_hot, 0.24 to 0.28 degrees below the core without the
switches (`signoff run signoff/core.toml`).
