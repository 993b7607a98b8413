# Tansum column datasheet

Tansum is a charge-domain compute-in-memory column for IHP SG13G2. It stores 16 binary weights in 6T cells and
returns the dot product of those weights with 16 activation bits as an analog level for the chip's shared ADC.
Each row whose weight and activation are both one lifts the bottom plate of one cap_cmim unit from 0 V to VDD,
and a two-stage Miller charge amplifier with a feedback capacitor of 47 units and its wiring turns that charge into
a step of VDD/48 per count at VOUT. At 1.2 V the output falls from 0.75 V at count 0 to 0.35 V at count 16.

The amplifier's nulling resistor is an sg13_lv_pmos in triode whose gate comes from a replica of the second stage,
so Rz follows 1/gm2 and the compensation zero stays on the second pole at every corner. A test mode lets a
production tester write known weights, fire a test-injection unit and read the output and the bias nodes at a
tester pin, with no classifier running. PD puts the column to sleep between classifier frames with its weights
kept, and because the replica holds Rz·gm2 at any bias, the column also runs at IBIAS/2 at 100 kHz, with every count
read right at the hold but not settled to 2 mV by t0 + 2 us at every corner, and at IBIAS/4 at 25 kHz for a quarter
of the power.

## Ports

| port | direction | level | function |
|---|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V | |
| IBIAS | input | 250 nA into the column (125 or 62.5 nA at the scaled rates) | bias reference, from the chip's bias generator |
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
| PD | input | logic, high asleep | power-down: amplifier, replica and bias branch off, VOUT parked at VCM, weights kept |

## Timing

One evaluation takes 10 us. EVAL is high for 8 us and the activations arrive 0.5 us after it rises (t0).

| event | time | note |
|---|---|---|
| EVAL rises | 0 | the reset switch across Cf opens at once |
| ACT[15:0] valid (t0) | 0.5 us | plates of active rows rise, VOUT steps down |
| VOUT settled to 2 mV | t0 + 2 us | |
| ADC tracks | t0 to 7.9 us | the 1 pF capacitor must be on VOUT from t0 until it holds; a window that opens late fails, because the amplifier must then slew the capacitor from its previous sample |
| ADC holds | 7.9 us | 0.1 us before EVAL falls |
| EVAL falls | 8.0 us | the reset switch closes a gate delay later |
| ACT[15:0] fall | 8.5 us | never before the ADC has held |
| weight writes | EVAL low | one row per rising CLK edge, the wordline in the low half of the cycle |

The ADC must hold before EVAL falls. When the reset switch closes it shares the column line's charge with VOUT,
which moves VOUT by about 1.7 LSB at count 16, and the fall of ACT steps VOUT by up to 2.4 LSB. A write takes the
address and data at the rising CLK edge (the benches present them 50 ns before it) and drives the wordline
while CLK is low. The chip's logic launches EVAL 1 to 5 ns after a rising CLK edge. RST_N must be released, and
TEST changed, while EVAL is low and at least one CLK cycle away from EVAL's edges, because the flow does not check
their removal against EVAL.

### Power-down

| event | behaviour |
|---|---|
| PD rises while EVAL is low | asleep at once: the reset switch closes, VOUT is parked at VCM, the bias branch and the amplifier are off |
| PD rises while EVAL is high | the evaluation in progress finishes, and the column sleeps when EVAL falls, after the ADC has held |
| asleep | every wordline low and writes ignored, the reset switch closed whatever EVAL does, an evaluation reads VCM |
| PD falls | awake at once; NB is back within 1 % after 1.3 to 1.9 us at IBIAS and 2.6 to 5.4 us at IBIAS/4 (five corners) |
| first evaluation after PD falls | EVAL may rise once NB is back; characterised with EVAL rising 10 us after PD falls at 100 kHz and 40 us after at 25 kHz |
| TEST high | PD is ignored, because the tester owns the column |

The wake figures come from the powerdown and lowrate benches on the extracted core and array in the CI run named
under Characteristics. VOUT itself moves by less than 0.5 LSB on a wake (back within 0.12 us at every corner), because the closed
reset switch holds it near VCM while the amplifier has no bias, so EVAL must wait for the bias instead. The
real-number model loses an evaluation whose t0 comes before its wake time; on the transistors only the 10 us and
40 us gaps above were run.

