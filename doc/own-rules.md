# Own layout rule scripts

We measure two IHP rule families in KLayout scripts of our own, beside the kit's deck, as the kit and tool notes
ask in section Layout and flow. Both scripts live in `layout/rules/` and run flat on one thread. Their layer numbers are
those of the kit's KLayout layer properties (`sg13g2.lyp`), from which the test cases are drawn as well.

## Latch-up (`latchup.drc`)

Every part of an N+ area in the substrate must lie within 20 um of a substrate tie (LU.b). N+ is Activ that is
neither under pSD nor under nSD.block, and it is in the substrate when it is outside NWell and PWell.block, as the
kit's deck derives it. A tie is P+ Activ (Activ and pSD) in the substrate that holds at least one contact.

The kit's deck grows the ties in 0.5 um octagon steps and flags an N+ shape only when no part of it reaches the
grown ties. We grow the ties by the Minkowski sum with a 128-sided polygon inscribed in the 20 um circle, so a
corner reach never exceeds 20 um, and we flag the part of every N+ area that lies outside. A long N+ strip that
starts near a tie is therefore marked from 20 um on.

## Space beside wide lines (`wide_space.drc`)

| category | layer | line wider than | parallel run above | space at least |
|---|---|---|---|---|
| M1.wide | Metal1 | 0.3 um | 1 um | 0.22 um |
| M1.wide10 | Metal1 | 10 um | 10 um | 0.6 um |
| M2.wide to M5.wide | Metal2 to Metal5 | 0.39 um | 1 um | 0.24 um |
| M2.wide10 to M5.wide10 | Metal2 to Metal5 | 10 um | 10 um | 0.6 um |
| TM2.wide | TopMetal2 | 5 um | 50 um | 5 um |

Only the drawing layers are read. The wide part of a line is found by opening the layer by half the width, and
its space to all metal of the layer is checked in the projection metric. The check is transparent, because with
the default shielding two wide lines hide each other. We ran the kit's Metal1 table on two 0.4 um lines 0.2 um
apart over 5 um, and it reported nothing. Our script marks that gap. The TopMetal2 rule is also checked inside
inductor regions, which the kit leaves out. Each marker is the merged gap, so a gap between two wide lines counts
once.

## Running

signoff accepts `[decks] own` only for configurations of kind block. For kinds analog and models,
`signoff validate` stops with `SIGNOFF ERROR: unknown setting decks; 'signoff help settings' lists them`. We
therefore run both scripts through `layout/rules/run_own.py`, which works as a command bench:

```
python3 layout/rules/run_own.py build/gds/core.gds --top core --netlist "$SIGNOFF_NETLIST"
```

It writes `latchup.lyrdb`, `wide_space.lyrdb` and their logs into `$SIGNOFF_DIR` (else `build/own_rules`, or
`--out DIR`), prints the markers of each category on standard error, and then prints two figures:

```
latchup_markers = 0
wide_space_markers = 0
```

A missing or unreadable layout, an unknown top cell, a failed KLayout run or a report that cannot be read makes it
exit with status 1 and print no figure. signoff's command benches must name a cell and read `$SIGNOFF_NETLIST`.
With `--netlist` the runner requires a subcircuit of the layout's top cell in that netlist. In a bench named
`own`, the figures are `own.latchup_markers` and `own.wide_space_markers`, each held by a row with `max = 0`.
`signoff/core.toml` runs it on the core and `signoff/rows.toml` on the row array (`--top row_array`); both read no
marker in the CI run named in the README.

A script can also be run alone, with the arguments that signoff passes to own decks:

```
klayout -b -r layout/rules/latchup.drc -rd input=core.gds -rd report=latchup.lyrdb -rd top_cell=core
```

## Tests

`tests/test_own_rules.py` draws the cases of `tests/cases/own_rules_layouts.py` on one sheet, one case per
200 um square, writes it as GDS at test time, runs both scripts on it, and counts the markers in each square.
The sheet is also written with its shapes in reverse order, and every case must give the same markers both ways.

| case | expected |
|---|---|
| N+ strip from a tie out to 19.9 um, and to 29 um | none, and one marker from 20 um to the end of the strip |
| N+ square diagonal to a tie at 18.4 um and at 20.1 um | none, and one marker (a square sizing would pass it) |
| N+ with no tie, beside an uncontacted P+ area, or beside a tie inside NWell | one marker each |
| N+ inside NWell, under PWell.block or under nSD.block, 39 um from a tie | none |
| N+ in the centre of a tie ring, 14.5 um and 29.5 um from it | none, and one marker |
| two N+ islands at 10 um and 25 um | one marker on the far island |
| a gap at the space limit and one grid step below it, on every rule | none, and one marker |
| a line exactly at the width limit on every layer, and 10 nm over it on Metal1 | none, and one marker |
| a run of exactly 1 um or 10 um on Metal1 and 50 um on TopMetal2, and a longer run | none, and one marker |
| two wide Metal1 lines 0.2 um apart | one marker |
| gaps of 0.19 um and 0.21 um on both sides of one wide Metal1 line | two markers, each covering its gap |

Both scripts must fail on a missing layout, on garbage bytes and on an unknown top cell. The report parser is
tested on the reports in `tests/cases/own_rules_*.lyrdb` (known counts, and truncated, foreign, incomplete or
inconsistent reports that must fail). The runner is tested for known counts on a real run, and with a stand-in
`klayout` that fails, writes nothing or writes a garbled report.
