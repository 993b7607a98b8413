# Crossing corners

The five locked corners pair slow with cold and fast with hot, so they leave out some points that the
specification's ranges (1.08 to 1.32 V, 0 to 70 C) allow. We run each block's shortest bench at those crossings
in a configuration of its own, signoff/crossings.toml. Every figure below comes from the schematic, with no layout
extracted.

## Corners

Each core crossing moves one axis of a locked corner, so a figure that moves can be traced to that axis. The
passives are flipped at the supply and temperature of the corner that they flip rather than at 1.2 V and 27 C,
because that keeps the transistors at their worst headroom. The design has no bipolar device, and hbt stays with
the MOS process.

| corner | process | VDD (V) | temperature (C) | res, cap | moved from |
|---|---|---|---|---|---|
| ss_hot | ss | 1.08 | 70 | wcs | ss_cold, temperature |
| ss_cold_high | ss | 1.32 | 0 | wcs | ss_cold, supply |
| ff_hot_low | ff | 1.08 | 70 | bcs | ff_hot, supply |
| ss_cold_bcs | ss | 1.08 | 0 | bcs | ss_cold, passives |
| ff_hot_wcs | ff | 1.32 | 70 | wcs | ff_hot, passives |
| sf and fs | sf, fs | 1.08 and 1.32 | 0 and 70 | typical | all eight combinations, for the 6T row |

The eight skewed corners are named by process, temperature and supply (sf_cold_low is sf at 0 C and 1.08 V).

## Benches

The ota, loop and noise decks are the column's own and run at the five core crossings. Two short decks were
written for the crossings, and both run their figures through benches/crossings_figures.py.

- **row** writes a 0, a 1 and a 0 into one cim_row through the write_driver, with the other 15 rows on the
  bitlines and the column line. WL, PRE_N, WEN and DIN come from kit buffers with column_ctrl's timing (one write a
  microsecond, WL high for 0.5 us, the registers moving 0.15 ns after WL falls). After each of the last two
  writes ACT pulses twice for 1 us. The column line is held by VCM through 10 kOhm and a capacitor the size of
  Cf. Each cell is read 0.2 us after every WL fall and every ACT edge. The schematic rows carry no wiring, so the
  deck adds the estimated loads of the bitlines, the column line and the row's WL and ACT. It runs at the eight sf
  and fs corners.
- **mux** puts the schematic core in test mode with 16 units on its column line, lifted by one kit buffer, so
  VOUT reaches count 16. TPIN carries the 2 pF pin load. The mux stays on VOUT through the evaluation and steps
  at the ADC's hold instant (t0 + 7.4 us), then to VCM, VRZ and NB and back to VOUT in reset, 3 us each. Each
  step is read 10 ns before the next. IBIAS comes from the PMOS mirror of the bias source and VCM ramps with the
  supply. The bench takes about 4 s, so it runs at all 13 crossings.

The project's rows on these benches:

| row | figure | limit | source of the limit |
|---|---|---|---|
| dc_gain | ota.gain_db | at least 60 dB | specification |
| phase_margin_adc_schematic, phase_margin_pin_schematic, phase_margin_reset | loop.pm_*_deg | at least 55 deg | specification, and the project's reset-phase row |
| noise_estimate | noise.output_uv | reported only | specification |
| row_write | row.write_errors | 0 | writes not held once WL has fallen |
| row_hold | row.hold_errors | 0 | stored values lost after an ACT edge |
| row_plate | row.plate_error_lsb | at most 0.05 LSB | the architecture's INL budget for leakage and charge injection |
| row_hold_disturb | row.hold_disturb_mv | reported only | largest move of Q or QB away from its rail while holding |
| mux_error | mux.worst_error_lsb | at most 0.5 LSB | specification's test-mode row, which the mux alone must meet |
| mux_settling | mux.settle_us | at most 2 us | 2 mV band, as the specification's settling row |

The plate error counts in LSB because one unit whose plate misses VDD by a volt moves the output by 1/VDD of a
count. The mux also prints the follower shifts (TPIN against VRZ and NB) and the largest move of VRZ or NB within
0.5 us of a step.

## Results

