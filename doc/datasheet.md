# Tansum column datasheet

Tansum is a charge-domain compute-in-memory column for IHP SG13G2. It stores 16 binary weights in 6T cells and
returns the dot product of those weights with 16 activation bits as an analog level for the chip's shared ADC.
Each row whose weight and activation are both one lifts the bottom plate of one cap_cmim unit from 0 V to VDD,
and a two-stage Miller charge amplifier with a feedback capacitor of 47 units and its wiring turns that charge into
a step of VDD/48 per count at VOUT. At 1.2 V the output falls from 0.75 V at count 0 to 0.35 V at count 16.

The amplifier's nulling resistor is an sg13_lv_pmos in triode whose gate comes from a replica of the second stage,
so Rz follows 1/gm2 and the compensation zero stays on the second pole at every corner. A test mode lets a
production tester write known weights, fire a test-injection unit and read the output and the bias nodes at a
tester pin, with no classifier running.

## Ports

| port | direction | level | function |
|---|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V | |
| IBIAS | input | 250 nA into the column | bias reference, from the chip's bias generator |
| VCM | input | 0.75 V | amplifier reference and count-0 level |
| CLK | input | 1 MHz, logic | write and sequencer clock, idle while EVAL is high |
| EVAL | input | 100 kHz, 8 us high, logic | evaluation window |
| ACT[15:0] | input | logic | activations, valid from t0 to 0.5 us after EVAL falls |
| RST_N | input | logic, low active | logic reset |
| WADDR[3:0], WDATA, WE | input | logic | weight write, one row per CLK while EVAL is low |
| TEST | input | logic | test mode |
| VOUT | output | 0.31 to 0.75 V | to the ADC, 1 pF sample load |
| TPIN | output | analog | tester pin through the test mux, 2 pF |
| TDONE | output | logic | test sequence finished |

## Timing

One evaluation takes 10 us. EVAL is high for 8 us and the activations arrive 0.5 us after it rises (t0).

| event | time | note |
|---|---|---|
| EVAL rises | 0 | the reset switch across Cf opens at once |
| ACT[15:0] valid (t0) | 0.5 us | plates of active rows rise, VOUT steps down |
| VOUT settled to 2 mV | t0 + 2 us | |
| ADC holds | 7.9 us | 0.1 us before EVAL falls |
| EVAL falls | 8.0 us | the reset switch closes a gate delay later |
| ACT[15:0] fall | 8.5 us | never before the ADC has held |
| weight writes | EVAL low | one row per rising CLK edge, the wordline in the low half of the cycle |

The ADC must hold before EVAL falls. When the reset switch closes it shares the column line's charge with VOUT,
which moves VOUT by about 1.7 LSB at count 16, and the fall of ACT steps VOUT by up to 2.4 LSB. A write takes the
address and data at the rising CLK edge (the benches present them 50 ns before it) and drives the wordline
while CLK is low.

## Operating conditions

| quantity | min | typ | max | unit |
|---|---|---|---|---|
| VDD | 1.08 | 1.2 | 1.32 | V |
| temperature | 0 | 27 | 70 | C |
| IBIAS | | 250 | | nA |
| VCM | | 0.75 | | V |
| ADC sample load | | 1 | | pF |
| TPIN load | | 2 | | pF |
| evaluation rate | | 100 | | kHz |

## Characteristics

All figures below come from the CI run of 2026-12-26 on a clean clone (`.ci/run`, commit 036abc8, verdict
`SIGNOFF PASS` for every configuration). "Extracted" means the drawn core (OTA, replica bias, Cf and reset switches)
and the drawn row array (16 rows, the injection unit and the column line) simulated from their extracted netlists,
with the write driver and the test mux as schematics, and the control logic as its gate netlist in Icarus (column
and testmode benches) or as transistors (the logic_spice deck). "Schematic" means every block from its schematic.
Noise is an estimate from .noise, because ngspice has no periodic noise analysis.

