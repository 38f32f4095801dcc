* obc_tap alone between the supplies, current from VDD to VSS
VDD VDD 0 {vdd}
VSS VSS 0 0
XDUT VDD VSS obc_tap

.control
op
let supply_na = -i(VDD) * 1e9
echo "supply_na = $&supply_na"
.endc
.end
