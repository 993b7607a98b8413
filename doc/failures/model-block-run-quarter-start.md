# Model block run at IBIAS/4 started before the bias

The model bench's first block run at IBIAS/4 and 25 kHz read a gain of 0.732 against 1.003 at full bias, and the
model then missed the transistor column by 109 mV at count 0 (`signoff sim signoff/column.toml model --corner
tt`). Its count-0 evaluation started 6 us after the supply ramp, as the full-bias run does, and VOUT was still
coming down from 0.97 V when the ADC held at 0.64 V: at a quarter of the current the bias line's 1 pF of
decoupling and the OTA's internal nodes take four times as long to settle after the ramp.

Fix: the block runs and the transistor column of the model bench start their first evaluation after a delay
stretched by the same factor as the timing, 24 us at IBIAS/4. The low-rate bench writes its weights first, so its
count sweep starts after 30 us and was never affected.
