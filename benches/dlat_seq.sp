* obc_dlat_x1 setup, hold, D-to-Q and clock-to-Q for each data edge, 50 ps ramps (20% to 80%), 5 fF on Q
.param ramp = {50p / 0.6}
.param closing = 2n offset = 0 sense = -1 old = 0 new = 1
VDD VDD 0 {vdd}
VSS VSS 0 0
* D moves at the offset from CLK's closing edge: before it for setup (sense -1), after it for hold (sense +1).
VD D 0 PWL(0 {old} {closing + sense * offset - ramp / 2} {old} {closing + sense * offset + ramp / 2} {new})
VC CLK 0 PWL(0 {vdd} {closing - ramp / 2} {vdd} {closing + ramp / 2} 0)
XDUT D CLK Q VDD VSS obc_dlat_x1
CLOAD Q 0 5f

.control
set num_threads=1

* LEVELS AND LIMITS
* Vectors made before the first run stay in the constant plot when each run's plot is destroyed.
let supply = @VDD[dc]
let half = 0.5 * supply
let disturbance = 0.1 * supply
let step = 10e-12
let most = 80
let bisections = 6
let edge = 0
let check = 0
let o = 0
let a = 0
let b = 0
let k = 0
let n = 0
let lost = 0
let failing = 0
let bad = 0
let stored = 0
let excursion = 0
let delay = 0
let reference = 1
let threshold = 0
let level_old = 0
let level_new = 0
let offsets = vector(80) * 0
let outcomes = vector(80) * 0
let excursions = vector(80) * 0
let delays = vector(80) * 0
let results = vector(8) * 0
let references = vector(2) * 0
let transparent = vector(2) * 0

* SWEEPS
* edge 0 is D rising and 1 D falling; check 0 is setup and 1 hold. Offsets fall from the safe end in 10 ps steps
* until the store is lost, that edge is bisected first, and then the criterion's crossing.
let edge = 0
while edge < 2
  let level_old = supply * edge
  let level_new = supply * (1 - edge)
  alterparam old = $&level_old
  alterparam new = $&level_new
  let check = 0
  while check < 2
    let reference = 1
    if check = 0
      alterparam sense = -1
    else
      alterparam sense = 1
    end

    * GRID
    let lost = -1
    let k = 0
    while k < most & lost < 0
      let o = 400e-12 - k * step
      if check = 1
        let o = 100e-12 - k * step
      end
      let offsets[k] = o
      alterparam offset = $&o
      reset
      tran 0.5p 4n 0 2p
      meas tran qend FIND v(Q) AT=3.9n
      meas tran qhigh MAX v(Q) FROM=0.2n TO=3.9n
      meas tran qlow MIN v(Q) FROM=0.2n TO=3.9n
      let stored = 0
      if abs(qend - level_new) < half
        let stored = 1
      end
      let excursion = qhigh - level_old
      if edge = 1
        let excursion = level_old - qlow
      end
      let delay = 0
      if check = 0 & stored = 1
        if edge = 0
          meas tran dq TRIG v(D) VAL=$&half RISE=1 TARG v(Q) VAL=$&half RISE=1
        else
          meas tran dq TRIG v(D) VAL=$&half FALL=1 TARG v(Q) VAL=$&half FALL=1
        end
        let delay = dq
        if delay < reference
          let reference = delay
        end
      end
      destroy all
      let outcomes[k] = stored
      let excursions[k] = excursion
      let delays[k] = delay
      if check = 0 & stored = 0
        let lost = k
      end
      if check = 1 & stored = 1
        let lost = k
      end
      let k = k + 1
    end
    if check = 0
      let transparent[edge] = delays[0]
    end

    * EDGE WHERE THE STORE IS LOST
    if lost > 0
      let a = offsets[lost - 1]
      let b = offsets[lost]
      let n = 0
      while n < bisections
        let o = (a + b) / 2
        alterparam offset = $&o
        reset
        tran 0.5p 4n 0 2p
        meas tran qend FIND v(Q) AT=3.9n
        let stored = 0
        if abs(qend - level_new) < half
          let stored = 1
        end
        if check = 0 & stored = 1
          if edge = 0
            meas tran dq TRIG v(D) VAL=$&half RISE=1 TARG v(Q) VAL=$&half RISE=1
          else
            meas tran dq TRIG v(D) VAL=$&half FALL=1 TARG v(Q) VAL=$&half FALL=1
          end
          let delay = dq
          if delay < reference
            let reference = delay
          end
        end
        destroy all
        if (check = 0 & stored = 1) | (check = 1 & stored = 0)
          let a = o
        else
          let b = o
        end
        let n = n + 1
      end
    end
    if check = 0
      let references[edge] = reference
    end

    * CRITERION
    let threshold = 1.1 * reference
    let failing = -1
    let k = 0
    while k <= lost & failing < 0
      if check = 0
        if outcomes[k] = 0 | delays[k] > threshold
          let failing = k
        end
      else
        if outcomes[k] = 1 | excursions[k] >= disturbance
          let failing = k
        end
      end
      let k = k + 1
    end
    if failing > 0
      let a = offsets[failing - 1]
      let b = offsets[failing]
      let n = 0
      while n < bisections
        let o = (a + b) / 2
        alterparam offset = $&o
        reset
        tran 0.5p 4n 0 2p
        meas tran qend FIND v(Q) AT=3.9n
        meas tran qhigh MAX v(Q) FROM=0.2n TO=3.9n
        meas tran qlow MIN v(Q) FROM=0.2n TO=3.9n
        let stored = 0
        if abs(qend - level_new) < half
          let stored = 1
        end
        let excursion = qhigh - level_old
        if edge = 1
          let excursion = level_old - qlow
        end
        let bad = 0
        if check = 0
          if stored = 0
            let bad = 1
          else
            if edge = 0
              meas tran dq TRIG v(D) VAL=$&half RISE=1 TARG v(Q) VAL=$&half RISE=1
            else
              meas tran dq TRIG v(D) VAL=$&half FALL=1 TARG v(Q) VAL=$&half FALL=1
            end
            if dq > threshold
              let bad = 1
            end
          end
        else
          if stored = 1 | excursion >= disturbance
            let bad = 1
          end
        end
        destroy all
        if bad = 1
          let b = o
        else
          let a = o
        end
        let n = n + 1
      end
      let results[2 * check + edge] = a
      let results[4 + 2 * check + edge] = 1
    end
    let check = check + 1
  end
  let edge = edge + 1
