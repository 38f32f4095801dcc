* obc_xor2_x1 from its schematic, typical corner, 96.6 ps input slew from 20 to 80 %, 23.4 fF load on each copy
.lib {models} mos_tt
.include {netlist}
.temp 25
VSS VSS 0 0
* A rises over 161 ps (96.6 ps / 0.6) at 0.1 ns and falls at 3 ns into two copies, each on a supply of its own:
* X0 with B low and X1 with B high
VA A 0 PWL(0 0 0.1n 0 0.261n 1.2 3n 1.2 3.161n 0)
VDD0 VDD0 0 1.2
VDD1 VDD1 0 1.2
VB0 B0 0 0
VB1 B1 0 1.2
X0 A B0 Y0 VDD0 VSS obc_xor2_x1
X1 A B1 Y1 VDD1 VSS obc_xor2_x1
C0 Y0 0 23.4f
C1 Y1 0 23.4f

.control
set num_threads=1
op
let leakage_b0_pw = -i(VDD0) * 1.2 * 1e12
let leakage_b1_pw = -i(VDD1) * 1.2 * 1e12
echo "leakage_b0_pw = $&leakage_b0_pw"
echo "leakage_b1_pw = $&leakage_b1_pw"
tran 0.5p 6n 0 8p
meas tran rise_b0 TRIG v(A) VAL=0.6 RISE=1 TARG v(Y0) VAL=0.6 RISE=1
meas tran fall_b0 TRIG v(A) VAL=0.6 FALL=1 TARG v(Y0) VAL=0.6 FALL=1
meas tran fall_b1 TRIG v(A) VAL=0.6 RISE=1 TARG v(Y1) VAL=0.6 FALL=1
meas tran rise_b1 TRIG v(A) VAL=0.6 FALL=1 TARG v(Y1) VAL=0.6 RISE=1
meas tran slew_rise_b0 TRIG v(Y0) VAL=0.24 RISE=1 TARG v(Y0) VAL=0.96 RISE=1
meas tran slew_fall_b1 TRIG v(Y1) VAL=0.96 FALL=1 TARG v(Y1) VAL=0.24 FALL=1
meas tran y0_high FIND v(Y0) AT=2.95n
meas tran y1_high FIND v(Y1) AT=2.95n
meas tran qup INTEG i(VA) FROM=0.05n TO=2.95n
meas tran qdown INTEG i(VA) FROM=2.95n TO=5.95n
let rise_b0_ps = rise_b0 * 1e12
let fall_b0_ps = fall_b0 * 1e12
let rise_b1_ps = rise_b1 * 1e12
let fall_b1_ps = fall_b1 * 1e12
let slew_rise_b0_ps = slew_rise_b0 * 1e12
let slew_fall_b1_ps = slew_fall_b1 * 1e12
let input_ff = (qdown - qup) / 2 / 2 / 1.2 * 1e15
echo "rise_b0_ps = $&rise_b0_ps"
echo "fall_b0_ps = $&fall_b0_ps"
echo "rise_b1_ps = $&rise_b1_ps"
echo "fall_b1_ps = $&fall_b1_ps"
echo "slew_rise_b0_ps = $&slew_rise_b0_ps"
echo "slew_fall_b1_ps = $&slew_fall_b1_ps"
echo "y0_high = $&y0_high"
echo "y1_high = $&y1_high"
echo "input_ff = $&input_ff"
.endc
.end