### Bias-scaled rates

With IBIAS at 125 nA the column keeps the 100 kHz evaluation rate and reads every count right at the hold, but VOUT
fails the 2 mV settling band at t0 + 2 us at some corners of the supply and temperature range, so the
specification's settling row holds at the full IBIAS only. With IBIAS at 62.5 nA every interval is stretched by four:
a 40 us cycle (25 kHz), EVAL high for 32 us, ACT valid 2 us after EVAL rises until 2 us after it falls, the ADC
tracking from t0 and holding 0.4 us before EVAL falls, and VOUT settled to 2 mV 8 us after t0.

## Operating conditions

| quantity | min | typ | max | unit |
|---|---|---|---|---|
| VDD | 1.08 | 1.2 | 1.32 | V |
| temperature | 0 | 27 | 70 | C |
| IBIAS | 62.5 | 250 | 250 | nA |
| VCM | | 0.75 | | V |
| ADC sample load | | 1 | | pF |
| TPIN load | | 2 | | pF |
| evaluation rate | 25 (IBIAS/4) | 100 | 100 | kHz |

## Characteristics

All figures below come from the CI run of 2026-12-26 on a clean clone (`.ci/run`, commit db35fc8, verdict
`SIGNOFF PASS` for every configuration). "Extracted" means the drawn core (OTA, replica bias, Cf and reset switches),
the drawn row array (16 rows, the injection unit and the column line), the drawn write driver and the drawn test mux
simulated from their extracted netlists, with the control logic as the flow's routed netlist, in Icarus (column,
testmode, powerdown and lowrate benches) or as transistors (the logic_spice deck and the logic-only deck beside the
powerdown and lowrate benches). "Extracted macro" means the whole macro extracted flat, its logic included.
"Schematic" means every block from its schematic.
Noise is an estimate from .noise, because ngspice has no periodic noise analysis.

