* obc_dlat_x1 setup, hold and CLK pulse at one pair of D and CLK slews, and the stored level at the Liberty's values
.param data_slew = 50p clock_slew = 50p
.param pulse = 0 read_setup_rise = 0 read_setup_fall = 0 read_hold_rise = 0 read_hold_fall = 0 read_pulse = 0
.csparam pulse = {pulse}
.csparam data_slew = {data_slew}
.csparam clock_slew = {clock_slew}
.csparam read_setup_rise = {read_setup_rise}
.csparam read_setup_fall = {read_setup_fall}
.csparam read_hold_rise = {read_hold_rise}
.csparam read_hold_fall = {read_hold_fall}
.csparam read_pulse = {read_pulse}
VDD VDD 0 {vdd}
VSS VSS 0 0
VD D 0 PWL(0 0 1n 0 2n 0)
VC CLK 0 PWL(0 0 1n 0 2n 0)
XDUT D CLK Q VDD VSS obc_dlat_x1
CLOAD Q 0 5f

.control
set num_threads=1

* LEVELS AND STEPS
* Vectors made before the first run stay in the constant plot when each run's plot is destroyed. Ramps run from
* 0% to 100% over a slew / 0.6. The walk's step and its safe ends grow with the ramps, and each bisection halves
* the step until the bracket is under 0.16 ps. The time step is a twentieth of the faster ramp, at most 10 ps,
* since Q's edge stays fast under slow ramps and a coarser step scatters D-to-Q. It is at least 2 ps, since ngspice
* steps finely after each PWL corner anyway. At 6 ps ramps a 0.5 ps step moved no figure by more than 0.16 ps and
* made the runs two to three times as long.
let supply = @VDD[dc]
let half = 0.5 * supply
let disturbance = 0.1 * supply
let data_ramp = data_slew / 0.6
let clock_ramp = clock_slew / 0.6
let scale = (data_slew + clock_slew) / 100e-12
if scale < 1
  let scale = 1
end
let step = 10e-12 * scale
let bisections = 0
let width = step
while width > 0.16e-12
  let width = width / 2
  let bisections = bisections + 1
end
let tmax = 10e-12
if data_ramp / 20 < tmax
  let tmax = data_ramp / 20
end
if clock_ramp / 20 < tmax
  let tmax = clock_ramp / 20
end
if tmax < 2e-12
  let tmax = 2e-12
end
let spread = (data_ramp + clock_ramp) / 2
let safe_setup = 320e-12 + spread
let safe_hold = 20e-12 + spread
let safe_pulse = 320e-12 + clock_ramp
let most = 80
let lead = 0.3e-9
let settle = 1.5e-9

* TASKS
* 0 to 5 sweep setup, hold and the pulse for D rising and falling, and 6 to 11 place D, or the pulse, at the
* Liberty's value of the same check and edge. A run with pulse = 1 takes the pulse's tasks only, and one with
* pulse = 0 the others.
let checks = vector(12) * 0
let edges = vector(12) * 0
let placed = vector(12) * 0
let taken = vector(12) * 0
let task = 0
while task < 12
  let edges[task] = task - 2 * floor(task / 2)
  let checks[task] = floor(task / 2) - 3 * floor(task / 6)
  if task >= 6
    let placed[task] = 1
  end
  if checks[task] = 2 & pulse = 1
    let taken[task] = 1
  end
  if checks[task] < 2 & pulse = 0
    let taken[task] = 1
  end
  let task = task + 1
end
let reads = vector(6) * 0
let reads[0] = read_setup_rise
let reads[1] = read_setup_fall
let reads[2] = read_hold_rise
let reads[3] = read_hold_fall
let reads[4] = read_pulse
let reads[5] = read_pulse

let results = vector(6) * 0
let found = vector(6) * 0
let references = vector(2) * 0
let stores = vector(6) * 0
let placed_delays = vector(6) * 0
let placed_excursions = vector(6) * 0
let offsets = vector(80) * 0
let outcomes = vector(80) * 0
let excursions = vector(80) * 0
let delays = vector(80) * 0
let check = 0
let edge = 0
let sense = 0
let level_old = 0
let level_new = 0
let phase = 0
let k = 0
let n = 0
let lost = 0
let failing = 0
let o = 0
let a = 0
let b = 0
let reference = 1
let threshold = 0
let stored = 0
let excursion = 0
let delay = 0
let held = 1
let bad = 0
let closing = 0
let data_mid = 0
let last = 0
let stop = 0
let middle = 0
let h = 0
let peak = 0
let t1 = 0
let t2 = 0
let t3 = 0
let t4 = 0
let t5 = 0
let t6 = 0
let qat = 0
let before = 0
let clock_end = 0
let pulse_end = 0

