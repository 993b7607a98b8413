Design review
=============

The plan of the column was reviewed four times. The first round, before design work, was done by reading and
hand calculation only. The second round read the first cut's netlists and waveforms and added runs at crossing
corners. The third round read the whole built column (CI on a clean clone, netlists, the extracted core and
waveforms) with trial decks of its own, and then the plan's new parts: mixed-signal benches, the drawn row array and
the power-down and low-rate modes. The fourth round read the mixed-signal column and the rewritten modes before
they were built. The fifth round read the plan for the column drawn as one macro before the macro was built. Each case below failed the plan or the design as it then stood. The table gives
the fix we took and the test or run that now covers it. Where the covering part is not built yet, the case stands in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 22 8 35 35

   * - Failing case
     - Severity
     - Fix
     - Test or run
   * - Test mode moved no charge at t0. The tester held ACT high while the sequencer wrote rows in reset, so count 16
       read as count 0, and the injection unit, clocked in reset, read 0 LSB.
     - high
     - The tester drives ACT with the normal timing in both modes. INJ is the armed bit AND ACT0, so its edge comes
       at t0.
     - testmode bench: the sequencer writes the thermometer code in the reset phases while the tester drives ACT
       with the normal timing, and counts 0 to 16 are read at TPIN (row ``test_mode``). The injection evaluation
       reads one LSB below count 0 (row ``test_injection``).
   * - The ADC hold and the fall of ACT shared one edge. At count 16 the fall puts about 121 fC on the column line and
       moves VOUT by about 2.4 LSB within tens of picoseconds.
     - high
     - ACT falls 0.5 us after EVAL falls, so the ADC holds on a quiet output.
     - column bench drives that order. One extra evaluation at count 16 releases ACT 0.2 us after EVAL, and
       ``column.act_early_shift_mv`` shows the held value unchanged.
   * - The test mux shared 2 pF onto VRZ and NB. VRZ rose to about 0.73 V, MZ turned off and the OTA lost its
       compensation for about 3 us. NB starved the tail and every later tile on the shared bias.
     - medium
     - VRZ and NB reach the mux only through source followers that draw current from the TEST line.
     - testmode bench: the sequencer steps the mux onto VCM, VRZ and NB, each read at TPIN against its follower's
       output (row ``test_mux``), then one evaluation on VOUT must match the normal-mode count 16 (row
       ``test_recovery``).
   * - The offset row bound only at the typical corner, and no row saw the unit capacitors' mismatch, because at
       count 0 no plate moves.
     - medium
     - The offset row lists all five corners. The project adds INL and gain error under mismatch, from counts 0, 8
       and 16.
     - mismatch bench, 30 seeds at each corner (rows ``offset``, ``mismatch_inl`` and ``mismatch_gain``).
   * - The CPU budget did not close. Thirty seeds at five corners and a full column bench per corner pushed CI to 45
       to 55 minutes.
     - medium
     - The mismatch bench runs the core and rows only, with weights from initial conditions and no logic, for three
       evaluations. Faults go on one-minute benches. The testmode normal pass first started from initial
       conditions; since the long benches run the logic in Icarus, it writes its weights through the write port.
     - CPU time of each bench is recorded in the README, and ``.ci/run`` prints its wall time.
   * - The OTA's ports left out NB and the TEST finger, so the replica's gate would float and Rz would be undefined.
     - medium
     - ota brings out NB and takes VRZ and VRZ2. rz_bias takes TEST and TESTB and drives VRZ2, which turns MZ2 off in
       test mode.
     - loop bench with the ADC load (TEST low) and with the mux and pin load (TEST high), rows
       ``phase_margin_adc`` and ``phase_margin_pin``.
   * - The noise estimate missed the noise frozen when RST opens. .noise in evaluation cannot see it, though it
       reaches the output one for one.
     - medium
     - The noise bench adds a .noise run in the reset state and kT/C on Cf, in quadrature, and labels the sum an
       estimate.
     - noise bench prints the three parts and their sum (``noise.output_uv``).
   * - RST closed a gate delay after EVAL fell, while the shared ADC, placed elsewhere on the chip, could hold a few
       nanoseconds later. The switch then shares the line's charge with VOUT and lifts it by about 1.7 LSB at count
       16. A bench whose ADC switch sits beside the column wins the race and hides it.
     - high
     - The chip holds the ADC 0.1 us before EVAL falls. RST and ACT timing stay as they were.
     - Every bench that samples VOUT opens its ADC switch 0.1 us before EVAL falls (``HOLD_LEAD`` in the stimulus
       generator), and the datasheet's port table states it.
   * - The sequencer's 16-row clears do not fit a reset phase of two clocks, so the injection step after count 16
       reads 14 or 15 LSB. A sequencer on CLK also cannot tell one reset phase from the next, since CLK never samples
       EVAL high.
     - high
     - The tester holds EVAL low for 20 CLK cycles after TEST rises and after count 16, and the sequencer counts EVAL
       edges. The testmode bench checks that the injection reads one LSB.
     - column_ctrl counts EVAL's falling edges in a register of its own and writes the clears in the two long reset
       phases. The logic bench checks the weights after each clear and the injection count, and the testmode bench
       reads the injection at TPIN (row ``test_injection``).
   * - The test_mode row could pass with a dead mux, because it never said where the test-mode output is measured.
       VOUT still gives every count while TPIN floats.
     - medium
     - ``testmode.error_lsb`` compares TPIN, loaded with 2 pF and read just before the ADC hold, with the normal-mode
       VOUT held by the ADC at the same count.
     - testmode bench (row ``test_mode``), and its unit test in ``tests/test_figures.py``.
   * - The flat extracted core had no node at which to break the loop. One net joined the OTA output, Cc, the Cf
       bottom plates, the reset switch and VOUT, and the loop bench could break it only because it placed the four
       blocks apart.
     - high
     - The core brings out the OTA output as AMP, apart from VOUT (Cf bottom plates and reset switch). cim_column
       joins them with a strap, and the loop and noise benches instantiate ``core`` and break the loop between AMP
       and VOUT.
     - loop bench on the extracted core (rows ``phase_margin_adc``, ``phase_margin_pin`` and
       ``phase_margin_reset``) at the five corners, and ``phase_margin_reset`` in ``signoff/core.toml`` at tt,
       ss_cold and ff_hot.
   * - The recovery evaluation after test mode read count 0, because the sequencer cleared every row before the
       injection step and wrote nothing after it. A comparison with count 0 is blind, since no plate moves.
     - medium
     - The test sequence runs counts 0 to 16, the mux steps with every weight one, the recovery evaluation on VOUT
       against normal count 16, then clears and arms for the injection step, then TDONE.
     - testmode bench (rows ``test_recovery`` and ``test_injection``). The logic bench checks every step in order
       against the model: the mux select and TPIN at each hold, the thermometer code after each reset phase, both
       clears, TDONE and the write port's return (row ``logic_bench``). The planted slip
       ``tests/faults/mux_step_slip.patch`` (mux steps one evaluation late) fails it.
   * - The planned model knew nothing of the reset phase, injection or the mux, so a chip simulation whose ADC holds
       late would pass on the model and fail on silicon.
     - medium
     - The model takes EVAL, INJ and the mux select. With EVAL low its output returns to VCM plus offset from EVAL's
       fall, INJ adds one unit and TPIN follows the mux.
     - model bench (row ``model_agreement``): block runs give gain, offset, settling, the reset return, the mux
       levels and the noise estimate, and the model in Icarus is compared with the transistor column at the hold for
       counts 0 to 16 and the injection evaluation. The logic bench runs the whole test sequence on the model.
   * - INL and both phase margins could be signed off on the schematic core, though the specification asks for them
       with the core extracted.
     - medium
     - The core has its layout key in the column's configuration, so every bench that instantiates it simulates the
       extracted netlist, and the schematic stand-in rows are gone. ``signoff/core.toml`` (kind analog) runs drc,
       lvs and extraction on it.
     - column bench (row ``inl``) and loop bench (rows ``phase_margin_adc`` and ``phase_margin_pin``) on the
       extracted core at all five corners.
   * - Planted faults in the core stop acting once the core is extracted, because the benches simulate the netlist
       extracted from the drawn core and never see a patched subcircuit.
     - medium
     - The Rz replica fault patches both ``spice/rz_bias.sp`` and ``layout/core.py``, and its build redraws the core.
       The fault that moves a model figure sits in cim_row, which stays schematic.
     - ``tests/faults/replica_full_size.patch`` in ``signoff/column.toml``, with the core's layout key in place:
       ``phase_margin_adc`` falls to 32 degrees at tt on the extracted core. The layout alone carries
       ``tests/faults/pair_drains_crossed.patch`` (the input pair's drains crossed), which lvs in
       ``signoff/core.toml`` catches. ``tests/faults/row_unit_long.patch`` draws the row's unit 2.5 um long, which
       moves the model's gain and fails ``lsb_typical``.
   * - The plan's 0.15 pF bound on the first-stage output (X) lets the reset-phase margin in test mode fall to about
       48 degrees at ff_hot, where Rz is near 285 kOhm and MZ2 is off. The MZ n-well, tied to X, adds a junction to
       the substrate that neither the MOS model nor the extraction holds.
     - medium
     - X stays under about 90 fF in all. The MZ well is drawn small and its junction is estimated from the drawn
       area and perimeter.
     - The MZ well is drawn 3.92 um by 3.02 um (11.8 um2, 13.9 um of edge). At the kit's n-well junction values at
       zero bias (70 aF/um2 and 471 aF/um, from its diode models) that is about 7.4 fF. With the 8.8 fF of wiring that
       the extraction puts on X, C1 grows by about 16 fF on the design review's 50 fF of devices, to about 66 fF. A
       schematic loop run with 16.2 fF added on X (a copy of the project, ``signoff sim signoff/column.toml loop``
       at each corner) gave reset-phase margins of 65.7 to 68.8 degrees, the least at fs_cold. The row
       ``phase_margin_reset`` on the extracted core (which holds the wiring but not the well) covers the rest.
   * - The transient benches stopped during the supply ramp. IBIAS was an ideal current source with no compliance,
       and VCM sat at 0.75 V while VDD was still zero.
     - high
     - The transient benches take IBIAS from a PMOS mirror (``benches/bias_source.sp``) whose reference ramps with
       the supplies, and ramp VCM with VDD.
     - column bench at ff, 1.08 V and 70 C (the crossing where it had stopped) runs through, and the tpin_step and
       mismatch benches ramp their supplies at the five corners in CI. The extracted core and then the test
       sequencer's registers brought new stops at the bench's edges and in the ramp, which the co-simulated logic
       removed (rows below on the unmeasured test mode and the supply ramp): the column, testmode and logic_spice
       benches now run from a supply ramp at all five corners in CI.
   * - In test mode a full-scale step at TPIN undershot its final value by 0.1 to 0.15 V, against about 10 mV in
       normal mode, and no row watched test-mode settling.
     - medium
     - None needed. The undershoot is a slew recovery, not a moving zero. The output stage sinks a fixed 1.5 uA into
       about 2.8 pF (pin, mux and Cf), about 0.55 V/us, while the first stage could slew Cc at about 1.25 V/us. X
       therefore runs up to within 40 mV of VDD during the slew and XM2 turns off. Only when the column line crosses
       VCM does the first stage start to pull X back down, and the output keeps falling for the 0.2 us this takes.
       MZ1 stays in triode through the slew (Z follows X within 40 mV while X is high). TPIN is within 0.35 mV of
       its final value 2 us after the step at every corner, so the circuit is left as it is.
     - tpin_step bench at the five corners (row ``test_settling``, 2 mV at 2 us after t0): 0.04 to
       0.35 mV in the CI run of 2026-12-25 (commit f256d85), extracted core.
   * - The settling figure carried a simulator leak. VOUT ramped by 0.16 mV/us through every evaluation at tt (0.32
       at sf_hot and fs_cold), the same at count 0 and count 16, so settling read 0.8 to 1.76 mV against 2 mV where
       the circuit settles to a few microvolts. The documents put it on the operating-point start, which was wrong.
     - high
     - Transient benches set gmin to 1e-15 and use no rshunt. The column bench prints VOUT's drift at count 0 over
       the window from the settling instant to the hold, so a leak shows as a figure.
     - column bench: row ``drift`` (at most 0.02 mV/us in magnitude) at the five corners and the settling row. In
       the clean-clone CI run named in the README (extracted core) the count-0 drift was -0.0035 to +0.0018 mV/us and the settling
       figure 0.007 to 0.021 mV. A copy of the column bench with 1 TOhm on every node gave 0.160 mV/us at tt; with
       ngspice's default gmin and no rshunt it gave the same figures as with 1e-15 (note "VOUT drift from a
       simulator leak on the column line").
   * - The test mode was unmeasured at three corners and CI was over budget. With column_ctrl's 1,300 transistors
       in the Newton system the testmode bench stopped at ss_cold, ff_hot and fs_cold, the column bench needed held
       cells, 1 TOhm shunts and ngspice's transient fallback, and CI took 1,872 s.
     - high
     - The long benches run column_ctrl's gate-level netlist in Icarus through d_cosim, with bridges into kit
       buffers. The synthesised SPICE netlist keeps one short transistor bench at every corner.
     - testmode rows (``test_mode``, ``test_recovery``, ``test_injection``, ``test_mux``, ``test_done``) at all
       five corners; logic_spice bench (row ``logic_weights``) at all five corners; ``make rtl-test`` checks the
       co-simulation wrapper against the RTL; CI wall time printed by ``.ci/run`` and recorded in the README.
   * - The column was never simulated from a supply ramp. The column and testmode benches started from an operating
       point with every cell held, though a chip always powers up from a ramp with its cells in random states and
       the bias still rising.
     - medium
     - The long benches start from a 0.2 us ramp of VDD, VCM and IBIAS together, with each cell powered up into a
       seeded state by 0.3 V on one side at t = 0 and nothing held. The testmode bench writes its weights.
     - column and testmode benches at the five corners (rows ``function``, ``memory``, ``test_mode``), and
       logic_spice, which ramps the synthesised netlist as transistors.
   * - With the logic in co-simulation no bench counted its current. Icarus draws nothing from VDD, and the logic's
       141 cells are the column's largest leaker, so the power row would read low and a sleep-current row about five
       times low.
     - high
     - logic_spice prints the synthesised netlist's supply current over whole evaluation cycles at every corner, and
       the column bench adds it to its own analog supply. The stand-in output buffers draw from a supply of their
       own.
     - column bench (row ``power``), with the logic's share from its transistors; powerdown bench (rows
       ``sleep_current`` and ``sleep_logic_corners``), which runs column_ctrl alone as transistors held in
       power-down beside the co-simulated column, and logic_spice, which holds PD at its end and prints the logic's
       current asleep as well. Figures in the CI run named in the README.
   * - The Cf trim was fitted against bare row units. Drawn row units with the column line over their plates pick
       up their own share of coupling, which adds to Cu: a third of Cf's share breaks ``lsb_typical`` and
       ``mismatch_gain``.
     - medium
     - The array bench prints the extracted unit's charge per VDD step on COL, and the core's trim is fitted again
       to it, or the upper metal is kept off the row units' rims.
     - array bench (``signoff/rows.toml``): the extracted unit reads 6.55 fF at tt against 6.32 fF on the
       schematic, although only the TopMetal2 spine crosses the rims. Cf was fitted again, to 47 full units with
       its wiring (note "Row units larger than Cf's once drawn"), and ``lsb_typical``, ``mismatch_gain``, ``inl``
       and ``offset`` are judged on the extracted core and array in the CI run named in the README.
   * - The row-unit fault stops acting once the rows are drawn, because it patches ``spice/cim_row.sp`` alone.
     - medium
     - The patch edits ``layout/rows.py`` too, and its build redraws the array.
     - ``signoff run signoff/column.toml``: the fault ``row_unit_long`` draws the unit 2.5 um long in
       ``spice/cim_row.sp`` and ``layout/rows.py``, its build redraws both layouts, and ``model_gain`` catches it
       on the extracted array. The mismatch, model, tpin_step and logic_spice decks instantiate ``row_array``.
   * - In power-down the second stage keeps running. Pulling NB to VSS stops the tail and the sinks, but nothing
       drives X, so XM2 keeps sourcing about 1.5 uA into VOUT and the park switch.
     - high
     - In power-down minimum-size PMOS switches pull X and D to VDD, an NMOS pulls NB to VSS, a PMOS in series cuts
       IBIAS's diode branch, and a transmission gate parks VOUT at VCM. X's switch adds its drain to C1 and costs
       0.1 to 0.3 degrees of phase margin.
     - powerdown bench at every corner (rows ``sleep_current``, ``sleep_current_analog``, ``sleep_parked``); the
       planted fault ``x_pullup_awake`` leaves X's pull-up out in ``spice/ota.sp`` and ``layout/core.py`` and is
       caught by ``sleep_current``.
   * - The model knows neither power-down nor the scaled bias, so a chip simulation at IBIAS/4 reads settled on the
       model 2 to 3 us after t0 and tens of millivolts off on silicon.
     - medium
     - The model takes PD and a bias scale, with tau, slew, the reset return and the wake time from block runs at
       IBIAS and IBIAS/4, interpolated in between.
     - model bench: one count sweep at each bias against the transistor column (row ``model_agreement`` takes the
       worse); logic bench with PD's cases on the model and column_ctrl together (row ``logic_bench``).
   * - The logic's leakage sets the sleep current: 31 nA at tt and 0.56 uA at ff_hot over evaluation cycles, so a
       bound at every corner can't be met whatever the analog does.
     - medium
     - The sleep current is bounded at tt (50 nA, the analog share 10 nA) and printed at every corner with both
       shares.
     - powerdown bench: rows ``sleep_current`` and ``sleep_current_analog`` at tt, and ``sleep_current_corners``,
       ``sleep_analog_corners`` and ``sleep_logic_corners`` printed at every corner.
   * - The power-down latch races its own enable. A latch with D = PD and enable (not EVAL or not PD) closes on the
       PD edge that changes its data, and when the data wins the column parks VOUT before the ADC holds.
     - high
     - The latch is open while EVAL is low only, with D = PD and not TEST, cleared by RST_N, and the sleep line is
       its output AND PD AND not TEST. The kit's latch with a clear is placed by name, because synthesis folded the
       clear into the enable (note "Power-down latch with its clear folded into the enable"). PD is a false path in the
       flow's constraints, and so is TEST through the open latch.
     - RTL bench (``make rtl-test``): PD against EVAL and TEST in every order; powerdown bench: PD rising in the
       middle of an evaluation (row ``sleep_entry``); flow rows ``flow_setup`` and ``flow_hold``.
   * - Wake and reset return were taken at full bias only. At IBIAS/4 the bias line, Cc's charge from sleep and the
       reset loop all take about four times as long.
     - medium
     - The low-rate bench sleeps and wakes once at IBIAS/4. The model takes the wake time and the reset return per
       bias, as it takes tau and slew.
     - lowrate bench (rows ``quarter_count_errors``, which counts the wake evaluation, and
       ``quarter_bias_wake_time``); model bench at both biases.
   * - Rz times gm2 can't be printed on the extracted core, whose devices are renumbered.
     - low
     - The ota bench, which runs the schematic ota and rz_bias, prints Rz times gm2 at each bias.
     - ota bench: rows ``replica_ratio``, ``replica_ratio_half`` and ``replica_ratio_quarter`` with MZ2 and the
       same three with MZ1 alone (test mode).
   * - A sleep window with ACT running measures the chip's ACT charge, about 1 nA a raised row at 100 kHz, and not
       the column's sleep current.
     - low
     - The sleep current is taken with EVAL, ACT and CLK idle. A second stretch runs EVAL and ACT asleep and its
       current is printed apart.
     - powerdown bench: ``sleep_current`` from 50 to 70 us into the sleep with every input idle;
       ``asleep_running`` with EVAL and every ACT line running, and ``sleep_parked`` and ``sleep_weights`` across
       both stretches.
   * - The logic's LVS reference was not the netlist that the flow routed. The flow synthesises again, resizes and
       adds clock and hold buffers, so every added cell was in the layout and not in the schematic, and the
       co-simulation and the transistor benches ran another netlist than the one drawn.
     - high
     - The build runs the flow and copies its final Verilog and GDS out of the flow's work folder. The logic's SPICE
       subcircuit (``rtl/netlist_spice.py``), the co-simulated gate netlist and the macro's layout all come from
       them, and the project's own Yosys netlist is gone.
     - ``signoff/macro.toml``: LVS of the flattened macro against ``spice/cim_column.sp`` with the flow's netlist;
       the column bench's logic_spice deck (row ``logic_weights``); ``make rtl-test``, the co-simulation wrapper
       against the RTL on the flow's netlist.
   * - The macro's schematic held ideal elements (the estimated VOUT and IBIAS wire loads in ``cim_column``), which
       LVS refuses, so the clean macro could not pass and a planted top-level slip could not count as a fault.
     - high
     - The subcircuits that LVS reads hold devices only. The two loads lie outside the macro and moved into the bench
       fixtures (``benches/column_fixture.sp`` and ``benches/macro.sp``). The rows and the injection unit carried no
       estimated loads any more, since the drawn array replaced them.
     - macro LVS on the clean macro, then the planted fault ``vout_tpin_swapped`` (VOUT and TPIN swapped at the
       macro's edge), which LVS catches.
   * - The logic could not be placed or powered on a 50 um die. About 2,000 um2 of cells exceed such a die, and the
       kit's stock power grid draws a TopMetal ring 16.5 um outside the core.
     - high
     - The die is sized from the synthesis area at a density near 0.6 (67.2 um square), with a power grid of the
       project's own: Metal1 followpins and Metal4 straps that reach the die's edges, where the macro's Metal5
       straps meet them, and no ring. The pins sit on the sides that face the rows, the core and the mux, and the
       macro's bottom edge.
     - flow bench (rows ``flow_setup``, ``flow_hold`` and ``flow_routing``) on the new floorplan; macro DRC.
   * - Wordlines fed through to a neighbour column would be driven by two decoders, so a write to one row would
       fight the other column's pull-down.
     - high
     - WL stays inside the column. Only ACT[15:0] is fed through, with a pin at both edges on the same track, and
       column_ctrl sits below the array, its WL lines rising on Metal3 at the array's left.
     - macro LVS (WL is no port of ``cim_column``); the row array's own row ``act_coupling`` with the lines fed
       through; the macro's row ``act_coupling``.
   * - A macro row can't compare with the column bench's figure, because configurations share no results, and the
       column bench's full sequence with the logic as transistors is too long for every corner.
     - medium
     - The macro's rows judge absolute figures from a short run of its own with the logic as transistors: the step
       per count against VDD/48, the count-0 level against VCM, and the charge that zero-weight ACT edges put on
       COL through the top wiring.
     - macro bench at every corner (rows ``step_per_count``, ``count_zero`` and ``act_coupling``, and
       ``step_against_supply`` printed).
   * - Documents claimed the 2 us settling at IBIAS/2, true only with the ADC capacitor near the new count, and
       gave no ADC track window.
     - medium
     - Settling rated at full IBIAS only; the datasheet's Timing gives the track window.
     - none (documents)
