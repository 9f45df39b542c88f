Eurilo PFD and TDC testbench

* Tighten the charge tolerance
* With the default the steps grow to 100 ps on the lines and the taps move by tens of
* picoseconds. At 1e-16 they stay within 0.5 ps of a 1 ps fixed-step run.
.options chgtol=1e-16 bypass=1 klu

* Power the bench and the blocks from separate sources
vbench vdd_bench 0 {vdd}
vdut vdd_dut 0 {vdd}

* Generate the reference at 100 MHz and leave the feedback edges to the control block
vref ref_source 0 pulse({vdd} 0 2n 50p 50p 1.5n 10n)
vfb fb_source 0 pwl(0 {vdd} 1n {vdd})

* Drive the PFD through kit inverters, as the DTC and the divider retiming flip-flop would
xref_driver ref_source 0 0 vdd_bench vdd_bench ref sky130_fd_sc_hd__inv_1
xfb_driver fb_source 0 0 vdd_bench vdd_bench fb sky130_fd_sc_hd__inv_1
* wire estimates
cw_ref ref 0 3f
cw_fb fb 0 3f

xpfd vdd_dut 0 ref fb up dn eurilo_pfd
xtdc vdd_dut 0 up dn q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 sign done eurilo_tdc

* Load the outputs with the logic registers
* Each output drives one D pin (1.7 fF) and 3 fF of wire. done drives the clock pins of 17
* registers (31 fF) and 20 fF of wire.
c_q0 q0 0 5f
c_q1 q1 0 5f
c_q2 q2 0 5f
c_q3 q3 0 5f
c_q4 q4 0 5f
c_q5 q5 0 5f
c_q6 q6 0 5f
c_q7 q7 0 5f
c_q8 q8 0 5f
c_q9 q9 0 5f
c_q10 q10 0 5f
c_q11 q11 0 5f
c_q12 q12 0 5f
c_q13 q13 0 5f
c_q14 q14 0 5f
c_q15 q15 0 5f
c_sign sign 0 5f
c_done done 0 51f

.save v(ref) v(fb) v(done) v(sign) v(xtdc.start16) i(vdut)
.save v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)
.save v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)

.control
let vsup = @vbench[dc]
let half = vsup/2
let period = 10e-9
let first_edge = 2e-9

* Pick the expected step from the corner supply
* It only scales the sweep. A wrong guess costs resolution or range, which the figures show.
let expected = 8e-12
if vsup < 1.75
  let expected = 10.8e-12
end
if vsup > 1.85
  let expected = 7.1e-12
end

* Sweep in two passes
* The first pass is a grid one expected step apart out to 20.5 steps, which reaches past the 16th
* threshold even when a mismatch sample moves the PFD zero by 28 ps, and it steps over zero. The
* second pass adds the midpoint of every transition's bracket, so every transition ends within a
* bracket of half a step, in 77 conversions. Each further pass would halve the brackets for 34
* more conversions, which the CPU time of the bench does not allow.
let grid_points = 42
let passes = 2
let capacity = grid_points + 33
let positions = vector(capacity)*0
let levels = vector(capacity)*0
let signs = vector(capacity)*0
let delays = vector(capacity)*0
let early_delays = vector(capacity)*0
let unstable = vector(capacity)*0
let late = vector(capacity)*0
let stored = 0
let energy = 0
let duration = 0
let drift = 0
let gain = 1
let lower = vector(33)*0
let upper = vector(33)*0