let task = 0
while task < 12
  let check = checks[task]
  let edge = edges[task]
  let level_old = supply * edge
  let level_new = supply * (1 - edge)
  let sense = -1
  if check = 1
    let sense = 1
  end
  let reference = 1
  let phase = 0
  let k = 0
  let n = 0
  let lost = -1
  if placed[task] = 1
    let phase = 3
  end
  if taken[task] = 0
    let phase = 4
  end

  * Phase 0 walks from the safe end, 1 bisects the edge where the store is lost, 2 bisects the criterion's
  * crossing, 3 is the one run at the Liberty's value, and 4 ends the task.
  while phase < 4
    if phase = 0
      let o = safe_setup - k * step
      if check = 1
        let o = safe_hold - k * step
      end
      if check = 2
        let o = safe_pulse - k * step
      end
    end
    if phase = 1 | phase = 2
      let o = (a + b) / 2
    end
    if phase = 3
      let o = reads[task - 6]
    end

    * ONE RUN
    * A constraint run moves D at the offset o from CLK's closing 50% point, before it for setup and after it
    * for hold. A pulse run closes CLK on the old level, moves D and opens CLK for a pulse of o between its 50%
    * points, a triangle that stops short of VDD where o is shorter than the ramp. The edges start 0.3 ns in, and
    * each run ends 1.5 ns after its last edge.
    if check < 2
      let closing = lead + clock_ramp / 2
      if lead + data_ramp / 2 - sense * o > closing
        let closing = lead + data_ramp / 2 - sense * o
      end
      let data_mid = closing + sense * o
      let t1 = closing - clock_ramp / 2
      let t2 = closing + clock_ramp / 2
      let t3 = data_mid - data_ramp / 2
      let t4 = data_mid + data_ramp / 2
      let last = t2
      if t4 > last
        let last = t4
      end
      let stop = last + settle
      alter @VC[pwl] = [ 0 $&supply $&t1 $&supply $&t2 0 ]
      alter @VD[pwl] = [ 0 $&level_old $&t3 $&level_old $&t4 $&level_new ]
    else
      let t1 = lead
      let t2 = t1 + clock_ramp
      let t3 = t2 + 0.5e-9
      let t4 = t3 + data_ramp
      let middle = t4 + 0.5e-9 + clock_ramp / 2
      let h = o
      if clock_ramp < h
        let h = clock_ramp
      end
      let peak = supply * (0.5 + h / (2 * clock_ramp))
      let t5 = middle + h / 2
      let t6 = middle + o - h / 2 + 1e-15
      let pulse_end = middle + o + clock_ramp / 2
      let before = middle - clock_ramp / 2
      let stop = pulse_end + settle
      alter @VC[pwl] = [ 0 $&supply $&t1 $&supply $&t2 0 $&before 0 $&t5 $&peak $&t6 $&peak $&pulse_end 0 ]
      alter @VD[pwl] = [ 0 $&level_old $&t3 $&level_old $&t4 $&level_new ]
    end
    tran 0.5p $&stop 0 $&tmax
    let qat = stop - 0.1e-9
    meas tran qend FIND v(Q) AT=$&qat
    meas tran qhigh MAX v(Q) FROM=0.2n TO=$&qat
    meas tran qlow MIN v(Q) FROM=0.2n TO=$&qat
    let stored = 0
    if abs(qend - level_new) < half
      let stored = 1
    end
    let excursion = qhigh - level_old
    if edge = 1
      let excursion = level_old - qlow
    end
    if check = 2
      let qat = before - 10e-12
      meas tran qbefore FIND v(Q) AT=$&qat
      if abs(qbefore - level_old) > disturbance
        let held = 0
      end
    end
    let delay = 0
    if check = 0 & stored = 1
      if edge = 0
        meas tran dq TRIG v(D) VAL=$&half RISE=1 TARG v(Q) VAL=$&half RISE=1
      else
        meas tran dq TRIG v(D) VAL=$&half FALL=1 TARG v(Q) VAL=$&half FALL=1
      end
      let delay = dq
    end
    destroy all

    * NEXT OFFSET
    if check = 0 & stored = 1 & delay < reference & phase < 2
      let reference = delay
    end
    if phase = 3
      let stores[task - 6] = stored
      let placed_delays[task - 6] = delay
      let placed_excursions[task - 6] = excursion
      let phase = 4
    end
    if phase = 2
      let bad = 0
      if check = 0 & (stored = 0 | delay > threshold)
        let bad = 1
      end
      if check = 1 & (stored = 1 | excursion >= disturbance)
        let bad = 1
      end
      if bad = 1
        let b = o
      else
        let a = o
      end
      let n = n + 1
      if n >= bisections
        let results[task] = a
        let found[task] = 1
        let phase = 4
      end
    end
    if phase = 1
      if (check = 0 & stored = 1) | (check = 2 & stored = 1)
        let a = o
      else
        let b = o
      end
      let n = n + 1
      if n >= bisections & check = 2
        let results[task] = a
        let found[task] = 1
        let phase = 4
      end
      if n >= bisections & check = 0
        let threshold = 1.1 * reference
        let failing = -1
        let n = 0
        while n <= lost & failing < 0
          if outcomes[n] = 0 | delays[n] > threshold
            let failing = n
          end
          let n = n + 1
        end
        let n = 0
        let phase = 4
        if failing > 0
          let a = offsets[failing - 1]
          let b = offsets[failing]
          let phase = 2
        end
      end
    end
    if phase = 0
      let offsets[k] = o
      let outcomes[k] = stored
      let excursions[k] = excursion
      let delays[k] = delay
      if (check = 0 | check = 2) & stored = 0
        let lost = k
      end
      if check = 1 & (stored = 1 | excursion >= disturbance)
        let lost = k
      end
      if lost = 0
        let phase = 4
      end
      if lost > 0
        let a = offsets[lost - 1]
        let b = o
        let n = 0
        let phase = 1
        if check = 1
          let phase = 2
        end
      end
      let k = k + 1
      if k >= most
        let phase = 4
      end
    end
  end
  if check = 0 & placed[task] = 0
    let references[edge] = reference
  end
  let task = task + 1
