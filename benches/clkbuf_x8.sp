* obc_clkbuf_x8 rise and fall match, 50 ps input ramp (20% to 80%), 40 fF load
.param ramp = {50p / 0.6}
VDD VDD 0 {vdd}
VSS VSS 0 0
VA A 0 PWL(0 0 0.2n 0 {0.2n + ramp} {vdd} 1.2n {vdd} {1.2n + ramp} 0)
XDUT A X VDD VSS obc_clkbuf_x8
CLOAD X 0 40f

.control
tran 0.2p 2.2n 0 1p

* THRESHOLDS
* Brace expressions do not reach the control block, so the levels come from the supply itself.
let supply = v(VDD)[0]
let low = 0.2 * supply
let half = 0.5 * supply
let high = 0.8 * supply
meas tran input_slew TRIG v(A) VAL=$&low RISE=1 TARG v(A) VAL=$&high RISE=1
meas tran delay_rise TRIG v(A) VAL=$&half RISE=1 TARG v(X) VAL=$&half RISE=1
meas tran delay_fall TRIG v(A) VAL=$&half FALL=1 TARG v(X) VAL=$&half FALL=1
meas tran slew_rise TRIG v(X) VAL=$&low RISE=1 TARG v(X) VAL=$&high RISE=1
meas tran slew_fall TRIG v(X) VAL=$&high FALL=1 TARG v(X) VAL=$&low FALL=1

* MISMATCH
* each as a share of the mean of rise and fall
let delay_rise_ps = delay_rise * 1e12
let delay_fall_ps = delay_fall * 1e12
let slew_rise_ps = slew_rise * 1e12
let slew_fall_ps = slew_fall * 1e12
let input_slew_ps = input_slew * 1e12
let delay_mismatch_pct = abs(delay_rise - delay_fall) / ((delay_rise + delay_fall) / 2) * 100
let slew_mismatch_pct = abs(slew_rise - slew_fall) / ((slew_rise + slew_fall) / 2) * 100
echo "input_slew_ps = $&input_slew_ps"
echo "delay_rise_ps = $&delay_rise_ps"
echo "delay_fall_ps = $&delay_fall_ps"
echo "slew_rise_ps = $&slew_rise_ps"
echo "slew_fall_ps = $&slew_fall_ps"
echo "delay_mismatch_pct = $&delay_mismatch_pct"
echo "slew_mismatch_pct = $&slew_mismatch_pct"
.endc
.end
