* obc_dlat_x1: setup of D rising against the falling CLK edge by a plain scan of the offset
* 50 ps slews (20% to 80%), 5 fF on Q, typical corner. The netlist and the kit's .spiceinit are copied beside it.
.lib cornerMOSlv.lib mos_tt
.include obc_dlat_x1.spice
.temp 25
.options reltol=1e-4
.param offset=600p ramp=83.333p closing=2n
VDD VDD 0 1.2
VSS VSS 0 0
VD D 0 PWL(0 0 {closing-offset-ramp/2} 0 {closing-offset+ramp/2} 1.2)
VC CLK 0 PWL(0 1.2 {closing-ramp/2} 1.2 {closing+ramp/2} 0)
CL Q 0 5f
XDUT D CLK Q VDD VSS obc_dlat_x1
.control
set num_threads=1
* Vectors made before the first run stay in the constant plot when each run's plot is destroyed.
let limit = 0
let flat_ps = 0
let o = 300e-12
let passing = 1
let last = 0
let setup = 0
let setup_ps = 0

* FLAT D-TO-Q
tran 0.5p 4n 0 4p
meas tran flat TRIG v(D) VAL=0.6 RISE=1 TARG v(Q) VAL=0.6 RISE=1
let limit = 1.1 * flat
let flat_ps = flat * 1e12
echo "flat_ps = $&flat_ps"
destroy all

* COARSE SCAN IN 5 PS
while passing = 1
  let last = o
  let o = o - 5e-12
  alterparam offset = $&o
  reset
  tran 0.5p 4n 0 4p
  meas tran qend FIND v(Q) AT=3.9n
  let passing = 0
  if qend > 0.6
    meas tran dq TRIG v(D) VAL=0.6 RISE=1 TARG v(Q) VAL=0.6 RISE=1
    if dq <= limit
      let passing = 1
    end
  end
  destroy all
end

* FINE SCAN IN 0.25 PS
let o = last
let setup = last
let passing = 1
while passing = 1
  let setup = o
  let o = o - 0.25e-12
  alterparam offset = $&o
  reset
  tran 0.5p 4n 0 4p
  meas tran qend FIND v(Q) AT=3.9n
  let passing = 0
  if qend > 0.6
    meas tran dq TRIG v(D) VAL=0.6 RISE=1 TARG v(Q) VAL=0.6 RISE=1
    if dq <= limit
      let passing = 1
    end
  end
  destroy all
end
let setup_ps = setup * 1e12
echo "setup_ps = $&setup_ps"
.endc
.end
