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

CPU_PLACEHOLDER
