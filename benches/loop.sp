Tansum charge amplifier loop gain, ADC load, pin load and reset phase
.include adc_load.sp

* SUPPLIES AND REFERENCES
Vdd vdd 0 {vdd}
Vss vss 0 0
Ibias vdd ibias 250n
Vcm vcm_source 0 0.75
XRCM vcm_source vcm vss rppd w=0.5u l=19.2u                 $ about 10 kOhm

* CONTROL LEVELS
Vtest_in test_in 0 0
Vtestb_in testb_in 0 {vdd}
Vrst_in rst_in 0 0
Vrstb_in rstb_in 0 {vdd}
Vsel_in sel_in 0 0
Vselb_in selb_in 0 {vdd}
Vlow low 0 0
Vhigh high 0 {vdd}
XBTEST test test_in vdd vss sg13g2_buf_1
XBTESTB testb testb_in vdd vss sg13g2_buf_1
XBRST rst rst_in vdd vss sg13g2_buf_1
XBRSTB rstb rstb_in vdd vss sg13g2_buf_1
XBSEL0 sel0 sel_in vdd vss sg13g2_buf_1
XBSELB0 selb0 selb_in vdd vss sg13g2_buf_1
XBOFF seloff low vdd vss sg13g2_buf_1
XBOFFB seloffb high vdd vss sg13g2_buf_1
XBSAMPLE sample high vdd vss sg13g2_buf_1
XBSAMPLEB sampleb low vdd vss sg13g2_buf_1

* CORE
xcore vcm col amp out ibias nb vrz test testb rst rstb vss vdd vdd vss core

* LOOP BREAK
* The OTA's output pin is the only place the loop passes once in every phase.
Vinj out amp dc 0 ac 1
Iinj 0 out dc 0 ac 0

* DC PATH
* An inductor rather than a large resistor closes the loop below about 10 Hz. Leakage
* through 1 GOhm or more moved the operating point and stalled its convergence.
Ldc out col 1G

* COLUMN LINE
XCU0 col vss cap_cmim w=2.0u l=2.0u
XCU1 col vss cap_cmim w=2.0u l=2.0u
XCU2 col vss cap_cmim w=2.0u l=2.0u
XCU3 col vss cap_cmim w=2.0u l=2.0u
XCU4 col vss cap_cmim w=2.0u l=2.0u
XCU5 col vss cap_cmim w=2.0u l=2.0u
XCU6 col vss cap_cmim w=2.0u l=2.0u
XCU7 col vss cap_cmim w=2.0u l=2.0u
XCU8 col vss cap_cmim w=2.0u l=2.0u
XCU9 col vss cap_cmim w=2.0u l=2.0u
XCU10 col vss cap_cmim w=2.0u l=2.0u
XCU11 col vss cap_cmim w=2.0u l=2.0u
XCU12 col vss cap_cmim w=2.0u l=2.0u
XCU13 col vss cap_cmim w=2.0u l=2.0u
XCU14 col vss cap_cmim w=2.0u l=2.0u
XCU15 col vss cap_cmim w=2.0u l=2.0u
XCINJ col vss cap_cmim w=2.0u l=2.0u                        $ injection unit
XCWCOL col vss cparasitic c=60f

* OUTPUT LOAD
XCWOUT out vss cparasitic c=20f
XADC out adc sample sampleb vdd vss adc_load
XMUX out vcm vrz nb test sel0 seloff seloff seloff selb0 seloffb seloffb seloffb tpin vdd vss test_mux
XCPIN tpin vss cap_cmim w=36.5u l=36.5u                     $ 2 pF
Rtester tpin 0 1G                                           $ keeps TPIN defined while the mux is off

.control
set num_threads=1
save out amp vdd vinj#branch
set wr_singlescale
set wr_vecnames
op
let vdd_level = v(vdd)
set high = $&vdd_level

* The same three loops at IBIAS, IBIAS/2 and IBIAS/4. The replica keeps Rz at a fixed multiple of 1/gm2, so the
* margins should hold at every bias.
foreach divisor 1 2 4
  set suffix = ""
  if $divisor = 2
    set suffix = _half
  end
  if $divisor = 4
    set suffix = _quarter
  end
  let bias = 250n / $divisor
  alter Ibias dc = $&bias

  * EVALUATION, ADC LOAD
  alter Vtest_in dc = 0
  alter Vtestb_in dc = $high
  alter Vsel_in dc = 0
  alter Vselb_in dc = $high
  alter Vrst_in dc = 0
  alter Vrstb_in dc = $high
  op
  alter Vinj ac = 1
  alter Iinj ac = 0
  ac dec 40 1k 1g
  set voltage_plot = $curplot
  alter Vinj ac = 0
  alter Iinj ac = 1
  ac dec 40 1k 1g
  let tv = -{$voltage_plot}.v(amp) / {$voltage_plot}.v(out)
  let ti = i(Vinj) / (1 - i(Vinj))
  let t = (tv * ti - 1) / (tv + ti + 2)
  let t_db = db(t)
  let t_phase = 180 / pi * cph(t)
  let fc = -1
  let phase_c = -1000
  meas ac fc when t_db=0
  meas ac phase_c find t_phase at=fc
  let pm = phase_c + 180
  let fc_mhz = fc / 1e6
  echo "pm_adc{$suffix}_deg = $&pm"
  echo "fc_adc{$suffix}_mhz = $&fc_mhz"
  if $divisor = 1
    wrdata loop_adc.dat t_db t_phase
  end

  * EVALUATION, TEST MODE WITH MUX AND PIN
  alter Vtest_in dc = $high
  alter Vtestb_in dc = 0
  alter Vsel_in dc = $high
  alter Vselb_in dc = 0
  alter Vinj ac = 1
  alter Iinj ac = 0
  ac dec 40 1k 1g
  set voltage_plot = $curplot
  alter Vinj ac = 0
  alter Iinj ac = 1
  ac dec 40 1k 1g
  let tv = -{$voltage_plot}.v(amp) / {$voltage_plot}.v(out)
  let ti = i(Vinj) / (1 - i(Vinj))
  let t = (tv * ti - 1) / (tv + ti + 2)
  let t_db = db(t)
  let t_phase = 180 / pi * cph(t)
  let fc = -1
  let phase_c = -1000
  meas ac fc when t_db=0
  meas ac phase_c find t_phase at=fc
  let pm = phase_c + 180
  let fc_mhz = fc / 1e6
  echo "pm_pin{$suffix}_deg = $&pm"
  echo "fc_pin{$suffix}_mhz = $&fc_mhz"
  if $divisor = 1
    wrdata loop_pin.dat t_db t_phase
  end

  * RESET PHASE WITH MUX AND PIN
  alter Vrst_in dc = $high
  alter Vrstb_in dc = 0
  alter Vinj ac = 1
  alter Iinj ac = 0
  ac dec 40 1k 1g
  set voltage_plot = $curplot
  alter Vinj ac = 0
  alter Iinj ac = 1
  ac dec 40 1k 1g
  let tv = -{$voltage_plot}.v(amp) / {$voltage_plot}.v(out)
  let ti = i(Vinj) / (1 - i(Vinj))
  let t = (tv * ti - 1) / (tv + ti + 2)
  let t_db = db(t)
  let t_phase = 180 / pi * cph(t)
  let fc = -1
  let phase_c = -1000
  meas ac fc when t_db=0
  meas ac phase_c find t_phase at=fc
  let pm = phase_c + 180
  let fc_mhz = fc / 1e6
  echo "pm_reset{$suffix}_deg = $&pm"
  echo "fc_reset{$suffix}_mhz = $&fc_mhz"
end
.endc

.end