| parameter | condition | min | typ (tt) | max | limit | unit | source |
|---|---|---|---|---|---|---|---|
| step per count | 1.2 V, 27 C |  | 25.08 |  | 24.5 to 25.5 | mV | extracted |
| step per count | five corners | 22.57 |  | 27.59 |  | mV | extracted |
| VOUT at count 0 | five corners | 0.7509 | 0.7513 | 0.7517 |  | V | extracted |
| INL, counts 0 to 16 | five corners, gain and offset removal |  | 0.0007 | 0.0011 | 0.25 | LSB | extracted |
| settling, 2 us after t0 | five corners, worst count | 0.005 | 0.005 | 0.016 | 2 | mV | extracted |
| VOUT drift from t0 + 2 us to the hold, count 0 | five corners | -0.0028 | -0.0006 | 0.0023 | 0.02 (own) | mV/us | extracted |
| VOUT drift from t0 + 2 us to the hold, count 16 | five corners | -0.0020 | 0.0006 | 0.0028 |  | mV/us | extracted |
| phase margin, ADC load | five corners | 77.8 | 80.9 | 84.9 | 55 | deg | extracted |
| phase margin, mux and pin load | five corners | 75.5 | 79.0 | 81.9 | 55 | deg | extracted |
| phase margin, reset phase | five corners, feedback factor one, pin load | 66.9 | 68.5 | 70.0 | 55 | deg | extracted |
| OTA DC gain | five corners | 66.1 | 68.7 | 71.1 | 60 | dB | schematic |
| output offset, mean and 3 sigma | five corners, 30 samples each | -4.95 |  | 7.67 | 15 | mV | extracted |
| INL under mismatch, counts 0, 8, 16 | five corners, every sample |  |  | 0.014 | 0.25 | LSB | extracted |
| gain error under mismatch, mean and 3 sigma | five corners, 30 samples each | -0.24 |  | 0.92 | 2 | % | extracted |
| closed-loop gain per count against VDD/48 | five corners, nominal devices | 1.002 | 1.003 | 1.004 | 0.98 to 1.02 (own) |  | extracted |
| row unit, charge per VDD step on COL | tt, ss_cold, ff_hot | 5.95 | 6.55 | 7.15 |  | fF | extracted array |
| ACT edge of a row holding zero, charge on COL, array alone | tt, ss_cold, ff_hot, worst row and edge | 0.0018 | 0.0020 | 0.0022 | 0.05 (own) | LSB | extracted array |
| step per count | 1.2 V, 27 C |  | 25.05 |  | 24.5 to 25.5 | mV | extracted macro |
| step per count against VDD/48 | five corners | 0.04 |  | 0.31 |  | % | extracted macro |
| VOUT at count 0 against VCM | five corners | 0.72 | 1.04 | 1.29 | ±15 (own) | mV | extracted macro |
| ACT edge of a row holding zero, charge on COL | five corners, worst of the 16 rows | 0.0034 | 0.0035 | 0.0038 | ±0.05 (own) | LSB | extracted macro |
| the 16 ACT edges together, charge on COL | five corners | 0.051 | 0.054 | 0.060 |  | LSB | extracted macro |
| write driver, WL rising to the farthest cell flipping | ss_cold |  |  | 0.127 | 50 (own) | ns | extracted driver and array |
| TPIN against the selected input, 2 pF | five corners, VOUT at 0.31 to 0.75 V and VCM |  | 7.3e-06 | 3.6e-05 | 12.5 (own) | mV | extracted mux |
| column power | 1.2 V, 27 C, 100 kHz |  | 3.17 |  | 5 | uW | extracted |
| column power | five corners, 100 kHz | 2.77 |  | 4.53 |  | uW | extracted |
| logic's share of the power | five corners, 100 kHz | 0.017 | 0.045 | 0.928 |  | uW | logic as transistors |
| sleep current, 50 to 70 us into power-down, inputs idle | 1.2 V, 27 C | | 22.8 | | 50 (own) | nA | extracted, logic as transistors |
| sleep current, analog share | 1.2 V, 27 C | | 2.42 | | 10 (own) | nA | extracted |
| sleep current, logic share | 1.2 V, 27 C | | 20.4 | | | nA | logic as transistors |
| sleep current | five corners | 1.65 | | 731 | | nA | extracted, logic as transistors |
| sleep current, analog share | five corners | 0.157 | | 88.6 | | nA | extracted |
| sleep current, logic share | five corners | 1.49 | | 643 | | nA | logic as transistors |
| VOUT against VCM while asleep | five corners, idle and with ACT running | -0.062 | | -0.001 | ±2 (own) | mV | extracted |
| wake evaluation against the same count before PD | five corners, EVAL 10 us after PD falls | -8.1e-05 | | 1.8e-04 | ±0.5 (own) | LSB | extracted |
| column power, IBIAS/2 at 100 kHz | 1.2 V, 27 C | | 1.64 | | 2 (own) | uW | extracted |
| column power, IBIAS/4 at 25 kHz | 1.2 V, 27 C | | 0.82 | | 1 (own) | uW | extracted |
| output noise (estimate) | five corners | 364 | 386 | 427 |  | uV rms | extracted |
| ACT released 0.2 us after EVAL | five corners, held count 16 | -0.0016 | -0.0003 | 0.0021 | 2.5 | mV | extracted |
| test mode against normal mode | five corners, worst count |  | 0.054 | 0.059 | 0.5 | LSB | extracted |
| injection step at TPIN | five corners | 0.999 | 1.001 | 1.002 | 0.75 to 1.25 | LSB | extracted |
| recovery after the mux steps | five corners |  | 0.011 | 0.015 | 0.5 | LSB | extracted |
| TPIN settling, count 16, test mode | five corners | 0.03 | 0.11 | 0.36 | 2 | mV | extracted |
| model against transistors at the hold | five corners, counts 0 to 16, IBIAS and IBIAS/4 |  | 0.082 | 0.121 | 3 | mV | model and extracted |

