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

* Build the interval list
* One warm-up conversion, two coarse points on each side out to 26 steps, and fine points a
* third of a step apart out to 22 steps. The fine grid reaches past the 16th threshold by more
* than the PFD offset of a mismatch sample (up to 28 ps at tt), and it avoids zero, where the sign
* is a toss.
let fine_points = 132
let fine_step = expected/3
let count = fine_points + 5
let intervals = vector(count)*0
let intervals[1] = -26*expected
let intervals[2] = -24*expected
let j = 0
while j < fine_points
  let intervals[3+j] = (j - (fine_points - 1)/2)*fine_step
  let j = j + 1
end
let intervals[count-2] = 24*expected
let intervals[count-1] = 26*expected

* Place the feedback edges
let points = vector(8*count + 2)*0
let points[1] = vsup
let k = 0
while k < count
  let edge = first_edge + k*period + intervals[k]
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

let stop_time = first_edge + count*period
echo "tdc: simulating $&count conversions"
tran 10p $&stop_time 0 1n

* Decode each conversion
* The code is sampled 100 ps before done, as a register would take it, and again 2 ns after.
let code = (v(q0) gt half) + (v(q1) gt half) + (v(q2) gt half) + (v(q3) gt half)
let code = code + (v(q4) gt half) + (v(q5) gt half) + (v(q6) gt half) + (v(q7) gt half)
let code = code + (v(q8) gt half) + (v(q9) gt half) + (v(q10) gt half) + (v(q11) gt half)
let code = code + (v(q12) gt half) + (v(q13) gt half) + (v(q14) gt half) + (v(q15) gt half)
let sign_bit = v(sign) gt half
let armed = (v(done) gt half) + (v(xtdc.start16) gt half)

let measured = vector(count)*0
let codes = vector(count)*0
let signs = vector(count)*0
let delays = vector(count)*0
let unstable = vector(count)*0
let late = vector(count)*0
let k = 0
while k < count
  let window = first_edge + k*period - 1e-9
  meas tran ref_edge when v(ref)=$&half rise=1 td=$&window > /dev/null
  meas tran fb_edge when v(fb)=$&half rise=1 td=$&window > /dev/null
  meas tran done_edge when v(done)=$&half rise=1 td=$&window > /dev/null
  let sample_time = done_edge - 100e-12
  let hold_time = done_edge + 2e-9
  let rearm_time = first_edge + (k+1)*period - 0.5e-9
  meas tran code_sample find code at=$&sample_time > /dev/null
  meas tran code_hold find code at=$&hold_time > /dev/null
  meas tran sign_sample find sign_bit at=$&sample_time > /dev/null
  meas tran sign_hold find sign_bit at=$&hold_time > /dev/null
  meas tran still_high find armed at=$&rearm_time > /dev/null
  let measured[k] = (fb_edge - ref_edge)*1e12
  let codes[k] = code_sample
  let signs[k] = sign_sample
  let delays[k] = (done_edge - ref_edge)*1e12
  if fb_edge > ref_edge
    let delays[k] = (done_edge - fb_edge)*1e12
  end
  let unstable[k] = (code_sample ne code_hold) + (sign_sample ne sign_hold) gt 0
  let late[k] = still_high gt 0
  let k = k + 1
  if k % 20 eq 0
    echo "tdc: decoded $&k of $&count"
  end
end

* Drop the warm-up conversion and split the fine points by sign
let used = vector(count) gt 0
let fine = used*(abs(measured) lt 22.5*expected*1e12)
let positive = fine*(measured gt 0)
let negative = fine*(measured lt 0)
let spacing = fine_step*1e12
let first_positive = vecmin(measured + 1e6*(1 - positive))
let first_negative = vecmin(-measured + 1e6*(1 - negative))

* Locate the thresholds by code density, with the sign boundary as zero
let sign_low = fine*(signs lt 0.5)
let boundary = vecmin(measured + 1e6*(1 - fine)) - spacing/2 + spacing*mean(sign_low)*length(sign_low)
let upper = vector(17)*0
let lower = vector(17)*0
let m = 1
while m < 17
  let below_positive = positive*(codes lt m)
  let below_negative = negative*(codes lt m)
  let upper[m] = first_positive - spacing/2 + spacing*mean(below_positive)*length(below_positive)
  let lower[m] = first_negative - spacing/2 + spacing*mean(below_negative)*length(below_negative)
  let m = m + 1
end

* Take the code widths from the sign boundary out to the 16th threshold on each side
let widths = vector(32)*0
let widths[0] = upper[1] - boundary
let widths[16] = lower[1] + boundary
let m = 2
while m < 17
  let widths[m-1] = upper[m] - upper[m-1]
  let widths[m+15] = lower[m] - lower[m-1]
  let m = m + 1
end

let step_ps = vecmax(widths)
let step_min_ps = vecmin(widths)
let step_mean_ps = (upper[16] + lower[16])/32
let offset_ps = upper[1] - lower[1]
let range_ps = upper[16]
if lower[16] < upper[16]
  let range_ps = lower[16]
end
let wrong = used*((measured gt step_mean_ps)*(1 - signs) + (measured lt -step_mean_ps)*signs)
let sign_errors = mean(wrong)*length(wrong)
let done_delay_ps = vecmax(used*delays)
let late_codes = mean(used*unstable)*length(unstable)
let rearm_errors = mean(used*late)*length(late)

meas tran supply_current avg i(vdut) from=$&first_edge to=$&stop_time > /dev/null
let power_mw = -supply_current*vsup*1e3

echo "step_ps = $&step_ps"
echo "step_mean_ps = $&step_mean_ps"
echo "step_min_ps = $&step_min_ps"
echo "offset_ps = $&offset_ps"
echo "range_ps = $&range_ps"
echo "done_delay_ps = $&done_delay_ps"
echo "sign_errors = $&sign_errors"
echo "late_codes = $&late_codes"
echo "rearm_errors = $&rearm_errors"
echo "power_mw = $&power_mw"
.endc

.end