| parameter | condition | min | typ (tt) | max | limit | unit | source |
|---|---|---|---|---|---|---|---|
| step per count | 1.2 V, 27 C | | 25.09 | | 24.5 to 25.5 | mV | extracted |
| step per count | five corners | 22.57 | | 27.60 | | mV | extracted |
| VOUT at count 0 | five corners | 0.7509 | 0.7513 | 0.7517 | | V | extracted |
| INL, counts 0 to 16 | five corners, gain and offset removal | | 0.0008 | 0.0011 | 0.25 | LSB | extracted |
| settling, 2 us after t0 | five corners, worst count | 0.006 | 0.006 | 0.021 | 2 | mV | extracted |
| VOUT drift from t0 + 2 us to the hold, count 0 | five corners | -0.0031 | -0.0007 | 0.0018 | 0.02 (own) | mV/us | extracted |
| VOUT drift from t0 + 2 us to the hold, count 16 | five corners | -0.0010 | 0.0009 | 0.0040 | | mV/us | extracted |
| phase margin, ADC load | five corners | 78.0 | 81.1 | 85.1 | 55 | deg | extracted |
| phase margin, mux and pin load | five corners | 75.7 | 79.2 | 82.2 | 55 | deg | extracted |
| phase margin, reset phase | five corners, feedback factor one, pin load | 67.2 | 68.8 | 70.2 | 55 | deg | extracted |
| OTA DC gain | five corners | 66.1 | 68.7 | 71.1 | 60 | dB | schematic |
| output offset, mean and 3 sigma | five corners, 30 samples each | -4.66 | | 7.33 | 15 | mV | extracted |
| INL under mismatch, counts 0, 8, 16 | five corners, every sample | | | 0.014 | 0.25 | LSB | extracted |
| gain error under mismatch, mean and 3 sigma | five corners, 30 samples each | -0.19 | | 0.89 | 2 | % | extracted |
| closed-loop gain per count against VDD/48 | five corners, nominal devices | 1.002 | 1.003 | 1.005 | 0.98 to 1.02 (own) | | extracted |
| row unit, charge per VDD step on COL | tt, ss_cold, ff_hot | 5.95 | 6.55 | 7.15 | | fF | extracted array |
| ACT edge of a row holding zero, charge on COL | tt, ss_cold, ff_hot, worst row and edge | 0.0011 | 0.0012 | 0.0013 | 0.05 (own) | LSB | extracted array |
| column power | 1.2 V, 27 C, 100 kHz | | 3.16 | | 5 | uW | extracted |
| column power | five corners, 100 kHz | 2.77 | | 4.35 | | uW | extracted |
| logic's share of the power | five corners, 100 kHz | 0.014 | 0.037 | 0.745 | | uW | logic as transistors |
| output noise (estimate) | five corners | 364 | 386 | 428 | | uV rms | extracted |
| ACT released 0.2 us after EVAL | five corners, held count 16 | -0.0041 | -0.0018 | -0.0003 | 2.5 | mV | extracted |
| test mode against normal mode | five corners, worst count | | 0.041 | 0.046 | 0.5 | LSB | extracted |
| injection step at TPIN | five corners | 0.999 | 1.001 | 1.002 | 0.75 to 1.25 | LSB | extracted |
| recovery after the mux steps | five corners | | 0.011 | 0.015 | 0.5 | LSB | extracted |
| TPIN settling, count 16, test mode | five corners | 0.04 | 0.11 | 0.35 | 2 | mV | extracted |
| model against transistors at the hold | five corners, counts 0 to 16 | | 0.034 | 0.051 | 3 | mV | model and extracted |

The step per count follows VDD/48 (22.5 mV at 1.08 V, 27.5 mV at 1.32 V). The column is simulated from a supply
ramp with its cells in seeded power-up states, and the weights are written through the write port. VOUT holds
still from the settling instant to the hold: at count 0, where nothing should move it, its drift is under 0.004
mV/us at every corner, about 1 pA into the column line. Column power counts VDD's average current over whole
evaluation cycles, the charge taken from the ACT lines and the logic's own supply current, which rises from
0.037 uW at tt to 0.75 uW at ff_hot (1.32 V, 70 C).

The gain is set by the drawn units. The column line over each row unit adds about 0.22 fF between COL and the
unit's plate, so a drawn row unit moves 6.55 fF times VDD at tt against 6.32 fF for the kit's bare unit, and Cf is
47 units with its wiring, fitted to it. The 16 row units lie within 0.17 % of each other in the extraction, and an
ACT edge of a row holding zero moves at most 0.0013 LSB, so the weight alone decides what a row adds.

![held VOUT against count at the five corners](transfer.png)

![INL against count at the five corners](inl.png)

![VOUT at count 16, tt](settling.png)

![loop gain and phase with the ADC load](loop-gain.png)

![output noise density in evaluation](noise.png)

## Test mode

With TEST high the test sequencer in column_ctrl takes the write port and counts EVAL's falling edges. The tester
drives only TEST, EVAL, CLK and ACT. After TEST rises it holds EVAL low for 20 CLK cycles, then runs evaluations
with the normal timing and ACT all ones from t0 until 0.5 us after EVAL falls. In the reset phase of each of the
first 16 evaluations it gives two CLK cycles, the first rising edge 0.3 us after EVAL falls. After the recovery
evaluation it holds EVAL low for 20 CLK cycles again.

