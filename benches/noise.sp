Tansum charge amplifier output noise estimate, evaluation and reset
.include adc_load.sp

* SUPPLIES AND REFERENCES
Vdd vdd 0 {vdd}
Vss vss 0 0
Ibias vdd ibias 250n
Vcm vcm_source 0 dc 0.75 ac 1
XRCM vcm_source vcm vss rppd w=0.5u l=19.2u                 $ about 10 kOhm

* CONTROL LEVELS
Vrst_in rst_in 0 0
Vrstb_in rstb_in 0 {vdd}
Vlow low 0 0
Vhigh high 0 {vdd}
XBTEST test low vdd vss sg13g2_buf_1
XBTESTB testb high vdd vss sg13g2_buf_1
XBRST rst rst_in vdd vss sg13g2_buf_1
XBRSTB rstb rstb_in vdd vss sg13g2_buf_1
XBOFF seloff low vdd vss sg13g2_buf_1
XBOFFB seloffb high vdd vss sg13g2_buf_1
XBSAMPLE sample high vdd vss sg13g2_buf_1
XBSAMPLEB sampleb low vdd vss sg13g2_buf_1

* CORE
xcore vcm col out out ibias nb vrz test testb rst rstb vss vdd vdd vss core

* DC PATH
* Closes the loop below about 10 Hz, so it sets the operating point and leaves the
* integrated band alone.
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
XMUX out vcm vrz nb test seloff seloff seloff seloff seloffb seloffb seloffb seloffb tpin vdd vss test_mux
XCPIN tpin vss cap_cmim w=36.5u l=36.5u                     $ 2 pF
Rtester tpin 0 1G

* KT/C OF CF
* A kit resistor charging a second copy of cf_array gives kT/C at the corner's
* temperature and capacitance, and shows that the resistor's noise is modelled.
Vktc ktc_source 0 dc 0 ac 1
XRKTC ktc_source ktc vss rppd w=0.5u l=19.2u
XCFKTC ktc vss cf_array
Btemp temperature 0 v=temper

.control
set num_threads=1
* KLU gives wrong .noise results, so the sparse solver is forced here.
option sparse
save vdd temperature vktc#branch onoise_spectrum onoise_total inoise_spectrum inoise_total

* BAND
* Above 100 MHz the spectrum at VOUT is the ADC switch's own thermal noise on its
* 1 pF, which belongs to the ADC's sampling, so the integral stops there.

* KT/C
noise v(ktc) Vktc dec 20 100 100g
let noise_uv = onoise_total * 1e6
set ktc_uv = $&noise_uv

* KT/C EXPECTED FROM CF AND TEMPERATURE
op
let kelvin = v(temperature) + 273.15
let vdd_level = v(vdd)
set high = $&vdd_level
ac lin 1 1meg 1meg
let cf = abs(i(Vktc)) / (2 * pi * 1meg)
let expected_uv = sqrt(1.380649e-23 * kelvin / cf) * 1e6
let ratio = $ktc_uv / expected_uv
set ktc_ratio = $&ratio
echo "ktc_uv = $ktc_uv"
echo "ktc_model_ratio = $ktc_ratio"

* EVALUATION AND RESET PHASE AT IBIAS AND IBIAS/4
foreach divisor 1 4
  set suffix = ""
  if $divisor = 4
    set suffix = _quarter
  end
  let bias = 250n / $divisor
  alter Ibias dc = $&bias

  * EVALUATION
  alter Vrst_in dc = 0
  alter Vrstb_in dc = $high
  noise v(out) Vcm dec 20 100 100meg
  let noise_uv = onoise_total * 1e6
  set eval_uv = $&noise_uv
  if $divisor = 1
    * The spectrum is in the first of the two plots that .noise makes.
    setplot previous
    set wr_singlescale
    set wr_vecnames
    wrdata noise_eval.dat onoise_spectrum
  end

  * RESET PHASE
  alter Vrst_in dc = $high
  alter Vrstb_in dc = 0
  noise v(out) Vcm dec 20 100 100meg
  let noise_uv = onoise_total * 1e6
  set reset_uv = $&noise_uv

  * SUM
  let total = sqrt($eval_uv ^ 2 + $reset_uv ^ 2 + $ktc_uv ^ 2)
  echo "eval{$suffix}_uv = $eval_uv"
  echo "reset{$suffix}_uv = $reset_uv"

  * The sum is printed only when the kit resistor's noise matches kT/C, so a model
  * that drops resistor noise leaves the figure missing.
  if $ktc_ratio > 0.9
    if $ktc_ratio < 1.1
      echo "output{$suffix}_uv = $&total"
    end
  end
end
.endc

.end
