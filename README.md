# Tansum column

Tansum is a charge-domain compute-in-memory column for a wearable ECG and motion classifier on IHP SG13G2. It
computes a 16-row binary dot product of stored weights and activation bits and hands it to the chip's shared ADC as
an analog level of 25 mV per count at 1.2 V, so the classifier's multiply-accumulate no longer wakes the core.

Each row is a 6T cell that switches one cap_cmim unit onto a shared column line. When the weight is one, a
transmission gate passes the row's activation to the unit's bottom plate, and when it is zero an NMOS grounds the
plate. A two-stage Miller charge amplifier reads the line through a feedback capacitor of 47 units and its wiring,
fitted to the drawn row units, so the output falls from VCM by VDD/48 per count. Its nulling resistor is an
sg13_lv_pmos in triode whose gate comes from a replica of the second stage, so Rz stays a fixed multiple of 1/gm2 and
the left-half-plane zero stays on the second pole across corners. A test mode lets the production tester write weights and read the column at TPIN.
Between classifier frames PD puts the column to sleep with its weights kept, and because the replica holds Rz·gm2
at any bias, the column also runs at IBIAS/2 at 100 kHz, with every count read right at the hold but not settled to
2 mV by t0 + 2 us at every corner, and at IBIAS/4 at 25 kHz (see Modes).

```
                 ACT[15:0]                         cf_array (47 Cu)
                     |                        +-------||-------+
   WL[15:0]    +-----v-----+                  |                |
 ------------->| row_array |                  +--reset_switch--+
   BL, BLB     | cim_row   |---- COL ---------+                |
 +------------>|  x 16,    |                  |   +-------+    |
 | write_driver| inj_cap   |<-- INJ           +---| - ota |----+---- VOUT --> ADC (1 pF)
 |             +-----------+                    | +     |    |      | park switch to VCM asleep
 | column_ctrl (routed logic)              VCM --+-------+    +---- test_mux --> TPIN (2 pF)
 |   WL, PRE_N, WEN, DIN, RST, SEL, INJ,               ^ VRZ, VRZ2
 |   SLEEP, SLEEPB  <-- PD                       rz_bias (replica of the second stage)
 +------------------------------------------
```

## Results

