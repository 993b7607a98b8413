# D's sleep pull-up left off the mirror

LVS of the first drawing of the sleep switches found the drain of D's pull-up on a net of its own, so the layout's
D had one PMOS source/drain fewer than the schematic's (`signoff run signoff/core.toml --only drc,lvs` in a copy of
the project). The pull-up's strip went down to a Metal2 track at the height of the mirror's D track, but the two
tracks were never joined.

Fix: the two tracks were joined. In the drawing that replaced it (sleep-pull-up-coupling-on-x.md) the pull-up sits
above the mirror, and its strip drops in Metal1 onto the mirror's gate contact, which is D.
