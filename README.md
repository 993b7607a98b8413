# Tansum column

Tansum is a charge-domain compute-in-memory column for a wearable ECG and motion classifier on IHP SG13G2. It
computes a 16-row binary dot product of stored weights and activation bits and hands it to the chip's shared ADC as
an analog level of 25 mV per count at 1.2 V, so the classifier's multiply-accumulate no longer wakes the core.

Each row is a 6T cell that switches one cap_cmim unit onto a shared column line. When the weight is one, a
transmission gate passes the row's activation to the unit's bottom plate, and when it is zero an NMOS grounds the
plate. A two-stage Miller charge amplifier reads the line through a feedback capacitor of 46 units and its wiring (about
48 units in all), so the output falls from VCM by about VDD/48 per count. Its nulling resistor is an sg13_lv_pmos in triode whose gate comes from a replica of
the second stage, so Rz stays a fixed multiple of 1/gm2 and the left-half-plane zero stays on the second pole across
corners. A test mode lets the production tester write weights and read the column at TPIN.

```
                 ACT[15:0]                         cf_array (48 Cu)
                     |                        +-------||-------+
   WL[15:0]    +-----v-----+                  |                |
 ------------->|  cim_row  |                  +--reset_switch--+
   BL, BLB     |   x 16    |---- COL ---------+                |
 +------------>|           |                  |   +-------+    |
 | write_driver+-----------+     inj_cap ---->+---| - ota |----+---- VOUT --> ADC (1 pF)
 |                                                | +     |    |
 | column_ctrl (synthesised logic)          VCM --+-------+    +---- test_mux --> TPIN (2 pF)
 |   WL, PRE_N, WEN, DIN, RST, SEL, INJ                ^ VRZ, VRZ2
 +------------------------------------------     rz_bias (replica of the second stage)
```

## Results

RESULTS_TABLE

The noise figure is an estimate. ngspice has no periodic noise analysis and its devices are silent in a transient,
so the noise bench adds .noise in evaluation, .noise in the reset state (frozen when RST opens) and kT/C on Cf in
quadrature.

## Required tools

The sign-off command `signoff` must be on PATH. It judges every figure against the locked limits in
`signoff/column.limits.toml`, and only a run whose last line reads `SIGNOFF PASS` is signed off. `SIGNOFF OPEN`
means that every failure is listed in `signoff/pending`.

The build also needs ngspice, Yosys (with read_slang), Icarus Verilog, KLayout, Magic and Netgen (for the drawn
core), Python 3 with pytest, and the IHP SG13G2 PDK under `$PDK_ROOT`.

## Use

| command | what it does |
|---|---|
| `make` | synthesises column_ctrl to sg13g2 cells and writes its SPICE netlist, regenerates the Cf array and the bench stimuli, and draws the core into `build/gds/core.gds` |
| `make column` | runs the whole column at the typical corner, with the extracted core, and prints its counts and figures |
| `make unit` | RTL bench in Icarus and the unit tests of the measurement scripts and own layout rules |
| `make test` | everything CI runs: build, unit tests, then `signoff run` on every configuration in `signoff/` |
| `make layout-plot` | redraws `doc/core-layout.png` from the GDS |

One bench at one corner runs as `signoff sim signoff/column.toml BENCH --corner tt`.

## Layout of the repository

| folder | contents |
|---|---|
| `spice/` | one hand-written subcircuit per block, the core and the top level `cim_column`; `cf_array.sp` is written by `cf_array.py` |
| `rtl/` | column_ctrl in SystemVerilog, its Yosys script and the writer of its SPICE netlist |
| `layout/` | `core.py`, the klayout.db script that draws the core, `plot.py`, and the own rule scripts in `rules/` |
| `benches/` | ngspice decks, the stimulus generator (`stimulus.py`, which writes the `*_stimulus.inc` files) and the measurement scripts |
| `signoff/` | the configurations, the locked limits and the list of open items |
| `tests/` | unit tests, the RTL bench, test inputs in `cases/`, planted faults in `faults/` |
| `doc/` | design review, crossing corners, own layout rules and notes on design failures |

## Core layout

![core layout](doc/core-layout.png)

`layout/core.py` places the kit's PCells one at a time and draws the wires of the core (ota, rz_bias, cf_array and
reset_switch), 2903 um2 in all. Cf is a 6 x 8 array of 2 um units inside a ring of dummies, with COL on TopMetal1
and TopMetal2 and the bottom plates on Metal5. The wiring between COL and VOUT adds about 16 fF to Cf, so two grid
positions are dummies and 46 units carry the feedback. The input pair is one four-finger device in ABBA order, the
mirror likewise, and MZ1, MZ2 and the replica's MZ diode sit in one row, each in a well of its own. X runs only on
short risers. `signoff/core.toml` runs the kit's DRC deck, LVS and extraction on the core, the reset-phase margin on
the core alone, and the project's own scripts for LU.b and the wide-line spacing rules (`doc/own-rules.md`).
Every other configuration simulates the extracted netlist wherever it instantiates the core, except
`signoff/crossings.toml`, which keeps the schematic.

## Benches

Every bench is a plain ngspice deck in `benches/`, run by `signoff` at the five locked corners (tt, ss_cold,
ff_hot, sf_hot, fs_cold). Figures are printed under the names that the rows of `signoff/column.toml` use.

BENCH_TABLE

The transient benches (column, testmode, tpin_step, mismatch) ramp their supplies from zero over 0.2 us. IBIAS
comes from a PMOS mirror (`benches/bias_source.sp`) whose reference leg sits on a supply of its own, so IBIAS can
never rise above VDD, and VCM ramps with VDD through 10 kOhm. VCM, IBIAS and the mirror's gate line carry 1 pF of
decoupling each. The column bench nudges each
cell at power-up towards a seeded random state, and the testmode, tpin_step and mismatch benches towards a weight
of one, by 0.3 V on one side at t = 0. The ADC's sampling switch opens 0.1 us before EVAL falls and ACT falls
0.5 us after EVAL, so the held value never sees the release of the reset switch or of the plates. The kit's
sg13_lv_nmos and sg13_lv_pmos subcircuits compute junction areas and perimeters from w and ng when as and ad are
left at zero, and the extraction gives them for the core, so every transistor is simulated with its junctions.
Long nets outside the core carry estimated wire loads (cparasitic) in the rows and the top level. The long
transient benches loosen Newton's voltage tolerance to 10 uV, because at the default ngspice stopped with
"timestep too small" at some corners. With the extracted core the column and testmode benches still stop 74 ns
into the ramp at ss_cold, and their rows there are open in `signoff/pending` (see the notes "Time step too small
at the bias pin" and "Time step too small at VCM with the extracted core" in doc/failures).
