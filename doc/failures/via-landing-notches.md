# Notches and small areas at via landings

The first layout drew Metal2 tracks 0.26 um wide with 0.29 um via landings. Where two vias sat less than 0.5 um apart on one track, the landings stuck out 0.015 um on both sides and left notches that broke M2.b (10 places). Gate contact pads of 0.26 x 0.30 um broke M1.d (0.09 um2, 36 places), and the landings between stacked vias broke M2.d and M4.d (`signoff run signoff/core.toml --only drc,lvs`).

Fix: every track and riser is as wide as its via landings (0.29 um, 0.30 um for Metal3), gate contact pads are 0.30 x 0.32 um, and a landing between two stacked vias is 0.29 x 0.6 um.