* Add one conversion 5 ns each way to the end of the first pass
* Their later edge comes after done, so each must read all ones with its sign. The fb-early one
* goes first, because after the fb-late one its fb edge would share a cycle with that one's.
let far = 5e-9
let far_count = 2
let far_delays = vector(far_count)*0
let far_errors = 0
let far_wrong_signs = 0
let far_late = 0
let far_rearm = 0
let pass = 1
while pass <= passes

  * Plan the intervals of this pass
  let planned = vector(capacity + 1)*0
  let planned[0] = 24*expected
  if pass eq 2
    let planned[0] = -24*expected
  end
  let count = 1
  if pass eq 1
    let i = 0
    while i < grid_points
      let planned[count] = (i - grid_points/2 + 0.5)*expected
      let count = count + 1
      let i = i + 1
    end
  else
    let j = 0
    while j < 33
      let target = (lower[j] + upper[j])/2
      let wanted = (lower[j] gt -1e5)*(upper[j] lt 1e5)*(upper[j] - lower[j] gt 0.05)
      let n = 1
      while n < count
        if abs(planned[n] - (target*1e-12 - drift)/gain) < 0.02e-12
          let wanted = 0
        end
        let n = n + 1
      end
      if wanted
        let planned[count] = (target*1e-12 - drift)/gain
        let count = count + 1
      end
      let j = j + 1
    end
  end
  let total = count
  if pass eq 1
    let planned[count] = -far
    let planned[count + 1] = far
    let total = count + far_count
  end

  * Place the feedback edges
  let points = vector(8*total + 2)*0
  let points[1] = vsup
  let k = 0
  while k < total
    let edge = first_edge + k*period + planned[k]
    let points[8*k+2] = edge
    let points[8*k+3] = vsup
    let points[8*k+4] = edge + 50e-12
    let points[8*k+5] = 0
    let points[8*k+6] = edge + 1.55e-9
    let points[8*k+7] = 0
    let points[8*k+8] = edge + 1.6e-9
    let points[8*k+9] = vsup
    let k = k + 1
  end
  alter @vfb[pwl] = points

  let sweep_end = first_edge + count*period
  let stop_time = first_edge + total*period
  echo "tdc: pass $&pass, simulating $&total conversions"
  tran 10p $&stop_time 0 1n

  * Decode each conversion after the warm-up
  * The code is sampled 100 ps before done, as a register would take it, and again 2 ns after.
  let code = (v(q0) gt half) + (v(q1) gt half) + (v(q2) gt half) + (v(q3) gt half)
  let code = code + (v(q4) gt half) + (v(q5) gt half) + (v(q6) gt half) + (v(q7) gt half)
  let code = code + (v(q8) gt half) + (v(q9) gt half) + (v(q10) gt half) + (v(q11) gt half)
  let code = code + (v(q12) gt half) + (v(q13) gt half) + (v(q14) gt half) + (v(q15) gt half)
  let sign_bit = v(sign) gt half
  let armed = (v(done) gt half) + (v(xtdc.start16) gt half)
  let k = 1
  while k < count
    let window = first_edge + k*period - 1e-9
    meas tran ref_edge when v(ref)=$&half rise=1 td=$&window > /dev/null
    meas tran fb_edge when v(fb)=$&half rise=1 td=$&window > /dev/null
    meas tran done_edge when v(done)=$&half rise=1 td=$&window > /dev/null
    let sample_time = done_edge - 100e-12
    let hold_time = done_edge + 2e-9

    * Check the re-arm 0.5 ns before the next conversion's earlier edge
    let rearm_time = first_edge + (k+1)*period - 0.5e-9
    if planned[k+1] < 0
      let rearm_time = rearm_time + planned[k+1]
    end
    meas tran code_sample find code at=$&sample_time > /dev/null
    meas tran code_hold find code at=$&hold_time > /dev/null
    meas tran sign_sample find sign_bit at=$&sample_time > /dev/null
    meas tran sign_hold find sign_bit at=$&hold_time > /dev/null
    meas tran still_high find armed at=$&rearm_time > /dev/null
    let positions[stored] = (fb_edge - ref_edge)*1e12
    let levels[stored] = (2*sign_sample - 1)*(code_sample + 0.5)
    let signs[stored] = sign_sample
    let delays[stored] = (done_edge - ref_edge)*1e12
    let early_delays[stored] = (done_edge - fb_edge)*1e12
    if fb_edge > ref_edge
      let delays[stored] = (done_edge - fb_edge)*1e12
      let early_delays[stored] = (done_edge - ref_edge)*1e12
    end
    let unstable[stored] = (code_sample ne code_hold) + (sign_sample ne sign_hold) gt 0
    let late[stored] = still_high gt 0
    let stored = stored + 1
    let k = k + 1
    if k % 20 eq 0
      echo "tdc: decoded $&k of $&count"
    end
  end

  * Decode the far conversions against their earlier edge
  let k = count
  while k < total
    let window = first_edge + k*period - 1e-9
    if planned[k] < 0
      let window = window + planned[k]
    end
    meas tran ref_edge when v(ref)=$&half rise=1 td=$&window > /dev/null
    meas tran fb_edge when v(fb)=$&half rise=1 td=$&window > /dev/null
    let earlier_edge = ref_edge
    if fb_edge < ref_edge
      let earlier_edge = fb_edge
    end
    meas tran done_edge when v(done)=$&half rise=1 td=$&earlier_edge > /dev/null
    let sample_time = done_edge - 100e-12
    let hold_time = done_edge + 2e-9
    let rearm_time = stop_time - 0.5e-9
    if k + 1 < total
      let rearm_time = first_edge + (k+1)*period - 0.5e-9
      if planned[k+1] < 0
        let rearm_time = rearm_time + planned[k+1]
      end
    end
    meas tran code_sample find code at=$&sample_time > /dev/null
    meas tran code_hold find code at=$&hold_time > /dev/null
    meas tran sign_sample find sign_bit at=$&sample_time > /dev/null
    meas tran sign_hold find sign_bit at=$&hold_time > /dev/null
    meas tran still_high find armed at=$&rearm_time > /dev/null
    let far_delays[k - count] = (done_edge - earlier_edge)*1e12
    let far_errors = far_errors + (code_sample ne 16)
    let far_wrong_signs = far_wrong_signs + (sign_sample ne (fb_edge gt ref_edge))
    let far_late = far_late + ((code_sample ne code_hold) + (sign_sample ne sign_hold) gt 0)
    let far_rearm = far_rearm + (still_high gt 0)
    let k = k + 1
  end

  meas tran supply_current avg i(vdut) from=$&first_edge to=$&sweep_end > /dev/null
  let energy = energy + supply_current*(sweep_end - first_edge)
  let duration = duration + sweep_end - first_edge

  * Fit the measured intervals against the planned ones on the grid
  * The bench drivers and the PFD inputs shift the intervals by a picosecond or so, and the
  * midpoints of the second pass are aimed through this fit.
  if pass eq 1
    let x = vector(count - 1)*0
    let y = vector(count - 1)*0
    let k = 1
    while k < count
      let x[k-1] = planned[k]
      let y[k-1] = positions[k-1]*1e-12
      let k = k + 1
    end
    let gain = mean((x - mean(x))*(y - mean(y)))/mean((x - mean(x))*(x - mean(x)))
    let drift = mean(y) - gain*mean(x)
  end

  * Bracket every transition of the decoded level, from -16.5 through zero to +16.5
  let j = 0
  while j < 33
    let boundary = j - 16
    let lower[j] = -1e6
    let upper[j] = 1e6
    let k = 0
    while k < stored
      if levels[k] < boundary
        if positions[k] > lower[j]
          let lower[j] = positions[k]
        end
      end
      if levels[k] > boundary
        if positions[k] < upper[j]
          let upper[j] = positions[k]
        end
      end
      let k = k + 1
    end
    let j = j + 1
  end

  let pass = pass + 1
