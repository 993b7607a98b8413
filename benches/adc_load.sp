.subckt adc_load IN HOLD SAMPLE SAMPLE_N VDD VSS
* sampling switch
xsample_n IN SAMPLE HOLD VSS sg13_lv_nmos w=1u l=0.13u
xsample_p IN SAMPLE_N HOLD VDD sg13_lv_pmos w=2u l=0.13u

* 1 pF sample capacitor
xsample_c HOLD VSS cap_cmim w=25.8u l=25.8u
.ends adc_load