The table is `spec/table.md` of the whole `signoff run signoff/column.toml` made by `.ci/run` on a clean clone on
2026-12-26 (commit db35fc8, 2140 s for all of CI on 8 cores), with the IBIAS/2 settling row worded as
`signoff/column.toml` now words it, naming the ADC capacitor's start. Every locked row and every row of the
project's own is measured at every corner it binds at, and the verdict is `SIGNOFF PASS`. "Where" names the corner
or sample of the worst value over the corners where the row binds. signoff's status reads "on the schematic" because
the kit's cells (the benches' input drivers and column_ctrl's cells) are simulated from their SPICE netlists. The
last column names the blocks that the row's bench simulates from their extracted layouts: every bench that
instantiates the core, the row array, the write driver or the test mux simulates the netlist extracted from its
layout, and only the ota bench uses the OTA's schematic alone.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | Extracted |
|---|---|---|---|---|---|---|---|---|
| counts 0 to 16 not read within 0.5 LSB of their step, typical | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic | core, array, write driver, mux |
| counts 0 to 16 not read within 0.5 LSB of their step | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic | core, array, write driver, mux |
| cells whose stored weight differs from the written pattern | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic | core, array, write driver, mux |
| output step per count at 1.2 V | at least 24.5, at most 25.5 | 25.082 | mV | tt | 25.082 | 25.082 | met on the schematic | core, array, write driver, mux |
| INL over counts 0 to 16 after gain and offset removal, no trim, core extracted | at most 0.25 | 0.0010846 | LSB | fs_cold | 0.0007141 | 0.0010846 | met on the schematic | core, array, write driver, mux |
| INL, stretch goal | at most 0.1 | 0.0010846 | LSB | fs_cold | 0.0007141 | 0.0010846 | met on the schematic (stretch) | core, array, write driver, mux |
| distance from the final value 2 us after evaluation starts, worst count | at most 2 | 0.016149 | mV | ss_cold | 0.0050984 | 0.016149 | met on the schematic | core, array, write driver, mux |
| phase margin of the closed charge amplifier with the ADC sample load | at least 55 | 77.813 | deg | ff_hot | 77.813 | 84.945 | met on the schematic | core, mux |
| phase margin of the closed charge amplifier with the test mux and pin load | at least 55 | 75.51 | deg | ff_hot | 75.51 | 81.939 | met on the schematic | core, mux |
| OTA open-loop DC gain | at least 60 | 66.084 | dB | sf_hot | 66.084 | 71.063 | met on the schematic | schematic |
| output offset at count 0, mean and three sigma under mismatch, before trim, at every corner | at least -15, at most 15 | 7.6701 | mV | ff_hot, 3sigma of 30 samples | -4.9521 | 7.6701 | met on the schematic | core, array |
| column power at 100 kHz evaluation rate | at most 5 | 3.1717 | uW | tt | 3.1717 | 3.1717 | met on the schematic | core, array, write driver, mux |
| column power, stretch goal | at most 3.5 | 3.1717 | uW | tt | 3.1717 | 3.1717 | met on the schematic (stretch) | core, array, write driver, mux |
| test-mode output against normal-mode output, worst count | at most 0.5 | 0.059208 | LSB | ff_hot | 0.049009 | 0.059208 | met on the schematic | core, array, write driver, mux |
| output noise, an estimate from .noise; no periodic noise analysis exists in ngspice | no limit | 385.62 | uV | tt | 363.58 | 427.42 | measured on the schematic (stretch) | core, mux |
| real-number model against the transistors' output, worst count | at most 3 | 0.12102 | mV | sf_hot | 0.081663 | 0.12102 | met on the schematic | core, array, mux |
| failed checks of the self-checking bench around the model | at most 0 | 0 |  | tt | 0 | 0 | met |  |
| unknown outputs after reset | at most 0 | 0 |  | tt | 0 | 0 | met |  |
| worst setup slack of the routed logic, slow and fast corners | at least 0 | 488.99 | ns | tt | 488.99 | 488.99 | met |  |
| worst hold slack of the routed logic, slow and fast corners | at least 0 | 0.1288 | ns | tt | 0.1288 | 0.1288 | met |  |
| router DRC violations and unrouted nets | at most 0 | 0 |  | tt | 0 | 0 | met |  |
| phase margin in the reset phase, feedback factor one, mux and pin load | at least 55 | 66.912 | deg | ff_hot | 66.912 | 69.993 | met on the schematic | core, mux |
| VOUT's drift from the settling instant to the hold at count 0, where nothing should move it | at least -0.02, at most 0.02 | -0.002767 | mV/us | ss_cold | -0.002767 | 0.0022666 | met on the schematic | core, array, write driver, mux |
| weights written and read back wrong with column_ctrl as transistors, two rows, each value | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic | core, array, write driver, mux |
| held count 16 with ACT released 0.2 us after EVAL, against 0.5 us | at least -2.5, at most 2.5 | 0.0021439 | mV | fs_cold | -0.0015631 | 0.0021439 | met on the schematic | core, array, write driver, mux |
| INL from counts 0, 8 and 16 under mismatch of every device and unit capacitor, every sample | at most 0.25 | 0.014271 | LSB | sf_hot sample 4 | 0.00028488 | 0.014271 | met on the schematic | core, array |
| gain error against VDD/48 per count under mismatch, mean and three sigma | at least -2, at most 2 | 0.91794 | % | ss_cold, 3sigma of 30 samples | -0.23695 | 0.91794 | met on the schematic | core, array |
| first normal evaluation after test mode against the normal-mode count 16 | at most 0.5 | 0.014558 | LSB | sf_hot | 0.0063352 | 0.014558 | met on the schematic | core, array, write driver, mux |
| closed-loop gain per count against VDD/48, from the model's block run of core and rows, nominal devices | at least 0.98, at most 1.02 | 1.0045 |  | ss_cold | 1.0019 | 1.0045 | met on the schematic | core, array, mux |
| injection evaluation at TPIN below the test-mode count 0 | at least 0.75, at most 1.25 | 1.0019 | LSB | ss_cold | 0.99856 | 1.0019 | met on the schematic | core, array, write driver, mux |
| TPIN against VCM and the two bias followers in the mux steps, worst step | at most 12.5 | 7.52e-05 | mV | ff_hot | 2.87e-06 | 7.52e-05 | met on the schematic | core, array, write driver, mux |
| holds with TDONE high before the sequence ends, and TDONE low at its end | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic | core, array, write driver, mux |
| TPIN in test mode within 2 mV of its final value 2 us after the count-16 step | at most 2 | 0.3593 | mV | ss_cold | 0.0296 | 0.3593 | met on the schematic | core, array, mux |
| supply current asleep, 50 to 70 us into power-down with EVAL, ACT and CLK idle, analog and logic | at most 50 | 22.828 | nA | tt | 22.828 | 22.828 | met on the schematic | core, array, write driver, mux |
| the analog share of the sleep current: VDD and the ACT lines | at most 10 | 2.4156 | nA | tt | 2.4156 | 2.4156 | met on the schematic | core, array, write driver, mux |
| sleep current at every corner | no limit | 22.828 | nA | tt | 1.649 | 731.36 | measured on the schematic (stretch) | core, array, write driver, mux |
| analog share of the sleep current at every corner | no limit | 2.4156 | nA | tt | 0.15682 | 88.626 | measured on the schematic (stretch) | core, array, write driver, mux |
| column_ctrl's share of the sleep current at every corner, from its transistors held in power-down | no limit | 20.413 | nA | tt | 1.4922 | 642.73 | measured on the schematic (stretch) | core, array, write driver, mux |
| column_ctrl's current held in power-down beside the array and the core, from logic_spice | no limit | 20.76 | nA | tt | 1.4869 | 671.55 | measured on the schematic (stretch) | core, array, write driver, mux |
| supply current asleep with EVAL and ACT running at 100 kHz, every ACT line raised | no limit | 35.413 | nA | tt | 27.448 | 142.52 | measured on the schematic (stretch) | core, array, write driver, mux |
| VOUT against VCM while asleep, idle and with EVAL and ACT running | at least -2, at most 2 | -0.061618 | mV | ff_hot | -0.061618 | -0.00051376 | met on the schematic | core, array, write driver, mux |
| the evaluation during which PD rose, against its count | at least -0.5, at most 0.5 | 0.034605 | LSB | ss_cold | 0.015363 | 0.034605 | met on the schematic | core, array, write driver, mux |
| weights changed by a sleep, read from the pattern's ones and from its zeros | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic | core, array, write driver, mux |
| the evaluation whose EVAL rises 10 us after PD falls, against the same count before PD | at least -0.5, at most 0.5 | 0.0001777 | LSB | sf_hot | -8.0937e-05 | 0.0001777 | met on the schematic | core, array, write driver, mux |
| PD falling to VOUT within 0.5 LSB of its reset level | no limit | 0.058052 | us | tt | 0.041293 | 0.11679 | measured on the schematic (stretch) | core, array, write driver, mux |
| PD falling to NB within 1 % of its awake level, after which an evaluation can start | no limit | 1.6083 | us | tt | 1.3341 | 1.8602 | measured on the schematic (stretch) | core, array, write driver, mux |
| counts 0 to 16 and the wake evaluation not read within 0.5 LSB, IBIAS/4 at 25 kHz | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic | core, array, write driver, mux |
| INL over counts 0 to 16, IBIAS/4 at 25 kHz | at most 0.25 | 0.0010841 | LSB | sf_hot | 0.0006836 | 0.0010841 | met on the schematic | core, array, write driver, mux |
| VOUT 8 us after t0 against the hold, IBIAS/4 at 25 kHz | at most 2 | 0.071729 | mV | fs_cold | 0.030419 | 0.071729 | met on the schematic | core, array, write driver, mux |
| column power with the logic, IBIAS/4 at 25 kHz | at most 1 | 0.82481 | uW | tt | 0.82481 | 0.82481 | met on the schematic | core, array, write driver, mux |
| PD falling to VOUT within 0.5 LSB of its reset level, IBIAS/4 | no limit | 0.058922 | us | tt | 0.042063 | 0.1209 | measured on the schematic (stretch) | core, array, write driver, mux |
| PD falling to NB within 1 % of its awake level, IBIAS/4 | no limit | 4.1282 | us | tt | 2.6353 | 5.3708 | measured on the schematic (stretch) | core, array, write driver, mux |
| counts 0 to 16 not read within 0.5 LSB, IBIAS/2 at 100 kHz | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic | core, array, write driver, mux |
| INL over counts 0 to 16, IBIAS/2 at 100 kHz | at most 0.25 | 0.0010428 | LSB | fs_cold | 0.00073815 | 0.0010428 | met on the schematic | core, array, write driver, mux |
| VOUT 2 us after t0 against the hold, IBIAS/2 at 100 kHz, ADC capacitor starting from the previous count | at most 2 | 0.056618 | mV | fs_cold | 0.012589 | 0.056618 | met on the schematic | core, array, write driver, mux |
| column power with the logic, IBIAS/2 at 100 kHz | at most 2 | 1.6376 | uW | tt | 1.6376 | 1.6376 | met on the schematic | core, array, write driver, mux |
| phase margin in evaluation with the ADC load, IBIAS/4 | at least 55 | 83.342 | deg | ff_hot | 83.342 | 89.619 | met on the schematic | core, mux |
| phase margin in test mode with the mux and pin, IBIAS/4 | at least 55 | 81.78 | deg | ff_hot | 81.78 | 87.695 | met on the schematic | core, mux |
| phase margin in the reset phase, feedback factor one, mux and pin load, IBIAS/4 | at least 55 | 74.226 | deg | ff_hot | 74.226 | 76.765 | met on the schematic | core, mux |
| phase margin in evaluation with the ADC load, IBIAS/2 | at least 55 | 80.905 | deg | ff_hot | 80.905 | 87.56 | met on the schematic | core, mux |
| phase margin in test mode with the mux and pin, IBIAS/2 | at least 55 | 78.856 | deg | ff_hot | 78.856 | 84.857 | met on the schematic | core, mux |
| phase margin in the reset phase, feedback factor one, mux and pin load, IBIAS/2 | at least 55 | 70.86 | deg | ff_hot | 70.86 | 73.641 | met on the schematic | core, mux |
| Rz times gm2 with MZ1 and MZ2, IBIAS, schematic | no limit | 3.9384 |  | tt | 3.5669 | 4.4533 | measured on the schematic (stretch) | schematic |
| Rz times gm2 with MZ1 alone (test mode), IBIAS, schematic | no limit | 9.6601 |  | tt | 8.5758 | 11.078 | measured on the schematic (stretch) | schematic |
| Rz times gm2 with MZ1 and MZ2, IBIAS/2, schematic | no limit | 4.197 |  | tt | 3.8087 | 4.7324 | measured on the schematic (stretch) | schematic |
| Rz times gm2 with MZ1 alone (test mode), IBIAS/2, schematic | no limit | 10.29 |  | tt | 9.1209 | 11.798 | measured on the schematic (stretch) | schematic |
| Rz times gm2 with MZ1 and MZ2, IBIAS/4, schematic | no limit | 4.4329 |  | tt | 4.0378 | 4.9794 | measured on the schematic (stretch) | schematic |
| Rz times gm2 with MZ1 alone (test mode), IBIAS/4, schematic | no limit | 10.859 |  | tt | 9.6349 | 12.43 | measured on the schematic (stretch) | schematic |
| output noise estimate at IBIAS/4 | no limit | 406.53 | uV | tt | 383.63 | 447.72 | measured on the schematic (stretch) | core, mux |

