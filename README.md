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

RESULTS_PLACEHOLDER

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
8-core machine, which took about 16 minutes.

Every bench ramps its supplies and the bias current from zero over 0.2 us. The column bench nudges each cell at
power-up towards a seeded random state, and the testmode and mismatch benches towards a weight of one, by 0.3 V on
one side at t = 0. The ADC's sampling switch opens 0.1 us before EVAL falls and ACT falls 0.5 us after EVAL, so the
held value never sees the release of the reset switch or of the plates. The kit's sg13_lv_nmos and sg13_lv_pmos
subcircuits compute junction areas and perimeters from w and ng when as and ad are left at zero, so every transistor
is simulated with its junctions. Long nets carry estimated wire loads (cparasitic) in the rows, the OTA and the top
level.
