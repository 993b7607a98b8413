# pSD gap between neighbouring PMOS PCells

XMR2 beside XM2 and MZ1 beside MZ2 were placed 0.42 um apart in Activ, which left 0.06 um between the two PCells' pSD and broke pSD.b (0.31 um) in the kit's DRC deck (`signoff run signoff/core.toml --only drc,lvs`).

Fix: one pSD rectangle covers the gap between each such pair, so the implant is one shape. The devices keep their spacing, which the matching asks for.