The column, testmode, powerdown and lowrate benches run column_ctrl's gate-level netlist in Icarus through
ngspice's d_cosim, with every analog block as transistors or extraction, from a supply ramp (see Benches). In the
same run the count-0 drift of VOUT from the settling instant to the hold (row `drift`) was -0.0028 to +0.0023 mV/us
over the five corners, and the drift at count 16, where the open reset switch holds 0.4 V, was -0.0020 to +0.0028
mV/us, so the settling figure (0.005 to 0.016 mV) carries no leak. The column power at tt (3.172 uW) is the column
bench's analog supply and ACT lines (3.127 uW) plus the logic's own supply from its transistor run (0.045 uW), see
Benches. The power-down and bias-scaled figures are under Modes.

The macro (`signoff run signoff/macro.toml`, same CI run) passes: the kit's DRC deck with no marker, LVS of the
flattened macro against `spice/cim_column.sp` with the flow's netlist, the LEF check, extraction, no marker from the
own scripts, and its bench on the extracted macro with column_ctrl as transistors at the five corners.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| VOUT's step per count from count 0 to count 16, extracted macro | at least 24.5, at most 25.5 | 25.049 | mV | tt | 25.049 | 25.049 | met |
| the step per count against VDD/48 at the corner's supply, extracted macro | no limit | 0.19497 | % | tt | 0.035872 | 0.31445 | measured (stretch) |
| VOUT at count 0 against VCM, extracted macro | at least -15, at most 15 | 1.2877 | mV | ff_hot | 0.71978 | 1.2877 | met |
| charge that one ACT edge of a row holding zero puts on COL, worst of the 16 rows raised in turn, extracted macro | at least -0.05, at most 0.05 | 0.0037998 | LSB | ff_hot | 0.0033504 | 0.0037998 | met |
| charge that the 16 ACT edges of rows holding zero put on COL together, extracted macro | no limit | 0.054456 | LSB | tt | 0.05131 | 0.059558 | measured (stretch) |
| parts of N+ areas in the substrate more than 20 um from a contacted substrate tie (LU.b), own script | at most 0 | 0 |  | tt | 0 | 0 | met |
| spaces beside wide lines on Metal1 to Metal5 and TopMetal2 under the wide-line rules, own script | at most 0 | 0 |  | tt | 0 | 0 | met |

The step per count follows VDD/48 within 0.04 to 0.31 % at every corner. The 16 edges together put 0.051 to 0.060
LSB on COL, about 23 aF of each ACT line's coupling in the macro's extraction against 12.8 aF in the array's own.
The planted fault that swaps VOUT and TPIN at the macro's edge is caught by LVS.

The drawn write driver and test mux (`signoff run signoff/write_driver.toml` and `signoff/test_mux.toml`, same CI
run) pass the kit's DRC deck, LVS, extraction and the own scripts. The write driver flips the farthest cell of the
extracted array 0.127 ns after WL rises at ss_cold (row `write_flip`, at most 50 ns). The mux puts TPIN within
3.6e-05 mV of its selected input at every corner (row `tpin_error`, at most 12.5 mV), and the followers shift VRZ by
380 to 517 mV and NB by 406 to 538 mV, by design.