end

* CLOCK TO Q
* CLK closes on Q low, D rises while the latch is opaque, CLK opens and Q rises; then the same for Q falling.
* A vector in brackets takes numbers only, so each ramp's end is worked out first.
let r = 50e-12 / 0.6
let e1 = 0.5e-9 + r
let e2 = 1.5e-9 + r
let e3 = 2.5e-9 + r
let e4 = 3.5e-9 + r
let e5 = 4.5e-9 + r
let e6 = 5.5e-9 + r
alter @VC[pwl] = [ 0 $&supply 0.5e-9 $&supply $&e1 0 2.5e-9 0 $&e3 $&supply 3.5e-9 $&supply $&e4 0 5.5e-9 0 $&e6 $&supply ]
alter @VD[pwl] = [ 0 0 1.5e-9 0 $&e2 $&supply 4.5e-9 $&supply $&e5 0 ]
tran 0.5p 7n 0 2p
meas tran cq_rise TRIG v(CLK) VAL=$&half RISE=1 TARG v(Q) VAL=$&half RISE=1
meas tran cq_fall TRIG v(CLK) VAL=$&half RISE=2 TARG v(Q) VAL=$&half FALL=1

* FIGURES
* A sweep that never lost its store, or failed at its safe end, prints none of its figures.
let setup_rise_ps = results[0] * 1e12
let setup_fall_ps = results[1] * 1e12
let hold_rise_ps = results[2] * 1e12
let hold_fall_ps = results[3] * 1e12
let reference_rise_ps = references[0] * 1e12
let reference_fall_ps = references[1] * 1e12
let tpdq_rise_ps = transparent[0] * 1e12
let tpdq_fall_ps = transparent[1] * 1e12
let tpcq_rise_ps = cq_rise * 1e12
let tpcq_fall_ps = cq_fall * 1e12
let found = results[4] * results[5] * results[6] * results[7]
if found = 1
  echo "setup_rise_ps = $&setup_rise_ps"
  echo "setup_fall_ps = $&setup_fall_ps"
  echo "hold_rise_ps = $&hold_rise_ps"
  echo "hold_fall_ps = $&hold_fall_ps"
  let setup_ps = max(setup_rise_ps, setup_fall_ps)
  let hold_ps = max(hold_rise_ps, hold_fall_ps)
  echo "setup_ps = $&setup_ps"
  echo "hold_ps = $&hold_ps"
end
echo "reference_rise_ps = $&reference_rise_ps"
echo "reference_fall_ps = $&reference_fall_ps"
echo "tpdq_rise_ps = $&tpdq_rise_ps"
echo "tpdq_fall_ps = $&tpdq_fall_ps"
let tpdq_ps = max(tpdq_rise_ps, tpdq_fall_ps)
echo "tpdq_ps = $&tpdq_ps"
echo "tpcq_rise_ps = $&tpcq_rise_ps"
echo "tpcq_fall_ps = $&tpcq_fall_ps"
let tpcq_ps = max(tpcq_rise_ps, tpcq_fall_ps)
let tccq_ps = min(tpcq_rise_ps, tpcq_fall_ps)
echo "tpcq_ps = $&tpcq_ps"
echo "tccq_ps = $&tccq_ps"
.endc
.end
