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
at any bias, the column also runs at IBIAS/2 and at IBIAS/4 with the evaluation rate scaled down (see Modes).

```
                 ACT[15:0]                         cf_array (47 Cu)
                     |                        +-------||-------+
   WL[15:0]    +-----v-----+                  |                |
 ------------->| row_array |                  +--reset_switch--+
   BL, BLB     | cim_row   |---- COL ---------+                |
 +------------>|  x 16,    |                  |   +-------+    |
 | write_driver| inj_cap   |<-- INJ           +---| - ota |----+---- VOUT --> ADC (1 pF)
 |             +-----------+                    | +     |    |      | park switch to VCM asleep
 | column_ctrl (synthesised logic)          VCM --+-------+    +---- test_mux --> TPIN (2 pF)
 |   WL, PRE_N, WEN, DIN, RST, SEL, INJ,               ^ VRZ, VRZ2
 |   SLEEP, SLEEPB  <-- PD                       rz_bias (replica of the second stage)
 +------------------------------------------
```

## Results

The table is `spec/table.md` of the whole `signoff run signoff/column.toml` made by `.ci/run` on a clean clone on
2026-12-26 (commit 036abc8, 1514 s for all of CI on 8 cores). Every locked row and every row of the project's own is
measured at every corner it binds at, and the verdict is `SIGNOFF PASS`. "Where" names the corner or sample of the
worst value over the corners where the row binds. signoff's status reads "on the schematic" because the write
driver and the test mux are still schematics. The last column names the blocks that the row's bench simulates from
their extracted layouts: every bench that instantiates the core or the row array simulates the netlist extracted
from its layout, and only the ota bench uses the OTA's schematic alone.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | Extracted |
|---|---|---|---|---|---|---|---|---|
| counts 0 to 16 not read within 0.5 LSB of their step, typical | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic | core, array |
| counts 0 to 16 not read within 0.5 LSB of their step | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic | core, array |
| cells whose stored weight differs from the written pattern | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic | core, array |
| output step per count at 1.2 V | at least 24.5, at most 25.5 | 25.087 | mV | tt | 25.087 | 25.087 | met on the schematic | core, array |
| INL over counts 0 to 16 after gain and offset removal, no trim, core extracted | at most 0.25 | 0.0010722 | LSB | fs_cold | 0.00075871 | 0.0010722 | met on the schematic | core, array |
| INL, stretch goal | at most 0.1 | 0.0010722 | LSB | fs_cold | 0.00075871 | 0.0010722 | met on the schematic (stretch) | core, array |
| distance from the final value 2 us after evaluation starts, worst count | at most 2 | 0.021439 | mV | ff_hot | 0.0059049 | 0.021439 | met on the schematic | core, array |
| phase margin of the closed charge amplifier with the ADC sample load | at least 55 | 77.962 | deg | ff_hot | 77.962 | 85.09 | met on the schematic | core |
| phase margin of the closed charge amplifier with the test mux and pin load | at least 55 | 75.697 | deg | ff_hot | 75.697 | 82.152 | met on the schematic | core |
| OTA open-loop DC gain | at least 60 | 66.084 | dB | sf_hot | 66.084 | 71.063 | met on the schematic | schematic |
| output offset at count 0, mean and three sigma under mismatch, before trim, at every corner | at least -15, at most 15 | 7.3333 | mV | ff_hot, 3sigma of 30 samples | -4.6624 | 7.3333 | met on the schematic | core, array |
| column power at 100 kHz evaluation rate | at most 5 | 3.1617 | uW | tt | 3.1617 | 3.1617 | met on the schematic | core, array |
| column power, stretch goal | at most 3.5 | 3.1617 | uW | tt | 3.1617 | 3.1617 | met on the schematic (stretch) | core, array |
| test-mode output against normal-mode output, worst count | at most 0.5 | 0.045888 | LSB | ff_hot | 0.036673 | 0.045888 | met on the schematic | core, array |
| output noise, an estimate from .noise; no periodic noise analysis exists in ngspice | no limit | 385.79 | uV | tt | 363.81 | 427.52 | measured on the schematic (stretch) | core |
| real-number model against the transistors' output, worst count | at most 3 | 0.051106 | mV | sf_hot | 0.021254 | 0.051106 | met on the schematic | core, array |
| failed checks of the self-checking bench around the model | at most 0 | 0 |  | tt | 0 | 0 | met |  |
| unknown outputs after reset | at most 0 | 0 |  | tt | 0 | 0 | met |  |
| worst setup slack of the routed logic, slow and fast corners | at least 0 | 489.05 | ns | tt | 489.05 | 489.05 | met |  |
| worst hold slack of the routed logic, slow and fast corners | at least 0 | 0.1112 | ns | tt | 0.1112 | 0.1112 | met |  |
| router DRC violations and unrouted nets | at most 0 | 0 |  | tt | 0 | 0 | met |  |
| phase margin in the reset phase, feedback factor one, mux and pin load | at least 55 | 67.165 | deg | ff_hot | 67.165 | 70.244 | met on the schematic | core |
| VOUT's drift from the settling instant to the hold at count 0, where nothing should move it | at least -0.02, at most 0.02 | -0.003145 | mV/us | ss_cold | -0.003145 | 0.0017918 | met on the schematic | core, array |
| weights written and read back wrong with column_ctrl as transistors, two rows, each value | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic | core, array |
| held count 16 with ACT released 0.2 us after EVAL, against 0.5 us | at least -2.5, at most 2.5 | -0.0040868 | mV | sf_hot | -0.0040868 | -0.00027337 | met on the schematic | core, array |
| INL from counts 0, 8 and 16 under mismatch of every device and unit capacitor, every sample | at most 0.25 | 0.014124 | LSB | sf_hot sample 4 | 0.00029961 | 0.014124 | met on the schematic | core, array |
| gain error against VDD/48 per count under mismatch, mean and three sigma | at least -2, at most 2 | 0.89248 | % | ss_cold, 3sigma of 30 samples | -0.18998 | 0.89248 | met on the schematic | core, array |
| first normal evaluation after test mode against the normal-mode count 16 | at most 0.5 | 0.014535 | LSB | sf_hot | 0.0063733 | 0.014535 | met on the schematic | core, array |
| closed-loop gain per count against VDD/48, from the model's block run of core and rows, nominal devices | at least 0.98, at most 1.02 | 1.0047 |  | ss_cold | 1.0021 | 1.0047 | met on the schematic | core, array |
| injection evaluation at TPIN below the test-mode count 0 | at least 0.75, at most 1.25 | 1.002 | LSB | ss_cold | 0.99862 | 1.002 | met on the schematic | core, array |
| TPIN against VCM and the two bias followers in the mux steps, worst step | at most 12.5 | 8.68e-05 | mV | ff_hot | 3.31e-06 | 8.68e-05 | met on the schematic | core, array |
| holds with TDONE high before the sequence ends, and TDONE low at its end | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic | core, array |
| TPIN in test mode within 2 mV of its final value 2 us after the count-16 step | at most 2 | 0.3548 | mV | ss_cold | 0.0418 | 0.3548 | met on the schematic | core, array |

