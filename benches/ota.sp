Tansum OTA open-loop gain in a DC servo
.include adc_load.sp

* SUPPLIES AND REFERENCES
Vdd vdd 0 {vdd}
Vss vss 0 0
Ibias vdd ibias 250n
Vcm vcm_source 0 0.75
XRCM vcm_source vcm vss rppd w=0.5u l=19.2u                 $ about 10 kOhm

* CONTROL LEVELS
Vlow low 0 0
Vhigh high 0 {vdd}
XBTEST test low vdd vss sg13g2_buf_1
XBTESTB testb high vdd vss sg13g2_buf_1
XBSAMPLE sample high vdd vss sg13g2_buf_1
XBSAMPLEB sampleb low vdd vss sg13g2_buf_1

* DEVICE UNDER TEST
XOTA vcm inn out ibias nb vrz vrz2 vss vdd vdd vss ota
XRZB nb test testb vrz vrz2 vdd vss rz_bias

* DC SERVO
* The loop is closed below about 1e-10 Hz only. Vstim's DC value shifts the
* output across its range, and its AC value drives the column-side input.
Rservo out servo 1G
Cservo servo 0 1
Vstim inn servo dc 0 ac 1

* ADC LOAD
XADC out adc sample sampleb vdd vss adc_load

.control
set num_threads=1
save out

* REPLICA RATIO
* Rz is the channel resistance of MZ1 and MZ2 at zero drain current, and Rz times gm2 is what the replica holds.
* MZ2 is off in test mode, so MZ1 alone gives the test-mode ratio.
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
  op
  let gm2 = @n.xota.xm2.nsg13_lv_pmos[gm]
  let gz1 = @n.xota.xmz1.nsg13_lv_pmos[gds]
  let gz2 = @n.xota.xmz2.nsg13_lv_pmos[gds]
  let ratio = gm2 / (gz1 + gz2)
  let ratio_test = gm2 / gz1
  let gm2_us = gm2 * 1e6
  echo "rz_gm2{$suffix} = $&ratio"
  echo "rz_gm2_test{$suffix} = $&ratio_test"
  echo "gm2{$suffix}_us = $&gm2_us"
end
alter Ibias dc = 250n

* The gain sweep keeps its vectors in the constants plot, which every later analysis sees.
setplot const

* OUTPUT AT 0.75 V, 0.53 V AND 0.31 V
let gains = vector(3)
let levels = vector(3)
let shifts = vector(3) * 0.22
let ugf = 0
let k = 0
while k < 3
  alter Vstim dc = shifts[k]
  op
  let levels[k] = v(out)
  ac dec 20 10 100meg
  let gain = vdb(out)
  let gains[k] = gain[0]
  if k = 0
    meas ac ugf when gain=0
  end
  let k = k + 1
end

let gain_db = vecmin(gains)
let gbw_mhz = ugf / 1e6
let out_high = levels[0]
let out_low = levels[2]
let gain_high = gains[0]
let gain_low = gains[2]
echo "gain_db = $&gain_db"
echo "gbw_mhz = $&gbw_mhz"
echo "gain_at_high_out_db = $&gain_high"
echo "gain_at_low_out_db = $&gain_low"
echo "out_high_v = $&out_high"
echo "out_low_v = $&out_low"
.endc

.end
