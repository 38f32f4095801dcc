* obc_dlat_x1: supply current over two CLK closing edges that leave Q unchanged, once with Q low and once high
* CLK slew 18.6 ps (20% to 80%), typical corner. The supply charge is integrated outside ngspice.
.lib cornerMOSlv.lib mos_tt
.include obc_dlat_x1.spice
.temp 25
.options reltol=1e-4 method=gear
VDD VDD 0 1.2
VSS VSS 0 0
* CLK closes at 1 ns with Q low, opens at 4 ns after D rose at 3 ns, and closes again at 6 ns with Q high.
VC CLK 0 PWL(0 1.2 1n 1.2 1.031n 0 4n 0 4.031n 1.2 6n 1.2 6.031n 0)
VD D 0 PWL(0 0 3n 0 3.031n 1.2)
CL Q 0 1f
XDUT D CLK Q VDD VSS obc_dlat_x1
.control
set num_threads=1
tran 0.5p 8n 0 1.55p
wrdata supply.txt i(VDD) v(Q)
.endc
.end