Run: `signoff run signoff/crossings.toml` within `.ci/run` on a clean clone, 2026-12-26 (commit 036abc8), verdict
`SIGNOFF PASS`, schematic core and rows, the row and mux benches with gmin at 1e-15, the row bench with the rows'
estimated wiring in the deck. The spec check took 70 s beside the other configurations. Every row is met at every
crossing where it binds.

Core crossings:

| corner | DC gain (dB) | PM, ADC load (deg) | PM, pin load (deg) | PM, reset (deg) | noise (uV) | mux error (LSB) | mux settling (us) |
|---|---|---|---|---|---|---|---|
| ss_hot | 64.54 | 85.15 | 84.41 | 74.68 | 406.0 | 7.0e-07 | 0.23 |
| ff_hot_low | 66.54 | 80.45 | 78.59 | 70.09 | 433.9 | 8.5e-07 | 0.41 |
| ss_cold_high | 70.18 | 84.14 | 82.95 | 71.78 | 367.2 | 3.3e-07 | 0.70 |
| ss_cold_bcs | 67.45 | 84.67 | 81.33 | 66.91 | 399.2 | 3.9e-07 | 0.45 |
| ff_hot_wcs | 69.75 | 80.72 | 79.20 | 72.43 | 393.2 | 2.1e-06 | 0.58 |

Row crossings:

| corner | write errors | hold errors | plate error (LSB) | hold disturb (mV) | mux error (LSB) | mux settling (us) |
|---|---|---|---|---|---|---|
| sf_cold_low | 0 | 0 | 4.6e-08 | 15.4 | 5.3e-07 | 0.23 |
| sf_cold_high | 0 | 0 | 3.9e-08 | 22.1 | 4.1e-07 | 0.37 |
| sf_hot_low | 0 | 0 | 1.0e-06 | 15.4 | 6.4e-07 | 0.37 |
| sf_hot_high | 0 | 0 | 7.7e-07 | 23.8 | 8.3e-07 | 0.51 |
| fs_cold_low | 0 | 0 | 5.6e-08 | 18.8 | 3.1e-07 | 0.18 |
| fs_cold_high | 0 | 0 | 4.7e-08 | 25.4 | 7.1e-07 | 0.39 |
| fs_hot_low | 0 | 0 | 1.6e-06 | 21.1 | 6.8e-07 | 0.33 |
| fs_hot_high | 0 | 0 | 1.2e-06 | 27.5 | 1.1e-06 | 0.49 |

## Observations

The follower shifts, VRZ kicks and hold-disturb details below were read from an earlier pass of the same benches, one
corner at a time on the same day, before the benches' bias source gained its decoupling capacitors.

- The least margin is the reset phase at ss_cold_bcs, 66.9 deg. The same bench at the locked ss_cold gave 71.3 deg
  (`signoff sim signoff/column.toml loop --corner ss_cold`, same day, schematic), so flipping the passives to bcs
  costs 4.4 deg and moves the reset loop's crossover from 3.0 to 3.5 MHz.
- The lowest DC gain is 64.5 dB at ss_hot.
- The slowest mux step is the return from the NB follower to VOUT at ss_cold_high (0.70 us), where the OTA in
  reset takes back the 2 pF that sat at about 0.89 V.
- The TPIN error is under 2e-5 LSB everywhere, so the mux adds nothing measurable to the test-mode row. VOUT read
  0.390 V at count 16 at 1.08 V and 0.310 V at 1.32 V, as the architecture expects.
- The follower shifts span 353 to 537 mV (VRZ) and 392 to 551 mV (NB). The highest level at TPIN is 1.10 V at
  ff_hot_wcs (VRZ follower, 1.32 V supply), which leaves 0.22 V of headroom, the least of any corner.
- A step onto or off the VRZ follower kicks VRZ by up to 35 mV (ff_hot_wcs). Apart from the VCM step, which also
  sees RST close and ACT fall, VRZ and NB are back within 1 mV of their level before a step within 125 ns, and no
  step leaves a lasting shift.
- The hold disturb peaks at the ACT falling edge, 15 to 28 mV with a stored one and 7 to 11 mV with a stored zero,
  and is largest at 1.32 V.
