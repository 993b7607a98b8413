Design review
=============

The plan of the column was reviewed twice before design work, by reading and hand calculation only. Each case below
failed the plan as it then stood. The table gives the fix we took and the test or run that now covers it. Where the
covering part is not built yet, the case stands in ``signoff/pending`` under the same name.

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
     - testmode bench: thermometer code written in the reset phases, ACT with normal timing, counts 0 to 16 read at
       TPIN (row ``test_mode``). The injection step needs the sequencer, which is pending.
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
     - testmode bench ends with TEST low and one normal evaluation that must match the normal-mode count 16
       (``testmode.recovery_lsb``). The four mux steps need the sequencer, which is pending.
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
       evaluations. The testmode normal pass starts from initial conditions. Faults go on one-minute benches.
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
     - Not built yet: the sequencer and its injection check are in ``signoff/pending`` with this rule.
   * - The test_mode row could pass with a dead mux, because it never said where the test-mode output is measured.
       VOUT still gives every count while TPIN floats.
     - medium
     - ``testmode.error_lsb`` compares TPIN, loaded with 2 pF and read just before the ADC hold, with the normal-mode
       VOUT held by the ADC at the same count.
     - testmode bench (row ``test_mode``), and its unit test in ``tests/test_figures.py``.
   * - INL and both phase margins could be signed off on the schematic core, though the specification asks for them
       with the core extracted.
     - medium
     - The column and loop benches are to include the core's extracted netlist, from a configuration of kind analog
       for the drawn core, and fail without it.
     - Not built yet: the rows ``inl``, ``phase_margin_adc`` and ``phase_margin_pin`` stay in ``signoff/pending``
       until the core is drawn and extracted.