The drawn row array alone (`signoff run signoff/rows.toml`, same CI run) passes: the kit's DRC deck with no marker,
LVS, extraction, no marker from the project's own LU.b and wide-line scripts, and the array bench on the extraction
at tt, ss_cold and ff_hot. An ACT edge of a row holding zero puts at most 0.0022 LSB on COL (row `act_coupling`,
limit 0.05 LSB), the unit moves 6.55 fF times VDD at tt (7.15 fF at ss_cold, 5.95 fF at ff_hot, against 6.32 fF for
the schematic unit at tt), the 16 units lie within 0.17 % of each other, and the injection unit moves 0.998 of a
row's unit. The planted layout fault (ACT7 taken across the unit column on TopMetal1 under the column line, with no
shield) reads 0.13 to 0.15 LSB and is caught by `act_coupling`.

The drawn core alone (`signoff run signoff/core.toml`, same CI run) passes: the kit's DRC deck with no marker,
LVS, extraction, a reset-phase margin of 66.9 to 68.5 degrees at tt, ss_cold and ff_hot, no marker from the
project's own LU.b and wide-line scripts, and the planted layout fault (crossed input-pair drains) caught by LVS.
The crossing corners (`signoff/crossings.toml`, schematic) all pass; see `doc/crossings.md`. The four planted
faults of the column (the Rz replica drawn full size, the row unit drawn 2.5 um long in the schematic and the
array's layout, the mux step decoded one evaluation late, and X's sleep pull-up left out of the schematic and the
core's layout) are caught by `phase_margin_adc` (29 to 34 degrees), `model_gain` (1.24 to 1.25 on the extracted
array), `logic_bench` and `sleep_current` (208 nA at tt). The datasheet is `doc/datasheet.md`.

### CI time