The column and testmode benches run column_ctrl's gate-level netlist in Icarus through ngspice's d_cosim, with
every analog block as transistors or extraction, from a supply ramp (see Benches). In the same run the count-0
drift of VOUT from the settling instant to the hold (row `drift`) was -0.0031 to +0.0018 mV/us over the five
corners, and the drift at count 16, where the open reset switch holds 0.4 V, was -0.0010 to +0.0040 mV/us, so the
settling figure (0.006 to 0.021 mV) carries no leak. The column power at tt (3.162 uW) is the column bench's analog
supply and ACT lines (3.124 uW) plus the logic's own supply from its transistor run (0.037 uW), see Benches.

The drawn row array alone (`signoff run signoff/rows.toml`, same CI run) passes: the kit's DRC deck with no marker,
LVS, extraction, no marker from the project's own LU.b and wide-line scripts, and the array bench on the extraction
at tt, ss_cold and ff_hot. An ACT edge of a row holding zero puts at most 0.0013 LSB on COL (row `act_coupling`,
limit 0.05 LSB), the unit moves 6.55 fF times VDD at tt (7.15 fF at ss_cold, 5.95 fF at ff_hot, against 6.32 fF
for the schematic unit at tt), the 16 units lie within 0.17 % of each other, and the injection unit moves 0.998 of
a row's unit. The planted layout fault (ACT7 taken across the unit column on TopMetal1 under the column line, with
no shield) reads 0.12 to 0.15 LSB and is caught by `act_coupling`.

