* sg13g2_inv_1 as signoff extract writes it, typical corner, 96.6 ps input slew from 20 to 80 %, 23.4 fF load
.lib {models} mos_tt
.include {netlist}
.temp 25
VDD VDD 0 1.2
VSS VSS 0 0
* A rises over 161 ps (96.6 ps / 0.6) at 0.1 ns and falls at 3 ns
VA A 0 PWL(0 0 0.1n 0 0.261n 1.2 3n 1.2 3.161n 0)
CL Y 0 23.4f
X1 Y A VDD VSS sg13g2_inv_1
* Two more copies held at A = 1 and A = 0, each on a supply of its own, for leakage
VHIGH VHIGH 0 1.2
VLOW VLOW 0 1.2
X2 YHIGH VDD VHIGH VSS sg13g2_inv_1
X3 YLOW VSS VLOW VSS sg13g2_inv_1

.control
set num_threads=1
op
let leakage_pw = -(i(VHIGH) + i(VLOW)) / 2 * 1.2 * 1e12
echo "leakage_pw = $&leakage_pw"
tran 0.5p 6n 0 8p
meas tran tfall TRIG v(A) VAL=0.6 RISE=1 TARG v(Y) VAL=0.6 FALL=1
meas tran trise TRIG v(A) VAL=0.6 FALL=1 TARG v(Y) VAL=0.6 RISE=1
meas tran qup INTEG i(VA) FROM=0.05n TO=2.95n
meas tran qdown INTEG i(VA) FROM=2.95n TO=5.95n
let fall_ps = tfall * 1e12
let rise_ps = trise * 1e12
let input_ff = (qdown - qup) / 2 / 1.2 * 1e15
echo "fall_ps = $&fall_ps"
echo "rise_ps = $&rise_ps"
echo "input_ff = $&input_ff"
.endc
.end