CI on commit db35fc8 took 2140 s on 8 cores, under the 40 minutes that we now aim at. The build places and routes
column_ctrl once (about 90 s) and draws and assembles the macro, and the seven configurations then run side by
side. The column configuration's rows took 1855 s, run eight at a time, and its four planted faults 182 s. The
macro's bench took 868 to 960 s a corner beside them. The whole macro with its logic as transistors is about 1,600
transistors and 10,000 extracted capacitors, so its deck uses KLU (note "The macro bench at one second a time
point"), and it takes steps of at most 20 ns (note "VOUT wandered between ACT edges in the macro bench"). The
logic_spice deck now runs at a charge tolerance of 1e-16 C, which doubled its time (note "logic_spice stopped in the
ramp with the whole array"). Before the macro, CI on commit c490f71 took 1592 s, and a run of commit be50f25 on an
otherwise idle machine 1164 s. The CPU time of each bench is in the table under Benches.

The noise figure is an estimate. ngspice has no periodic noise analysis and its devices are silent in a transient,
so the noise bench adds .noise in evaluation, .noise in the reset state (frozen when RST opens) and kT/C on Cf in
quadrature.

## Required tools

The sign-off command `signoff` must be on PATH. It judges every figure against the locked limits in
`signoff/column.limits.toml`, and only a run whose last line reads `SIGNOFF PASS` is signed off. `SIGNOFF OPEN`
means that every failure is listed in `signoff/pending`.

The build also needs ngspice with its d_cosim library for Icarus (`ivlng.so`, installed with ngspice), Yosys (with
read_slang, inside the flow), Icarus Verilog, KLayout, Magic and Netgen (for the drawn blocks and the macro), the OpenROAD flow scripts under `$FLOW_HOME` (for `make flow` and the flow rows), Python 3 with pytest (and
matplotlib for `make datasheet`), and the IHP SG13G2 PDK under `$PDK_ROOT`.

## Use

| command | what it does |
|---|---|
| `make` | places and routes column_ctrl with the OpenROAD flow, copies its final netlist and GDS to `build/logic/`, writes the logic's SPICE netlist from that netlist and compiles it for the co-simulated benches, regenerates the Cf array and the bench stimuli, draws the core, the row array, the write driver and the test mux into `build/gds/`, and assembles the macro `build/gds/cim_column.gds` with its abstract `build/lef/cim_column.lef` |
| `make column` | runs the whole column at the typical corner, with the extracted core and array and the logic in Icarus, and prints its counts and figures |
| `make unit` | RTL bench in Icarus, the co-simulation wrapper against the RTL, and the unit tests of the measurement scripts and own layout rules |
| `make test` | everything CI runs: build, unit tests, then `signoff run` on every configuration in `signoff/` |
| `make layout-plot` | redraws `doc/core-layout.png`, `doc/row-array-layout.png` and `doc/macro-layout.png` from the GDS |
| `make model` | the model bench at the typical corner: block runs, the real-number model in Icarus and the transistor column |
| `make flow` | column_ctrl through the kit's OpenROAD flow at the slow and fast corners, with its slack and routing figures |
| `make datasheet` | redraws the datasheet's plots from the last whole sign-off run in `build/signoff/column` |

One bench at one corner runs as `signoff sim signoff/column.toml BENCH --corner tt`.

## Layout of the repository

| folder | contents |
|---|---|
| `spice/` | one hand-written subcircuit per block, the core, the row array and the top level `cim_column`; `cf_array.sp` is written by `cf_array.py` |
| `rtl/` | column_ctrl in SystemVerilog (decoder, write timing, mux decode, test sequencer and power-down latch) and the writer of its SPICE netlist from the flow's final netlist |
| `model/` | the real-number SystemVerilog model of the column and the testbench that the model bench runs |
| `flow/` | the OpenROAD configuration of column_ctrl (die, power grid and pin places for the macro), its constraints, the script that runs the flow and reads its reports, and the script that labels the supply straps in the copied GDS |
| `layout/` | `core.py`, `rows.py`, `write_driver.py` and `test_mux.py`, the klayout.db scripts that draw the blocks, `column.py`, which assembles the macro and writes its LEF, `draw.py` with the drawing primitives they share, `plot.py`, and the own rule scripts in `rules/` |
| `benches/` | ngspice decks, the co-simulation stand-in of column_ctrl and its Verilog wrapper, the stimulus generators (`stimulus.py` and `array_bench.py`, which write the `*_stimulus.inc` files), the column, testmode, powerdown, lowrate and model commands and the measurement scripts |
| `signoff/` | the configurations, the locked limits and the list of open items |
| `tests/` | unit tests, the RTL benches, test inputs in `cases/`, planted faults in `faults/` |
| `doc/` | the datasheet and its plots (`plots.py`), design review, crossing corners, own layout rules and notes on design failures |

## Core layout

![core layout](doc/core-layout.png)

`layout/core.py` places the kit's PCells one at a time and draws the wires of the core (ota, rz_bias, cf_array and
reset_switch), 2903 um2 in all (extraction in the CI run above). Cf is a 6 x 8 array of 2 um units inside a ring of dummies, with COL on TopMetal1
and TopMetal2 and the bottom plates on Metal5. The wiring between COL and VOUT adds about 16 fF to Cf, and the column line over
each drawn row unit adds about 3.5 % to the row units (note "Row units larger than Cf's once drawn"), so one grid position is a dummy
and 47 units carry the feedback. The input pair is one four-finger device in ABBA order, the
mirror likewise, and MZ1, MZ2 and the replica's MZ diode sit in one row, each in a well of its own. X runs only on
short risers. `signoff/core.toml` runs the kit's DRC deck, LVS and extraction on the core, the reset-phase margin on
the core alone, and the project's own scripts for LU.b and the wide-line spacing rules (`doc/own-rules.md`).
Every other configuration simulates the extracted netlist wherever it instantiates the core, except
`signoff/crossings.toml`, which keeps the schematic.

## Row array layout

![the bottom of the row array: the lower dummy and rows 0 to 2](doc/row-array-layout.png)

`layout/rows.py` draws the 16 rows, the injection unit and the column line as one cell, `row_array`, 10.2 um wide and
83.6 um tall (852.7 um2, extraction in the CI run above). The picture shows its bottom: the lower dummy unit and rows 0 to 2. Each row is a strip of
4.4 um with its nine transistors on the left and its 2 x 2 um unit on the right. The units stand in one column at the
row pitch, from a dummy below row 0 to a dummy above the injection unit, so every active unit has a unit above and
below it, and the injection unit's kit buffer (sg13g2_buf_1) sits in its own strip. Each top plate carries a
TopMetal1 pad kept inside the MIM, and the column line is a 2 um TopMetal2 spine over the units, which leaves the
port COL at the bottom edge. WL enters at the left edge on Metal2, and each ACT line crosses the whole cell on its
own Metal2 track with a pin at both edges, so that the macro can feed it through, with a grounded Metal2 guard on
each side where it runs under the units and the column line. BL and BLB run up on Metal3 to the top edge, and VDD and
VSS are Metal3 straps at the left. Nothing but the units' plates and the ACT lines lies under the column line, and
the extraction puts 12.8 aF between each ACT line and COL (`signoff extract signoff/rows.toml row_array`); the
macro's extraction puts 23.1 aF, the rest from the top-level ACT wires (note "ACT fed through under the row unit").

`signoff/rows.toml` runs the kit's DRC deck, LVS and extraction on the array, the project's own LU.b and wide-line
scripts, and the array bench on the extracted array at tt, ss_cold and ff_hot. Every configuration that
instantiates the rows simulates this extraction, except `signoff/crossings.toml`.

## Write driver and test mux layout

`layout/write_driver.py` draws the write driver as a cell of 6.71 x 5.76 um that sits on top of the row array and
abuts it: its bottom edge carries VSS, VDD, BL and BLB on Metal3 at the array's own x, so the bitlines and the
driver's supply join by abutment, and PRE_N, WE and DIN enter at its left edge on Metal2. Each bitline's two stacked
pull-downs share one diffusion under the array's bitline. `layout/test_mux.py` draws the mux as a cell of 11.0 x
13.0 um: four transmission gates side by side with VOUT's gate nearest its output stub, the two source followers each
in a well tied to its source, VOUT, VCM, VRZ and NB on Metal3 at one edge, the selects and TEST on Metal2 at the
bottom edge and TPIN on Metal3 beside them. Neither cell uses Metal4 or above.

`signoff/write_driver.toml` and `signoff/test_mux.toml` run the kit's DRC deck, LVS, extraction and the own rule
scripts on each, with one row of each block's own: the time from WL rising to a cell of the extracted array's farthest
row flipping, through the extracted array's bitlines (at most 50 ns at ss_cold, a tenth of the 0.5 us for which WL
is high), and TPIN against the selected input with 2 pF on TPIN at the five corners, read where the tester reads
each mux step (at most 12.5 mV). The column's benches simulate both from their extractions.

## Macro

![the macro](doc/macro-layout.png)

`layout/column.py` assembles the whole column into one cell, `cim_column`, of 178.2 x 177.6 um (31,648 um2, aspect
ratio 1.00), and writes its abstract, `build/lef/cim_column.lef`. The script copies in the drawn core, row array,
write driver and test mux, and column_ctrl's routed GDS as the OpenROAD flow left it, and draws the top wires point
to point.

- column_ctrl, on a die of 67.2 um square, the test mux and the core stand in a row above a bottom channel. The mux
  is mirrored so that its analog ports face the core.
- The row array stands over the core's feedback array, so that the column line drops straight down on TopMetal2 onto
  the core's input strap and crosses no other wire. The write driver sits on top of the bitlines.
- ACT[15:0] run across the macro on Metal2 on the array's own tracks, with a pin at both edges, so that columns can
  abut and share them. WL[15:0] stay inside: they rise on Metal3 from column_ctrl's top edge at the array's left
  and turn east on Metal2 to the array, beside the ACT lines. INJ, PRE_N, WEN and DIN rise beside them.
- The core's ports leave it westwards on Metal5, each on a level of its own between the core's Metal4 lines. The
  mux's nets drop on Metal4 in the channel between the mux and the core, and the core's controls cross the mux to
  drop on Metal4 beside column_ctrl's right edge. The mux's selects and TEST run in the bottom channel on Metal4.
- Four Metal5 straps of VDD and VSS cross the macro, two under the blocks and two between column_ctrl and the
  array. column_ctrl's Metal4 straps reach both pairs, and the core, the mux and the array tap into the nearer one.