The step per count follows VDD/48 (22.5 mV at 1.08 V, 27.5 mV at 1.32 V). The column is simulated from a supply
ramp with its cells in seeded power-up states, and the weights are written through the write port. VOUT holds
still from the settling instant to the hold: at count 0, where nothing should move it, its drift is under 0.004
mV/us at every corner, about 1 pA into the column line. Column power counts VDD's average current over whole
evaluation cycles, the charge taken from the ACT lines and the logic's own supply current, which rises from
0.045 uW at tt to 0.93 uW at ff_hot (1.32 V, 70 C).

The gain is set by the drawn units. The column line over each row unit adds about 0.22 fF between COL and the
unit's plate, so a drawn row unit moves 6.55 fF times VDD at tt against 6.32 fF for the kit's bare unit, and Cf is
47 units with its wiring, fitted to it. The 16 row units lie within 0.17 % of each other in the extraction, and an
ACT edge of a row holding zero moves at most 0.0022 LSB in the array alone and 0.0038 LSB in the extracted macro, so
the weight alone decides what a row adds.

![held VOUT against count at the five corners](transfer.png)

![INL against count at the five corners](inl.png)

![VOUT at count 16, tt](settling.png)

![loop gain and phase with the ADC load](loop-gain.png)

![output noise density in evaluation](noise.png)

## Power against rate and bias

The column's power follows its bias, because the logic's share is small at every corner but ff_hot. The table
gives each characterised operating point with its margins at the worst of the five corners (the loop and
settling from the extracted core and array, Rz·gm2 from the schematic).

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

![column power at the three operating points, five corners](power.png)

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

The model also takes PD and BIAS_SCALE. While column_ctrl's SLEEP line is high VOUT is parked at VCM, and an
evaluation whose t0 comes while asleep, or less than WAKE after the wake, reads VCM + OFFSET whatever its count,
because the amplifier has no bias yet when the plates move (the transistor benches run only evaluations that start
after the wake). BIAS_SCALE is IBIAS against its nominal 250 nA, from 0.25 to 1 (anything else stops
elaboration). TAU, SLEW, RESET_TAU and WAKE are given at full bias and TAU_QUARTER, SLEW_QUARTER,
RESET_TAU_QUARTER and WAKE_QUARTER at IBIAS/4, and between them the model interpolates each time constant linearly
in 1/BIAS_SCALE and the slew rate linearly in BIAS_SCALE. WAKE is the later of VOUT's return within 0.5 LSB of its
reset level and NB's within 1 % of its awake level, from the transistor run's sleep and wake.

The model bench (`make model`, or `signoff sim signoff/column.toml model --corner C`) takes the parameters from
block runs of the extracted core and row array at the same corner, at IBIAS with the 100 kHz timing and at IBIAS/4
with the 25 kHz timing, and compares one count sweep at each bias with the transistor column. In the CI run above
they were:

| parameter | tt | ss_cold | ff_hot | sf_hot | fs_cold | unit |
|---|---|---|---|---|---|---|
| GAIN | 1.0034 | 1.0046 | 1.0020 | 1.0032 | 1.0036 |  |
| OFFSET | 1.32 | 0.97 | 1.72 | 1.18 | 1.42 | mV |
| TAU | 48.5 | 56.9 | 44.6 | 58.5 | 41.7 | ns |
| SLEW | 0.855 | 0.903 | 0.951 | 0.857 | 0.852 | V/us |
| RESET_TAU | 194 | 196 | 191 | 177 | 211 | ns |
| WAKE | 1.61 | 1.45 | 1.66 | 1.86 | 1.34 | us |
| TAU_QUARTER | 204 | 237 | 201 | 258 | 178 | ns |
| SLEW_QUARTER | 0.217 | 0.209 | 0.243 | 0.219 | 0.214 | V/us |
| RESET_TAU_QUARTER | 743 | 746 | 719 | 672 | 808 | ns |
| WAKE_QUARTER | 4.09 | 4.04 | 3.42 | 5.34 | 2.56 | us |
| NOISE_RMS | 386 | 364 | 428 | 410 | 368 | uV |
| worst error at the hold, IBIAS | 0.036 | 0.025 | 0.041 | 0.052 | 0.022 | mV |
| worst error at the hold, IBIAS/4 | 0.075 | 0.080 | 0.084 | 0.117 | 0.101 | mV |

