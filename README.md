# Tansum column

Tansum is a charge-domain compute-in-memory column for a wearable ECG and motion classifier on IHP SG13G2. It
computes a 16-row binary dot product of stored weights and activation bits and hands it to the chip's shared ADC as
an analog level of 25 mV per count at 1.2 V, so the classifier's multiply-accumulate no longer wakes the core.

Each row is a 6T cell that switches one cap_cmim unit onto a shared column line. When the weight is one, a
transmission gate passes the row's activation to the unit's bottom plate, and when it is zero an NMOS grounds the
plate. A two-stage Miller charge amplifier with a feedback capacitor of 48 units reads the line, so the output falls
from VCM by VDD/48 per count. Its nulling resistor is an sg13_lv_pmos in triode whose gate comes from a replica of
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

The table is `spec/table.md` of one whole `signoff run signoff/column.toml`, made by `.ci/run` in a clean clone on
2026-12-25. Every figure comes from the schematic, with no layout drawn yet, and "Where" names the corner or
sample of the worst value over the corners where the row binds. The verdict of that run was `SIGNOFF OPEN`: the
rows that are not measured are open in `signoff/pending`. INL and the two locked phase margins ask for the
extracted core, so their schematic figures are held by rows of the project's own. Those eight rows close the table.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| counts 0 to 16 not read within 0.5 LSB of their step, typical | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| counts 0 to 16 not read within 0.5 LSB of their step | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| cells whose stored weight differs from the written pattern | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| output step per count at 1.2 V | at least 24.5, at most 25.5 | 25.007 | mV | tt | 25.007 | 25.007 | met on the schematic |
| INL over counts 0 to 16 after gain and offset removal, no trim, core extracted | at most 0.25 |  | LSB |  |  |  | not measured |
| INL, stretch goal | at most 0.1 |  | LSB |  |  |  | not measured (stretch) |
| distance from the final value 2 us after evaluation starts, worst count | at most 2 | 0.024804 | mV | tt | 0.0058704 | 0.024804 | met on the schematic |
| phase margin of the closed charge amplifier with the ADC sample load | at least 55 |  | deg |  |  |  | not measured |
| phase margin of the closed charge amplifier with the test mux and pin load | at least 55 |  | deg |  |  |  | not measured |
| OTA open-loop DC gain | at least 60 | 66.084 | dB | sf_hot | 66.084 | 71.063 | met on the schematic |
| output offset at count 0, mean and three sigma under mismatch, before trim, at every corner | at least -15, at most 15 | 5.8534 | mV | ss_cold, 3sigma of 30 samples | -4.1785 | 5.8534 | met on the schematic |
| column power at 100 kHz evaluation rate | at most 5 | 3.1059 | uW | tt | 3.1059 | 3.1059 | met on the schematic |
| column power, stretch goal | at most 3.5 | 3.1059 | uW | tt | 3.1059 | 3.1059 | met on the schematic (stretch) |
| test-mode output against normal-mode output, worst count | at most 0.5 | 0.025153 | LSB | sf_hot | 0.018833 | 0.025153 | met on the schematic |
| output noise, an estimate from .noise; no periodic noise analysis exists in ngspice | no limit | 387.61 | uV | tt | 365.51 | 431.21 | measured on the schematic (stretch) |
| real-number model against the transistors' output, worst count | at most 3 |  | mV |  |  |  | not measured |
| failed checks of the self-checking bench around the model | at most 0 |  |  |  |  |  | not measured |
| unknown outputs after reset | at most 0 |  |  |  |  |  | not measured |
| worst setup slack of the routed logic, slow and fast corners | at least 0 |  | ns |  |  |  | not measured |
| worst hold slack of the routed logic, slow and fast corners | at least 0 |  | ns |  |  |  | not measured |
| router DRC violations and unrouted nets | at most 0 |  |  |  |  |  | not measured |
| INL over counts 0 to 16 after gain and offset removal, schematic core | at most 0.25 | 0.0007184 | LSB | ff_hot | 0.0003892 | 0.0007184 | met on the schematic |
| phase margin with the ADC sample load, schematic core | at least 55 | 78.768 | deg | ff_hot | 78.768 | 85.807 | met on the schematic |
| phase margin with the test mux and pin load, schematic core | at least 55 | 76.404 | deg | ff_hot | 76.404 | 82.762 | met on the schematic |
| phase margin in the reset phase, feedback factor one, mux and pin load | at least 55 | 68.158 | deg | ff_hot | 68.158 | 71.159 | met on the schematic |
| held count 16 with ACT released 0.2 us after EVAL, against 0.5 us | at least -2.5, at most 2.5 | 0.0012976 | mV | tt | -0.00087518 | 0.0012976 | met on the schematic |
| INL from counts 0, 8 and 16 under mismatch of every device and unit capacitor, every sample | at most 0.25 | 0.01528 | LSB | ff_hot sample 12 | 5.3898e-05 | 0.01528 | met on the schematic |
| gain error against VDD/48 per count under mismatch, mean and three sigma | at least -2, at most 2 | 0.5147 | % | ff_hot, 3sigma of 30 samples | -0.44842 | 0.5147 | met on the schematic |
| first normal evaluation after test mode against the normal-mode count 16 | at most 0.5 | 8.4709e-05 | LSB | sf_hot | 1.1735e-05 | 8.4709e-05 | met on the schematic |