| evaluation | sequencer | TPIN reads at the hold |
|---|---|---|
| before the first | 16 writes of zero | |
| 0 to 16 | one more row written to one after each evaluation (thermometer code) | count k in evaluation k |
| 17 | mux on VCM, every weight one | VCM |
| 18 | mux on the VRZ follower | VRZ plus the follower shift |
| 19 | mux on the NB follower | NB plus the follower shift |
| 20 (recovery) | mux back on VOUT | count 16 |
| before the next | 16 writes of zero, injection armed | |
| 21 (injection) | INJ = armed AND ACT0 | one LSB below count 0 |
| after | TDONE high, injection disarmed, write port back to the pins | |

The test sequence is the same at every corner. The mux levels below come from the model bench's mux runs
(schematic mux, extracted core) and set the tester's windows.

| reading | tt | range over the five corners | unit |
|---|---|---|---|
| VRZ | 0.457 | 0.213 to 0.737 | V |
| VRZ follower shift | 457 | 363 to 518 | mV |
| NB | 0.281 | 0.214 to 0.338 | V |
| NB follower shift | 480 | 406 to 538 | mV |
| injection step | 1.00 | | LSB |

## Real-number model

model/cim_column_model.sv has the column's ports (IBIAS is left out) and contains the synthesisable column_ctrl,
so a chip simulation runs the real write port, sequencer and mux decode. VDD and VCM are real inputs, and VOUT and
TPIN are real outputs. For a count n, taken from the stored weights, ACT and INJ during EVAL high, it gives

    VOUT = VCM + OFFSET - n * GAIN * VDD / 48 * (1 - settling(t - t0)) + noise

where the settling is a slew at SLEW followed by a single pole of time constant TAU. When EVAL falls the output
returns to VCM + OFFSET with RESET_TAU. TPIN follows the mux (VOUT, VCM, VRZ + VRZ_SHIFT, NB + NB_SHIFT) and is
TPIN_IDLE (0 V) while TEST is low. The noise is one Gaussian draw per evaluation from SEED, of NOISE_RMS, and can
be switched off with NOISE_ON.

The model bench (`make model`, or `signoff sim signoff/column.toml model --corner C`) takes the parameters
from block runs of the extracted core and row array at the same corner. In the CI run above they were:

| parameter | tt | ss_cold | ff_hot | sf_hot | fs_cold | unit |
|---|---|---|---|---|---|---|
| GAIN | 1.0035 | 1.0047 | 1.0021 | 1.0032 | 1.0037 | |
| OFFSET | 1.32 | 0.97 | 1.72 | 1.18 | 1.42 | mV |
| TAU | 48.6 | 57.2 | 44.4 | 58.7 | 41.6 | ns |
| SLEW | 0.857 | 0.906 | 0.961 | 0.859 | 0.860 | V/us |
| RESET_TAU | 194 | 196 | 191 | 177 | 211 | ns |
| NOISE_RMS | 386 | 364 | 428 | 410 | 368 | uV |
| worst error at the hold | 0.034 | 0.025 | 0.045 | 0.051 | 0.021 | mV |

The module's defaults are the typical figures.

The model reproduces the held output, not the waveform. It leaves out the kick at t0 (tens of millivolts for a few
nanoseconds), the undershoot of a full-scale step, the step when the reset switch closes and the disturbance when
ACT is released, so a simulation must read VOUT at the ADC's hold instant.

## Control logic

column_ctrl is synthesised with Yosys to sg13g2 standard cells for the benches, and placed and routed
by the kit's stock OpenROAD flow (`make flow`) at the slow and fast Liberty corners with a 5% derate.

| figure | value |
|---|---|
| worst setup slack, slow and fast corners, 5% derate | 489.05 ns |
| worst hold slack | 0.111 ns |
| router DRC violations and unrouted nets | 0 |
| cells (Yosys, for the benches) | 141, 1292 transistors |

The synthesised netlist as transistors writes both values into rows 0 and 15 of the extracted array and reads them
back at every corner with no error (the logic_spice deck of the column bench, CI run above). A self-checking testbench runs column_ctrl inside the model through
normal writes and evaluations and the whole test sequence, checking the mux select, TPIN, the thermometer code,
both clears, TDONE and the write port's return at every step (no failure in the CI run). A reset test in Icarus
finds no unknown output after reset.

## Layout

![core layout](core-layout.png)

The core (OTA, replica bias, Cf array and reset switches) is drawn by layout/core.py, 2903 um2.

![the bottom of the row array: the lower dummy and rows 0 to 2](row-array-layout.png)

The 16 rows, the injection unit and the column line are drawn as one cell by layout/rows.py, 10.2 x 83.6 um
(852.7 um2), at a row pitch of 4.4 um with a dummy unit below row 0 and above the injection unit. The column line
runs on TopMetal2 over the units and leaves at the array's bottom edge; ACT and WL enter at the left edge, BL and
BLB leave at the top edge. The write driver, the test mux and the control logic are not drawn yet.