The drawn core alone (`signoff run signoff/core.toml`, same CI run) passes: the kit's DRC deck with no marker,
LVS, extraction, a reset-phase margin of 67.2 to 68.8 degrees at tt, ss_cold and ff_hot, no marker from the
project's own LU.b and wide-line scripts, and the planted layout fault (crossed input-pair drains) caught by LVS.
The crossing corners (`signoff/crossings.toml`, schematic) all pass; see `doc/crossings.md`. The three planted
faults of the column (the Rz replica drawn full size, the row unit drawn 2.5 um long in the schematic and the
array's layout, the mux step decoded one evaluation late) are caught by `phase_margin_adc`, `model_gain` (1.24 on
the extracted array) and `logic_bench`. The datasheet is `doc/datasheet.md`.

Later clean-clone CI runs passed again with the same table: commit 940cb7a (documents and the model's default
parameters) in 1402 s, and commit e011f60 (the array bench's stimulus through the shared timeline, and a temporary
folder of its own for each KLayout drawing, note "Two layout builds at once lose the kit's PCells") in 1403 s. A run
of commit c31bc4e between them failed one planted fault's build on that race. CI took 1403 to 1514 s, over the 20
minutes that we aim at. The logic_spice run of the column command now holds the whole extracted array and runs at
a relative tolerance of 1e-5 (note "logic_spice stopped in the ramp with the whole
array"), so the column bench took 10 to 11 minutes a corner, and signoff started the testmode bench only when the
column and mismatch benches had finished, so the two long benches ran one after the other.

The noise figure is an estimate. ngspice has no periodic noise analysis and its devices are silent in a transient,
so the noise bench adds .noise in evaluation, .noise in the reset state (frozen when RST opens) and kT/C on Cf in
quadrature.

## Required tools

The sign-off command `signoff` must be on PATH. It judges every figure against the locked limits in
`signoff/column.limits.toml`, and only a run whose last line reads `SIGNOFF PASS` is signed off. `SIGNOFF OPEN`
means that every failure is listed in `signoff/pending`.

The build also needs ngspice with its d_cosim library for Icarus (`ivlng.so`, installed with ngspice), Yosys (with
read_slang), Icarus Verilog, KLayout, Magic and Netgen (for the drawn core and row array), the OpenROAD flow scripts under `$FLOW_HOME` (for `make flow` and the flow rows), Python 3 with pytest (and
matplotlib for `make datasheet`), and the IHP SG13G2 PDK under `$PDK_ROOT`.

## Use

| command | what it does |
|---|---|
| `make` | synthesises column_ctrl to sg13g2 cells, writes its SPICE netlist and compiles its gate netlist for the co-simulated benches, regenerates the Cf array and the bench stimuli, and draws the core and the row array into `build/gds/core.gds` and `build/gds/row_array.gds` |
| `make column` | runs the whole column at the typical corner, with the extracted core and array and the logic in Icarus, and prints its counts and figures |
| `make unit` | RTL bench in Icarus, the co-simulation wrapper against the RTL, and the unit tests of the measurement scripts and own layout rules |
| `make test` | everything CI runs: build, unit tests, then `signoff run` on every configuration in `signoff/` |
| `make layout-plot` | redraws `doc/core-layout.png` and `doc/row-array-layout.png` from the GDS |
| `make model` | the model bench at the typical corner: block runs, the real-number model in Icarus and the transistor column |
| `make flow` | column_ctrl through the kit's stock OpenROAD flow at the slow and fast corners, with its slack and routing figures |
| `make datasheet` | redraws the datasheet's plots from the last whole sign-off run in `build/signoff/column` |

One bench at one corner runs as `signoff sim signoff/column.toml BENCH --corner tt`.

## Layout of the repository

| folder | contents |
|---|---|
| `spice/` | one hand-written subcircuit per block, the core, the row array and the top level `cim_column`; `cf_array.sp` is written by `cf_array.py` |
| `rtl/` | column_ctrl in SystemVerilog (decoder, write timing, mux decode, test sequencer and power-down latch), its Yosys script and the writer of its SPICE netlist |
| `model/` | the real-number SystemVerilog model of the column and the testbench that the model bench runs |
| `flow/` | the OpenROAD configuration of column_ctrl, its constraints and the script that runs the flow and reads its reports |
| `layout/` | `core.py` and `rows.py`, the klayout.db scripts that draw the core and the row array, `draw.py` with the drawing primitives they share, `plot.py`, and the own rule scripts in `rules/` |
| `benches/` | ngspice decks, the co-simulation stand-in of column_ctrl and its Verilog wrapper, the stimulus generators (`stimulus.py` and `array_bench.py`, which write the `*_stimulus.inc` files), the column and model commands and the measurement scripts |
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
port COL at the bottom edge. ACT and WL enter at the left edge on Metal2, BL and BLB run up on Metal3 to the top
edge, and VDD and VSS are Metal3 straps at the left. Nothing but the units' plates lies under the column line, and
the extraction puts 8 aF between each ACT line and COL (`signoff extract signoff/rows.toml row_array`).

`signoff/rows.toml` runs the kit's DRC deck, LVS and extraction on the array, the project's own LU.b and wide-line
scripts, and the array bench on the extracted array at tt, ss_cold and ff_hot. Every configuration that
instantiates the rows simulates this extraction, except `signoff/crossings.toml`.

## Benches

Every transistor bench is a plain ngspice deck in `benches/`, run by `signoff` at the five locked corners (tt,
ss_cold, ff_hot, sf_hot, fs_cold). The column, model, logic and flow benches are commands. Figures are printed
under the names that the rows of `signoff/column.toml` use.

| bench | what it runs | time at one corner |
|---|---|---|
| column | whole column with column_ctrl in Icarus, from a supply ramp: writes a pattern, reads it back one row at a time, writes all ones, reads counts 0 to 16 in a shuffled row order, and repeats count 16 with ACT released 0.2 us after EVAL; beside it, the logic_spice deck: column_ctrl's synthesised netlist as transistors (1292) with the write driver, the array, the core and the mux, each value written into rows 0 and 15 and read back (row `logic_weights`), and two evaluation cycles with CLK idle for the logic's supply current | 9.9 to 11.3 min (two processes) |
| testmode | column_ctrl in Icarus, from a supply ramp: every weight written to one and counts 0 to 16 in normal mode, then the sequencer's whole test run with the tester playing TEST, EVAL, CLK and ACT, read at TPIN | 7.9 to 8.9 min |
| tpin_step | a count-16 step in test mode, read at TPIN 2 us after t0 (row `test_settling`) | 7 to 9 s |
| mismatch | core and rows with mismatch on every device and unit capacitor, counts 0, 8 and 16, 30 seeds a corner | 8 to 31 s a seed |
| model | block runs of core and rows (gain, offset, settling, reset return), the mux levels and .noise, then the model in Icarus and a transistor run of counts 0 to 16 and the injection unit | 87 to 114 s |
| ota | open-loop gain in a DC servo with the ADC load, and GBW | 3 to 6 s |
| loop | Middlebrook loop gain with the ADC load, with the mux and pin load, and in the reset phase | 7 to 12 s |
| noise | .noise in evaluation and in reset, and kT/C on Cf, added in quadrature | 2 s |
| logic (once) | the self-checking testbench of column_ctrl inside the model and the reset test, in Icarus | 2 s |
| flow (once) | column_ctrl through the stock OpenROAD flow, slow and fast corners | 87 s |
| array (rows.toml) | the extracted array alone, COL held at VCM through a charge meter: each row written to zero and its ACT pulsed, then to one and pulsed, then the injection unit; the charge of each edge, in LSB of the mean unit | 130 to 134 s |
| own (core.toml, rows.toml) | the project's KLayout scripts for LU.b and the wide-line spacing rules on the drawn core and array | a few s, once |
| row, mux (crossings.toml) | a 6T row written and held through ACT edges; the test mux stepped through its inputs into the pin | 36 to 38 s, 10 to 13 s |

The times are wall times of single-threaded ngspice runs in the CI run above, with all four configurations running
at once on the 8-core machine. The column command runs two ngspice processes side by side, so while the column bench
runs there are more processes than cores, and the times then stand above the CPU time of a run alone (the column
command took about 6 minutes at tt in a run of ours with fewer processes beside it). CI took 1514 s in all; the column and testmode benches and the 150
mismatch seeds take most of it.

### Mixed-signal benches

The column and testmode benches simulate every analog block as transistors (the core from its extraction) and run
column_ctrl's gate-level netlist (`build/logic/column_ctrl.v` with the kit's cell Verilog, compiled by `make` into
`build/logic/column_ctrl_cosim.vvp`) in Icarus through d_cosim. `benches/column_ctrl_cosim.sp` stands in for the
subcircuit column_ctrl: adc_bridge reads each input at half the supply, the wrapper `benches/column_ctrl_cosim.sv`
hands one input vector and two output vectors to the netlist (ngspice's bridge to Icarus keeps 32 bits of a port,
so SLEEP and SLEEPB have a vector of their own, note "Co-simulation hung with 34 outputs in one vector"), and
dac_bridge drives each output at the corner's supply into a kit buffer, so the analog side sees a real gate's drive
and edges. The buffers draw from a supply of their own, VDD_COSIM, which ramps with VDD. `make rtl-test` checks the
wrapper against the RTL over 60,000 random steps with PD among the inputs, output by output in the SPICE port order. Icarus runs the cells without timing, so the wordline and the write
registers change at the same instant in these benches. The real gates' order and drive are shown by the logic_spice
deck inside the column command, which keeps the synthesised SPICE netlist as transistors and writes and reads both
values in rows 0 and 15 of the extracted array at every corner (row `logic_weights`), then holds PD with every
input idle. Its bench drivers stand on a supply that is up from t = 0 (note "logic_spice stopped in the ramp with
the whole array"), and it runs at the configuration's relative tolerance of 1e-4.

Icarus draws nothing from VDD, so the column's power counts the logic from its transistors. The column command runs
the logic_spice deck beside the column deck, at the same corner, and adds the logic's average supply current over
its last two evaluation cycles, which have CLK idle and EVAL at 100 kHz as in the column bench's count sweep, times
VDD. In the CI run above that was 0.037 uW at tt, 0.014 uW at ss_cold, 0.157 uW at sf_hot and 0.745 uW at ff_hot,
where the cells' leakage dominates.

Both long benches start from a 0.2 us ramp of VDD, VCM, the bench supplies and IBIAS together, as the chip powers
up. 0.3 V on one side of each cell at t = 0, with the supplies still at zero, decides its power-up state, drawn from
a fixed seed; no node is held through an operating point. The testmode bench therefore writes every weight through
the write port before its normal-mode counts. IBIAS comes from a PMOS mirror (`benches/bias_source.sp`) whose
reference leg sits on a supply of its own, so IBIAS can never rise above VDD, and VCM comes through 10 kOhm. VCM,
IBIAS and the mirror's gate line carry 1 pF of decoupling each. The ADC's sampling switch opens 0.1 us before EVAL
falls and ACT falls 0.5 us after EVAL, so the held value never sees the release of the reset switch or of the
plates.

Every transient bench sets gmin to 1e-15 and uses no rshunt (`benches/transient.inc`). A conductance to ground on
the column line or on the inner node of any cap_cmim on it leaks charge out of the virtual ground: the column bench
once carried 1 TOhm on every node, which ramped VOUT by 0.16 mV/us and made up nearly all of its settling figure
(note "VOUT drift from a simulator leak on the column line"). The column bench prints the drift at count 0 as a
row of its own, so a leak of the simulator or of the circuit shows as a figure. The long benches also loosen
Newton's voltage tolerance to 10 uV (`benches/long_transient.inc`) and limit the time step to 200 ns.

The kit's sg13_lv_nmos and sg13_lv_pmos subcircuits compute junction areas and perimeters from w and ng when as and
ad are left at zero, and the extraction gives them for the core and the array, so every transistor is simulated
with its junctions. The write driver, the test mux and the logic are still schematics, and the top level carries
two estimated wire loads (cparasitic): 200 um of VOUT to the ADC and 500 um of the shared IBIAS line.