end

* Take the code widths between the transitions
let transitions = (lower + upper)/2
let j = 0
while j < 33
  if upper[j] - lower[j] > 2*expected*1e12
    echo "tdc: transition $&j is not bracketed"
  end
  let j = j + 1
end
let widths = vector(32)*0
let j = 0
while j < 32
  let widths[j] = transitions[j+1] - transitions[j]
  let j = j + 1
end
let resolution = vecmax(upper - lower)
echo "tdc: $&stored conversions, widest bracket $&resolution ps"
let code1_early = transitions[15]
let sign_boundary = transitions[16]
let code1_late = transitions[17]
echo "tdc: code 1 transitions at $&code1_early and $&code1_late ps, sign at $&sign_boundary ps"

let step_ps = vecmax(widths)
let step_min_ps = vecmin(widths)
let step_mean_ps = (transitions[32] - transitions[0])/32
let offset_ps = transitions[17] + transitions[15]
let range_ps = transitions[32]
if -transitions[0] < range_ps
  let range_ps = -transitions[0]
end
let valid = vector(capacity)*0
let k = 0
while k < stored
  let valid[k] = 1
  let k = k + 1
end
let wrong = valid*((positions gt step_mean_ps)*(1 - signs) + (positions lt -step_mean_ps)*signs)
let sign_errors = mean(wrong)*length(wrong) + far_wrong_signs
let done_delay_ps = vecmax(valid*delays)
let late_codes = mean(valid*unstable)*length(valid) + far_late
let rearm_errors = mean(valid*late)*length(valid) + far_rearm
let saturation_errors = far_errors

* Take done after the earlier edge, at 5 ns each way and over the sweep
let done_after_earlier_fb_early_ps = far_delays[0]
let done_after_earlier_fb_late_ps = far_delays[1]
let done_after_earlier_ps = vecmax(far_delays)
let done_after_earlier_sweep_max_ps = vecmax(valid*early_delays)
let done_after_earlier_sweep_min_ps = done_after_earlier_sweep_max_ps
let k = 0
while k < stored
  if early_delays[k] < done_after_earlier_sweep_min_ps
    let done_after_earlier_sweep_min_ps = early_delays[k]
  end
  let k = k + 1
end
let power_mw = -energy/duration*vsup*1e3

echo "step_ps = $&step_ps"
echo "step_mean_ps = $&step_mean_ps"
echo "step_min_ps = $&step_min_ps"
echo "offset_ps = $&offset_ps"
echo "range_ps = $&range_ps"
echo "done_delay_ps = $&done_delay_ps"
echo "done_after_earlier_ps = $&done_after_earlier_ps"
echo "done_after_earlier_fb_late_ps = $&done_after_earlier_fb_late_ps"
echo "done_after_earlier_fb_early_ps = $&done_after_earlier_fb_early_ps"
echo "done_after_earlier_sweep_min_ps = $&done_after_earlier_sweep_min_ps"
echo "done_after_earlier_sweep_max_ps = $&done_after_earlier_sweep_max_ps"
echo "sign_errors = $&sign_errors"
echo "late_codes = $&late_codes"
echo "rearm_errors = $&rearm_errors"
echo "saturation_errors = $&saturation_errors"
echo "power_mw = $&power_mw"
.endc

.end