| edge | pins | metal |
|---|---|---|
| bottom | CLK, RST_N, EVAL, TEST, WE, WADDR0 to WADDR3, WDATA, PD, TDONE, from x = 17.76 to 49.44 um | Metal2 |
| bottom | TPIN at x = 79.5 um, and VOUT, VCM and IBIAS at x = 92.2, 93.2 and 94.2 um, away from the logic | Metal3, Metal4 |
| left and right | ACT0 to ACT15 at y = 93.35 to 159.35 um, 4.4 um apart, the same track at both edges | Metal2 |
| left | VDD and VSS, the Metal5 straps at y = 9.8 and 11.8 um (and the upper pair at 82.8 and 85.0 um) | Metal5 |

`signoff/macro.toml` runs the kit's DRC deck on the macro, LVS of the flattened macro against `spice/cim_column.sp`
with column_ctrl's SPICE netlist from the flow's final netlist, the LEF check, extraction, the own rule scripts, and
a short run of the extracted macro with column_ctrl as transistors at the five corners (`benches/macro.sp`): count 0
with every cell powered up holding zero, each row's ACT line raised in turn over those cells, all ones written
through the logic, and count 16. Its rows judge the step per count at tt against the specification's 24.5 to 25.5
mV, VOUT at count 0 against VCM within the 15 mV offset budget, and the charge that one ACT edge of a row holding
zero puts on COL, at most 0.05 LSB. The planted fault `vout_tpin_swapped` swaps VOUT and TPIN at the macro's edge,
and LVS finds it.

## Modes

### Power-down

PD (high asleep) puts the column to sleep between classifier frames with its weights kept. column_ctrl takes it
through a latch that is open only while EVAL is low, the kit's sg13g2_dllrq_1 with D = PD and not TEST, cleared by
RST_N, and drives SLEEP = latch AND PD AND not TEST to the core, with SLEEPB its complement. PD rising while EVAL is
low takes effect at once, PD rising during an evaluation waits for EVAL's fall so that the evaluation is held
normally, PD falling wakes the column at once, and PD is ignored while TEST is high. The latch is placed by name,
because synthesis folded its clear into its enable (note "Power-down latch with its clear folded into the enable"),
and PD is a false path in the flow's constraints, as is TEST through the open latch (note "TEST borrowing through
the power-down latch"). Asleep, column_ctrl holds the reset switch closed and every wordline low, and ignores writes.
The core, with its new devices drawn in `layout/core.py`:
- pulls NB to VSS, so the tail, the sinks and the replica carry no current,
- cuts IBIAS's diode branch with a PMOS in series, so the pin draws nothing from the chip's bias generator (the pin
  sits 0.71 V up at ss_cold, where an NMOS would have almost no drive),
- pulls X and D to VDD with minimum-size PMOS switches, so the second-stage PMOS is off too (X's switch adds its
  drain to C1 and costs 0.1 to 0.3 degrees of phase margin),
- parks VOUT at VCM through a transmission gate, so the ADC reads the count-0 level.

The powerdown bench runs the column with column_ctrl in Icarus from the supply ramp: a pattern written and read,
PD raised in the middle of an evaluation, 70 us asleep with EVAL, ACT and CLK idle, two evaluations asleep with EVAL
and every ACT line running, PD released, the evaluation whose EVAL rises 10 us later, the pattern read back from its
ones and from its zeros, and all ones written and count 16 read. Beside it, column_ctrl alone as transistors
(`benches/logic_modes.sp`) is held in power-down with its inputs idle for the logic's own current, which Icarus
can't give. The sleep current is the average from 50 to 70 us into the sleep. In the CI run named under Results
(extracted core, array, write driver and mux, the logic's share from its transistors):

| figure | tt | ss_cold | ff_hot | sf_hot | fs_cold | limit |
|---|---|---|---|---|---|---|
| sleep current (nA) | 22.8 | 1.65 | 731 | 177 | 23.2 | 50 at tt (own) |
| its analog share: VDD and the ACT lines (nA) | 2.42 | 0.157 | 88.6 | 19.5 | 2.25 | 10 at tt (own) |
| its logic share: column_ctrl as transistors (nA) | 20.4 | 1.49 | 643 | 157 | 21 |  |
| asleep with EVAL and every ACT line running at 100 kHz (nA) | 35.4 | 27.4 | 143 | 47.1 | 40.4 |  |
| VOUT against VCM asleep, worst (mV) | -0.0061 | -0.00051 | -0.062 | -0.013 | -0.0037 | ±2 (own) |
| evaluation during which PD rose, against its count (LSB) | 0.026 | 0.035 | 0.015 | 0.024 | 0.028 | ±0.5 (own) |
| wake evaluation against the same count before PD (LSB) | -8.1e-05 | 2.0e-05 | 5.6e-05 | 1.8e-04 | 1.1e-04 | ±0.5 (own) |
| weights changed by the sleep | 0 | 0 | 0 | 0 | 0 | 0 (own) |
| count 16 after the wake, against its step (LSB) | 0.053 | 0.070 | 0.030 | 0.048 | 0.055 |  |
| PD falling to VOUT within 0.5 LSB of its reset level (us) | 0.058 | 0.117 | 0.041 | 0.069 | 0.043 |  |
| PD falling to NB within 1 % of its awake level (us) | 1.61 | 1.43 | 1.62 | 1.86 | 1.33 |  |

The logic's leakage sets the sleep current at every corner, as the design review expected, and the analog share
is the cells, the switches and the bias mirror's output leaking into VDD. The planted fault `x_pullup_awake`, which
leaves X's pull-up out of the schematic and the layout, reads 208 nA at tt and is caught by
`sleep_current`. VOUT comes back to its reset level almost at once on a wake, because the closed reset switch holds
it near VCM while the amplifier has no bias, so the wake time that matters is the bias's: NB needs 1.3 to 1.9 us to
come within 1 % of its awake level, and an evaluation can start after that. logic_spice also holds PD at its end
and reads the logic's current asleep beside the array and the core (20.8 nA at tt).

### Bias-scaled rates

The replica keeps Rz at a fixed multiple of 1/gm2, so the column runs at a lower bias with no change to the circuit:
at IBIAS/4 with its evaluation timing stretched by four, and at IBIAS/2 at 100 kHz, where it reads every count right
at the hold but the settling row holds at the full IBIAS only (Tansum column datasheet, section Bias-scaled rates).
The bench's bias source takes its reference current as a parameter. The lowrate bench runs the count sweep (all ones
written, counts 0 to 16) at IBIAS/4 with every interval of the timing stretched by four (25 kHz: EVAL high 32 us,
ACT 2 us after EVAL rises, the hold 0.4 us before EVAL falls, settling judged 8 us after t0) with one sleep and a
wake evaluation 40 us after PD falls, and the same sweep at IBIAS/2 at the 100 kHz timing. The loop bench repeats
its three loops at IBIAS/2 and IBIAS/4 on the extracted core, the ota bench prints Rz·gm2 at each bias on the
schematic (the extracted core's devices can't be named), and the noise bench repeats its estimate at IBIAS/4. Power
counts the logic at its rate from the same logic-only deck.
In the CI run named under Results (extracted core, array, write driver and mux, Rz·gm2 from the schematic):