The module's defaults are the typical figures.

The model reproduces the held output, not the waveform. It leaves out the kick at t0 (tens of millivolts for a few
nanoseconds), the undershoot of a full-scale step, the step when the reset switch closes and the disturbance when
ACT is released, so a simulation must read VOUT at the ADC's hold instant.

## Control logic

column_ctrl is placed and routed by the kit's OpenROAD flow (`make flow`) at the slow and fast Liberty corners with
a 5% derate, on a die of 67.2 um square with a power grid of Metal1 followpins and Metal4 straps and no ring. The
flow's final netlist is the logic of every bench and of the macro: its SPICE subcircuit for LVS and the transistor
benches, and its gate netlist in Icarus for the co-simulated ones. Synthesis uses the smallest drive of each cell
apart from the clock buffers, since at 1 MHz no path needs more and the logic's leakage sets the sleep current.

| figure | value |
|---|---|
| worst setup slack, slow and fast corners, 5% derate | 488.99 ns |
| worst hold slack | 0.129 ns |
| router DRC violations and unrouted nets | 0 |
| cells (the flow's final netlist) | 175, 1374 transistors |

The power-down latch is the kit's sg13g2_dllrq_1, placed by name: open while EVAL is low, D = PD and not TEST,
cleared by RST_N. SLEEP is its output AND PD AND not TEST, so PD falling or TEST rising wakes the column without
waiting for the latch. PD is a false path in the flow's constraints, and so is TEST through the open latch, since
TEST moves only in the long reset phases. The latch's own paths are timed.

The routed netlist as transistors writes both values into rows 0 and 15 of the extracted array and reads them
back at every corner with no error (the logic_spice deck of the column bench, CI run above), and then holds PD. A self-checking testbench runs column_ctrl inside the model through
normal writes and evaluations, the whole test sequence and power-down, checking the mux select, TPIN, the
thermometer code, both clears, TDONE, the write port's return, VOUT parked asleep, writes ignored asleep, PD rising
during an evaluation, evaluations before and after the wake time, and PD ignored in test mode (no failure in the CI
run). A reset test in Icarus
finds no unknown output after reset.

## Layout

![core layout](core-layout.png)

The core (OTA, replica bias, Cf array and reset switches) is drawn by layout/core.py, 2903 um2.

![the bottom of the row array: the lower dummy and rows 0 to 2](row-array-layout.png)

The 16 rows, the injection unit and the column line are drawn as one cell by layout/rows.py, 10.2 x 83.6 um
(852.7 um2), at a row pitch of 4.4 um with a dummy unit below row 0 and above the injection unit. The column line
runs on TopMetal2 over the units and leaves at the array's bottom edge. WL enters at the left edge, each ACT line
crosses the cell with a pin at both edges, and BL and BLB leave at the top edge. The write driver (6.71 x 5.76 um)
abuts the array's top edge, and the test mux is a cell of 11.0 x 13.0 um.

![the macro](macro-layout.png)

The whole column is one macro, `cim_column`, 178.2 x 177.6 um (31,648 um2, aspect ratio 1.00), with its LEF
abstract. column_ctrl, routed by the OpenROAD flow on a die of 67.2 um square, the test mux and the core stand in a
row at the bottom, the row array over the core's feedback array and the write driver on top of the bitlines. No pin
sits on the top edge.

| edge | pins | metal |
|---|---|---|
| bottom | CLK, RST_N, EVAL, TEST, WE, WADDR0 to WADDR3, WDATA, PD, TDONE (x = 17.76 to 49.44 um) | Metal2 |
| bottom | TPIN (x = 79.5 um), VOUT, VCM, IBIAS (x = 92.2, 93.2, 94.2 um) | Metal3, Metal4 |
| left and right | ACT0 to ACT15, y = 93.35 um + 4.4 um per row, the same track at both edges | Metal2 |
| left | VDD, VSS straps (y = 9.8 and 11.8 um, and 82.8 and 85.0 um) | Metal5 |

ACT is fed through, so that columns placed side by side share their activation lines. WL stays inside the macro,
because every column has its own decoder.