The noise figure is an estimate. ngspice has no periodic noise analysis and its devices are silent in a transient,
so the noise bench adds .noise in evaluation, .noise in the reset state (frozen when RST opens) and kT/C on Cf in
quadrature.

## Required tools

The sign-off command `signoff` must be on PATH. It judges every figure against the locked limits in
`signoff/column.limits.toml`, and only a run whose last line reads `SIGNOFF PASS` is signed off. `SIGNOFF OPEN`
means that every failure is listed in `signoff/pending`.

The build also needs ngspice, Yosys (with read_slang), Icarus Verilog, Python 3 with pytest, and the IHP SG13G2 PDK
under `$PDK_ROOT`.

## Use

| command | what it does |
|---|---|
| `make` | synthesises column_ctrl to sg13g2 cells and writes its SPICE netlist, and regenerates the Cf array and the bench stimuli |
| `make column` | runs the whole column at the typical corner and prints its counts and figures |
| `make unit` | RTL bench in Icarus and the unit tests of the measurement scripts |
| `make test` | everything CI runs: build, unit tests, then `signoff run` on every configuration in `signoff/` |

One bench at one corner runs as `signoff sim signoff/column.toml BENCH --corner tt`.

## Layout of the repository

| folder | contents |
|---|---|
| `spice/` | one hand-written subcircuit per block, the core and the top level `cim_column`; `cf_array.sp` is written by `cf_array.py` |
| `rtl/` | column_ctrl in SystemVerilog, its Yosys script and the writer of its SPICE netlist |
| `benches/` | ngspice decks, the stimulus generator (`stimulus.py`, which writes the `*_stimulus.inc` files) and the measurement scripts |
| `signoff/` | the configuration, the locked limits and the list of open items |
| `tests/` | unit tests, the RTL bench, test inputs in `cases/` |
| `doc/` | design review and notes on design failures |

## Benches

Every bench is a plain ngspice deck in `benches/`, run by `signoff` at the five locked corners (tt, ss_cold,
ff_hot, sf_hot, fs_cold). Figures are printed under the names that the rows of `signoff/column.toml` use.

| bench | what it runs | CPU at one corner |
|---|---|---|
| column | whole column from a supply ramp: writes a pattern, reads it back one row at a time, writes all ones, reads counts 0 to 16 in a shuffled row order, and repeats count 16 with ACT released 0.2 us after EVAL | 7 to 8 min |
| testmode | counts 0 to 16 in normal mode, then the tester's thermometer code read at TPIN, then one normal evaluation after TEST falls | 8 to 10 min |
| mismatch | core and rows with mismatch on every device and unit capacitor, counts 0, 8 and 16, 30 seeds a corner | 9 s a seed |
| ota | open-loop gain in a DC servo with the ADC load, and GBW | 2 s |
| loop | Middlebrook loop gain with the ADC load, with the mux and pin load, and in the reset phase | 3 s |
| noise | .noise in evaluation and in reset, and kT/C on Cf, added in quadrature | 2 s |

The CPU times are wall times of single-threaded ngspice runs in one whole `signoff run signoff/column.toml` on an
8-core machine, which took about 16 minutes. `.ci/run` on a clean clone took 861 s in all.

The three transient benches (column, testmode, mismatch) ramp their supplies and the bias current from zero over
0.2 us. The column bench nudges each cell at
power-up towards a seeded random state, and the testmode and mismatch benches towards a weight of one, by 0.3 V on
one side at t = 0. The ADC's sampling switch opens 0.1 us before EVAL falls and ACT falls 0.5 us after EVAL, so the
held value never sees the release of the reset switch or of the plates. The kit's sg13_lv_nmos and sg13_lv_pmos
subcircuits compute junction areas and perimeters from w and ng when as and ad are left at zero, so every transistor
is simulated with its junctions. Long nets carry estimated wire loads (cparasitic) in the rows, the OTA and the top
level. The three long transient benches loosen Newton's voltage tolerance to 10 uV, because at the default they stopped
with "timestep too small" at quiet bias nodes on some corners (see "Time step too small at the bias pin"
in doc/failures).

In the CI run above, 10 of the 60 mismatch samples at ss_cold and fs_cold reached their operating point at t = 0
only through ngspice's transient fallback, with every supply still at zero. Their counts 0, 8 and 16 lie within
0.011 LSB of a line, so every cell still powered up as set, but the cause is not found yet and the item is open in
`signoff/pending`.