| | IBIAS, 100 kHz | IBIAS/2, 100 kHz | IBIAS/4, 25 kHz | limit |
|---|---|---|---|---|
| power at tt, with the logic (uW) | 3.17 | 1.64 | 0.825 | 5, 2 (own), 1 (own) |
| power over the five corners (uW) | 2.77 to 4.53 | 1.42 to 2.78 | 0.709 to 1.87 | |
| the logic's share at tt (uW) | 0.0447 | 0.0437 | 0.0292 | |
| counts read wrong, five corners | 0 | 0 | 0 (with the wake) | 0 |
| INL, worst corner (LSB) | 0.0011 | 0.0010 | 0.0011 | 0.25 |
| settling 2, 2 and 8 us after t0, worst corner (mV) | 0.016 | 0.057, ADC capacitor starting from the previous count | 0.072 | 2 |
| phase margin, ADC load, least (deg) | 77.8 | 80.9 | 83.3 | 55 |
| phase margin, mux and pin, least (deg) | 75.5 | 78.9 | 81.8 | 55 |
| phase margin, reset phase, least (deg) | 66.9 | 70.9 | 74.2 | 55 |
| loop crossover, ADC load, tt (MHz) | 1.63 | 0.88 | 0.46 | |
| Rz·gm2 with MZ1 and MZ2, tt (corners), schematic | 3.94 (3.57 to 4.45) | 4.20 (3.81 to 4.73) | 4.43 (4.04 to 4.98) | |
| Rz·gm2 with MZ1 alone (test mode), tt, schematic | 9.66 | 10.29 | 10.86 | |
| output noise estimate, tt (uV rms) | 386 | | 407 | |
| PD falling to NB within 1 %, five corners (us) | 1.33 to 1.86 | | 2.64 to 5.37 | |

Rz·gm2 rises by about 6 % for each halving of the bias, because the devices sit deeper in weak inversion, and the
three phase margins rise with it. At ff_hot the logic's leakage alone is 0.87 uW, so the quarter-bias
point draws 1.87 uW there, over the 1 uW that holds at tt.

## Benches

Every transistor bench is a plain ngspice deck in `benches/`, run by `signoff` at the five locked corners (tt,
ss_cold, ff_hot, sf_hot, fs_cold). The column, testmode, powerdown, lowrate, model, logic and flow benches are commands. Figures are printed
under the names that the rows of `signoff/column.toml` use.

| bench | what it runs | CPU a corner |
|---|---|---|
| column | whole column with column_ctrl in Icarus, from a supply ramp: writes a pattern, reads it back one row at a time, writes all ones, reads counts 0 to 16 in a shuffled row order, and repeats count 16 with ACT released 0.2 us after EVAL; beside it, the logic_spice deck: column_ctrl's routed netlist as transistors (1374) with the write driver, the array, the core and the mux, each value written into rows 0 and 15 and read back (row `logic_weights`), two evaluation cycles with CLK idle for the logic's supply current, then PD held | 735 to 800 s (two processes) |
| testmode | column_ctrl in Icarus, from a supply ramp: the sequencer's whole test run with the tester playing TEST, EVAL, CLK and ACT, read at TPIN; beside it, a deck of counts 0 to 16 in normal mode with every cell powered up holding one, the references of the test run | 427 to 499 s (two processes) |
| powerdown | column_ctrl in Icarus, from a supply ramp: a pattern written and read, PD raised during an evaluation, asleep idle and with EVAL and ACT running, the wake, the pattern read back and count 16; beside it, column_ctrl alone as transistors (`logic_modes.sp`) for the logic's current asleep and at 100 kHz and 25 kHz | 214 to 275 s (two processes) |
| lowrate | the count sweep at IBIAS/4 and 25 kHz with a sleep and a wake, and at IBIAS/2 and 100 kHz, each with column_ctrl in Icarus, beside the logic-only deck for the logic's power at each rate | 420 to 465 s (three processes) |
| model | block runs of core and rows at IBIAS and IBIAS/4 (gain, offset, settling, slew, reset return), the mux levels and .noise, then the model in Icarus and a transistor run of counts 0 to 16, the injection unit and a sleep and wake at each bias | 166 to 219 s (six processes) |
| tpin_step | a count-16 step in test mode, read at TPIN 2 us after t0 (row `test_settling`) | 11 s |
| mismatch | core and rows with mismatch on every device and unit capacitor, counts 0, 8 and 16, 30 seeds a corner | 9 s a seed |
| ota | open-loop gain in a DC servo with the ADC load, GBW, and Rz·gm2 at IBIAS, IBIAS/2 and IBIAS/4 | 2.4 s |
| loop | Middlebrook loop gain with the ADC load, with the mux and pin load, and in the reset phase, at IBIAS, IBIAS/2 and IBIAS/4 | 6.6 s |
| noise | .noise in evaluation and in reset, and kT/C on Cf, added in quadrature, at IBIAS and IBIAS/4 | 3.7 s |
| logic (once) | the self-checking testbench of column_ctrl inside the model, with PD's cases, and the reset test, in Icarus | a few s |
| flow (once) | column_ctrl through the OpenROAD flow, slow and fast corners, on the macro's floorplan | about 90 s (wall) |
| array (rows.toml) | the extracted array alone, COL held at VCM through a charge meter: each row written to zero and its ACT pulsed, then to one and pulsed, then the injection unit; the charge of each edge, in LSB of the mean unit | about 130 s (wall) |
| own (core, rows, write_driver, test_mux, macro) | the project's KLayout scripts for LU.b and the wide-line spacing rules on each drawn block and on the macro | a few s, once |
| write_flip (write_driver.toml) | the extracted write driver on the extracted array: row 0, the farthest, written to zero, one and zero with the inputs timed as column_ctrl times them, from WL rising to the cell's nodes crossing | 81 s (wall, in CI, ss_cold only) |
| mux_error (test_mux.toml) | the extracted mux with 2 pF on TPIN, stepped through NB, VOUT, VCM and VRZ as the sequencer steps it, VOUT at five levels from 0.31 to 0.75 V, TPIN read at the end of each step against the selected input | 77 s (wall, in CI) |
| macro (macro.toml) | the extracted macro with column_ctrl as transistors (KLU solver, steps of at most 20 ns), from a supply ramp: count 0 with every cell powered up holding zero, each row's ACT line raised in turn 0.45 us apart, all ones written through the logic, and count 16 | 868 to 960 s (wall, in CI beside the other configurations); about 330 s at tt run alone |
| row, mux (crossings.toml) | a 6T row written and held through ACT edges; the test mux stepped through its inputs into the pin | about 40 s, 10 s (wall) |