end

* FIGURES
* A sweep that found no crossing prints no figure of its own, and the command fails on the missing name.
if pulse = 0
  let setup_rise_ps = results[0] * 1e12
  let setup_fall_ps = results[1] * 1e12
  let hold_rise_ps = results[2] * 1e12
  let hold_fall_ps = results[3] * 1e12
  let reference_rise_ps = references[0] * 1e12
  let reference_fall_ps = references[1] * 1e12
  if found[0] = 1
    echo "setup_rise_ps = $&setup_rise_ps"
  end
  if found[1] = 1
    echo "setup_fall_ps = $&setup_fall_ps"
  end
  if found[2] = 1
    echo "hold_rise_ps = $&hold_rise_ps"
  end
  if found[3] = 1
    echo "hold_fall_ps = $&hold_fall_ps"
  end
  echo "reference_rise_ps = $&reference_rise_ps"
  echo "reference_fall_ps = $&reference_fall_ps"
  let placed_setup_rise_stored = stores[0]
  let placed_setup_fall_stored = stores[1]
  let placed_hold_rise_stored = stores[2]
  let placed_hold_fall_stored = stores[3]
  let placed_setup_rise_delay_ps = placed_delays[0] * 1e12
  let placed_setup_fall_delay_ps = placed_delays[1] * 1e12
  let placed_hold_rise_excursion = placed_excursions[2] / supply
  let placed_hold_fall_excursion = placed_excursions[3] / supply
  echo "placed_setup_rise_stored = $&placed_setup_rise_stored"
  echo "placed_setup_fall_stored = $&placed_setup_fall_stored"
  echo "placed_hold_rise_stored = $&placed_hold_rise_stored"
  echo "placed_hold_fall_stored = $&placed_hold_fall_stored"
  echo "placed_setup_rise_delay_ps = $&placed_setup_rise_delay_ps"
  echo "placed_setup_fall_delay_ps = $&placed_setup_fall_delay_ps"
  echo "placed_hold_rise_excursion = $&placed_hold_rise_excursion"
  echo "placed_hold_fall_excursion = $&placed_hold_fall_excursion"
else
  let pulse_rise_ps = results[4] * 1e12
  let pulse_fall_ps = results[5] * 1e12
  if found[4] = 1 & held = 1
    echo "pulse_rise_ps = $&pulse_rise_ps"
  end
  if found[5] = 1 & held = 1
    echo "pulse_fall_ps = $&pulse_fall_ps"
  end
  let placed_pulse_rise_stored = stores[4]
  let placed_pulse_fall_stored = stores[5]
  echo "placed_pulse_rise_stored = $&placed_pulse_rise_stored"
  echo "placed_pulse_fall_stored = $&placed_pulse_fall_stored"
end
.endc
.end