The CPU times of the commands (column, testmode, powerdown, lowrate, model) are their own `cpu_s` figure, the
user and system time of every simulator run that the command waited for, at the five corners of the CI run named
under Results. Those of the decks are single timed runs at tt outside CI (`time signoff sim signoff/column.toml
BENCH --corner tt`, user time, which includes signoff's own start-up). The column configuration's benches take about
10,000 CPU-seconds in all, so its sign-off is bound by the 8 cores; the mismatch seeds, the column and testmode
benches and the lowrate bench take most of it.

### Mixed-signal benches

The column, testmode, powerdown and lowrate benches simulate every analog block as transistors (the core and the
array from their extractions) and run
column_ctrl's gate-level netlist (`build/logic/column_ctrl.v` with the kit's cell Verilog, compiled by `make` into
`build/logic/column_ctrl_cosim.vvp`) in Icarus through d_cosim. `benches/column_ctrl_cosim.sp` stands in for the
subcircuit column_ctrl: adc_bridge reads each input at half the supply, the wrapper `benches/column_ctrl_cosim.sv`
hands one input vector and two output vectors to the netlist (ngspice's bridge to Icarus keeps 32 bits of a port,
so SLEEP and SLEEPB have a vector of their own, note "Co-simulation hung with 34 outputs in one vector"), and
dac_bridge drives each output at the corner's supply into a kit buffer, so the analog side sees a real gate's drive
and edges. The buffers draw from a supply of their own, VDD_COSIM, which ramps with VDD. `make rtl-test` checks the
wrapper against the RTL over 60,000 random steps with PD among the inputs, output by output in the SPICE port order. Icarus runs the cells without timing, so the wordline and the write
registers change at the same instant in these benches. The real gates' order and drive are shown by the logic_spice
deck inside the column command, which keeps the routed netlist's SPICE subcircuit as transistors and writes and
reads both values in rows 0 and 15 of the extracted array at every corner (row `logic_weights`), then holds PD with
every input idle. Its bench drivers stand on a supply that is up from t = 0, and it runs at the configuration's
relative tolerance of 1e-4 with a charge tolerance of 1e-16 C, without which it stopped in the supply ramp at
ss_cold (note "logic_spice stopped in the ramp with the whole array").

Icarus draws nothing from VDD, so the column's power counts the logic from its transistors. The column command runs
the logic_spice deck beside the column deck, at the same corner, and adds the logic's average supply current over
its last two evaluation cycles, which have CLK idle and EVAL at 100 kHz as in the column bench's count sweep, times
VDD. In the CI run above that was 0.037 uW at tt, 0.014 uW at ss_cold, 0.157 uW at sf_hot and 0.745 uW at ff_hot,
where the cells' leakage dominates.

The long benches start from a 0.2 us ramp of VDD, VCM, the bench supplies and IBIAS together, as the chip powers
up. 0.3 V on one side of each cell at t = 0, with the supplies still at zero, decides its power-up state, drawn from
a fixed seed where the bench writes its weights and one where it reads them (the normal-mode deck of the testmode
bench, the mismatch bench and the model's transistor runs); no node is held through an operating point. The
logic-only deck of the powerdown and lowrate benches, which measures steady currents only, starts from its
operating point with RST_N low. IBIAS comes from a PMOS mirror (`benches/bias_source.sp`) whose reference leg sits
on a supply of its own and whose reference current is a parameter (250 nA, or 125 and 62.5 nA in the lowrate and
model benches), so IBIAS can never rise above VDD, and VCM comes through 10 kOhm. VCM,
IBIAS and the mirror's gate line carry 1 pF of decoupling each. The ADC's sampling switch closes at t0 onto the
previous evaluation's sample and opens 0.1 us before EVAL falls, and ACT falls 0.5 us after EVAL, so the held value
never sees the release of the reset switch or of the plates.

Every transient bench sets gmin to 1e-15 and uses no rshunt (`benches/transient.inc`). A conductance to ground on
the column line or on the inner node of any cap_cmim on it leaks charge out of the virtual ground: the column bench
once carried 1 TOhm on every node, which ramped VOUT by 0.16 mV/us and made up nearly all of its settling figure
(note "VOUT drift from a simulator leak on the column line"). The column bench prints the drift at count 0 as a
row of its own, so a leak of the simulator or of the circuit shows as a figure. The long benches also loosen
Newton's voltage tolerance to 10 uV (`benches/long_transient.inc`) and limit the time step to 200 ns, except the
macro's deck, which limits it to 20 ns.

The kit's sg13_lv_nmos and sg13_lv_pmos subcircuits compute junction areas and perimeters from w and ng when as and
ad are left at zero, and the extraction gives them for the core and the array, so every transistor is simulated
with its junctions, and likewise for the write driver and the test mux. In the column's benches the logic is the
flow's netlist from the kit's cell netlists, without the routed wiring, which only the macro's bench carries.
The loads outside the macro are estimated wire loads (cparasitic) in the bench fixtures: 200 um of VOUT to the ADC
and 500 um of the shared IBIAS line. The macro's own subcircuits hold devices only, as LVS needs.
