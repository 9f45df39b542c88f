Eurilo DCO settling bench

* supplies, one per block so each power can be read
vdco vdd_dco 0 {vdd}
vbias vdd_bias 0 {vdd}
vbuf vdd_buf 0 {vdd}
vlogic vdd_logic 0 {vdd}

* blocks
xbias vdd_bias 0 en ibias_dco ibias_buf eurilo_bias
xcoil ta tb 0 eurilo_coil
xdco vdd_dco 0 ta tb ibias_dco coarse4 coarse3 coarse2 coarse1 coarse0
+ fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 eurilo_dco
xbuf vdd_buf 0 ta tb ibias_buf clk_div clk_out_p clk_out_n eurilo_buf

* buffer loads: transmitter input 50 fF a side, MMD first cell and prescaler clock about 20 fF
cop clk_out_p 0 50f
con clk_out_n 0 50f
cdiv clk_div 0 20f

* enable and codes through kit buffers, as the logic drives them
xden set_en 0 0 vdd_logic vdd_logic en sky130_fd_sc_hd__buf_2
xdc4 set_c4 0 0 vdd_logic vdd_logic coarse4 sky130_fd_sc_hd__buf_2
xdc3 set_c3 0 0 vdd_logic vdd_logic coarse3 sky130_fd_sc_hd__buf_2
xdc2 set_c2 0 0 vdd_logic vdd_logic coarse2 sky130_fd_sc_hd__buf_2
xdc1 set_c1 0 0 vdd_logic vdd_logic coarse1 sky130_fd_sc_hd__buf_2
xdc0 set_c0 0 0 vdd_logic vdd_logic coarse0 sky130_fd_sc_hd__buf_2
xdf7 set_f7 0 0 vdd_logic vdd_logic fine7 sky130_fd_sc_hd__buf_2
xdf6 set_f6 0 0 vdd_logic vdd_logic fine6 sky130_fd_sc_hd__buf_2
xdf5 set_f5 0 0 vdd_logic vdd_logic fine5 sky130_fd_sc_hd__buf_2
xdf4 set_f4 0 0 vdd_logic vdd_logic fine4 sky130_fd_sc_hd__buf_2
xdf3 set_f3 0 0 vdd_logic vdd_logic fine3 sky130_fd_sc_hd__buf_2
xdf2 set_f2 0 0 vdd_logic vdd_logic fine2 sky130_fd_sc_hd__buf_2
xdf1 set_f1 0 0 vdd_logic vdd_logic fine1 sky130_fd_sc_hd__buf_2
xdf0 set_f0 0 0 vdd_logic vdd_logic fine0 sky130_fd_sc_hd__buf_2

* code sources, stepped within one transient
ven set_en 0 pwl(0 {vdd} 1 {vdd})
vc4 set_c4 0 pwl(0 0 1 0)
vc3 set_c3 0 pwl(0 0 1 0)
vc2 set_c2 0 pwl(0 0 1 0)
vc1 set_c1 0 pwl(0 0 1 0)
vc0 set_c0 0 pwl(0 0 1 0)
vf7 set_f7 0 pwl(0 0 1 0)
vf6 set_f6 0 pwl(0 0 1 0)
vf5 set_f5 0 pwl(0 0 1 0)
vf4 set_f4 0 pwl(0 0 1 0)
vf3 set_f3 0 pwl(0 0 1 0)
vf2 set_f2 0 pwl(0 0 1 0)
vf1 set_f1 0 pwl(0 0 1 0)
vf0 set_f0 0 pwl(0 0 1 0)

* kick the tank with a differential current pulse, timed below
* A pulse between ta and tb leaves the common mode and the operating point alone.
ikick ta tb pwl(0 0 1 0)

.csparam supply={vdd}
.options method=trap
.save v(ta) v(tb)

.control

* timing: 6 ps steps give at least 50 a cycle up to 3.3 GHz
let step = 6e-12

* settling run
* One transient holds power-up at coarse 0 and fine 0, a fine step of 128 codes (the MSB alone),
* then the largest code steps, coarse 0 to 31 with fine 128 to 255 and back to coarse 0, fine 0.
* The tank is kicked 40 ns after enable, because the simulator has no noise to start it, and again
* 40 ns later for a corner whose tail was not yet on at the first kick (ss at -40 C). The second
* kick only shifts the phase of a running tank, which reads as out of tolerance for 4 ns.
* Frequency is timed from rising zero crossings of ta - tb (trapezoidal, 6 ps maximum step, linear
* interpolation) and averaged over windows of 20 periods (6 to 7.5 ns), one window starting every
* 0.5 ns. Windows of 10 periods read a few kHz of scatter but once 65 kHz off at ss and -40 C, from
* a single crossing 0.2 ps early, which the longer window halves. A step has settled at the end of
* the last window that is more than 50 kHz from the mean of the final 30 periods of its segment and
* whose neighbour 0.5 ns earlier is out as well.
* A lone window out of tolerance is skipped, because one crossing can still be 0.15 ps off (70 kHz
* over 20 periods at ff) while the windows on both sides agree within 1 kHz. A real error lasts for
* many overlapping windows. Lone windows are counted and printed. Power-up counts from the enable edge, and
* a power-up that has not settled by the end of its segment reads as the segment's length.
let t_en = 1e-9
let t_kick = 41e-9
let t_fine = 160e-9
let t_up = 190e-9
let t_down = 230e-9
let t_end = 275e-9
let edge = 50e-12
let window = 20
let rises = window + 1
let tolerance = 50e3
let settle_ns = vector(4)*0 - 1
let lone = vector(2)*0
let f_final = vector(4)*0

* program enable, codes and kick
let en_on = t_en + edge
alter @ven[pwl] = [ 0 0 $&t_en 0 $&en_on $&supply ]
let fine_on = t_fine + edge
let up_on = t_up + edge
let down_on = t_down + edge
alter @vf7[pwl] = [ 0 0 $&t_fine 0 $&fine_on $&supply $&t_down $&supply $&down_on 0 ]
let bit = 0
while bit < 7
  alter vf$&bit pwl = [ 0 0 $&t_up 0 $&up_on $&supply $&t_down $&supply $&down_on 0 ]
  let bit = bit + 1
end
let bit = 0
while bit < 5
  alter vc$&bit pwl = [ 0 0 $&t_up 0 $&up_on $&supply $&t_down $&supply $&down_on 0 ]
  let bit = bit + 1
end
let kick_on = t_kick + 20e-12
let kick_off = t_kick + 80e-12
let kick_end = t_kick + 100e-12
let again = t_kick + 40e-9
let again_on = again + 20e-12
let again_off = again + 80e-12
let again_end = again + 100e-12
alter @ikick[pwl] = [ 0 0 $&t_kick 0 $&kick_on 30m $&kick_off 30m $&kick_end 0 $&again 0 $&again_on 30m $&again_off 30m $&again_end 0 ]

* run 2 ns past the last segment, so no window ends near the final time point
let t_stop = t_end + 2e-9
tran $&step $&t_stop 0 $&step
let vdiff = v(ta) - v(tb)

* final frequency and settling time of each segment
* A decaying ring still crosses zero long after it has stopped, so a segment whose peak at its end
* is under 0.3 V has no final frequency.
* Intervals are measured with trig and targ, because a crossing time read alone keeps only seven
* digits, 0.1 ps at 200 ns, which is 100 kHz over a window. A window that finds no crossings reads
* as out of tolerance. Its end is taken one period late, so a settling time is never read short.
compose seg_start values $&t_en $&t_fine $&t_up $&t_down
compose seg_end values $&t_fine $&t_up $&t_down $&t_end
let seg = 0
while seg < 4
  let tail = seg_end[seg] - 12.5e-9
  let span_final = 0
  let swing_final = 0
  let finish = seg_end[seg]
  meas tran span_final trig vdiff val=0 rise=1 td=$&tail targ vdiff val=0 rise=31 td=$&tail
  meas tran swing_final max vdiff from=$&tail to=$&finish
  echo "segment $&seg: peak $&swing_final V at its end"
  if swing_final >= 0.3
    if span_final > 0
      let f_final[seg] = 30/span_final
    end
  end
  let seg = seg + 1
end

* power-up is judged against the last segment, which ends at the same codes 115 ns later
let seg = 0
while seg < 4
  let begin = seg_start[seg]
  let finish = seg_end[seg]
  let final = f_final[seg]
  if seg = 0
    let final = f_final[3]
  end
  if final > 0
    let settled = begin
    let start = begin
    if start < t_kick
      let start = t_kick + 0.5e-9
    end
    if seg = 0
      if f_final[0] = 0
        let final = 0
      end
    end
    let prev_late = 0
    let prev2_late = 0
    while start < finish - 8e-9
      let span = 0
      meas tran span trig vdiff val=0 rise=1 td=$&start targ vdiff val=0 rise=$&rises td=$&start
      let late = 0
      if span = 0
        let late = 1
      else
        if abs(window/span - final) > tolerance
          let late = 1
          let off_khz = (window/span - final)/1e3
          let at_ns = start*1e9
          echo "window at $&at_ns ns: $&off_khz kHz off"
        end
      end
      if late = 1
        if prev_late = 1
          let settled = start + span + 1/final
        end
      end
      if prev_late = 1
        if prev2_late = 0
          if late = 0
            let lone[0] = lone[0] + 1
          end
        end
      end
      let prev2_late = prev_late
      let prev_late = late
      let start = start + 0.5e-9
    end
    if prev_late = 1
      if prev2_late = 0
        let lone[0] = lone[0] + 1
      end
    end
    let settle_ns[seg] = (settled - begin)*1e9
    let final_ghz = f_final[seg]/1e9
    let took = settle_ns[seg]
    echo "segment $&seg: final $&final_ghz GHz, settled $&took ns after its step"
  end
  let seg = seg + 1
end

destroy all

* report
* A segment whose tank stopped has no final frequency and prints no figure.
let lone_windows = lone[0]
echo "lone_windows = $&lone_windows"
if settle_ns[0] >= 0
  let powerup_ns = settle_ns[0]
  echo "powerup_ns = $&powerup_ns"
end
if settle_ns[1] >= 0
  let fine_ns = settle_ns[1]
  echo "fine_ns = $&fine_ns"
end
if settle_ns[2] >= 0
  if settle_ns[3] >= 0
    let coarse_up_ns = settle_ns[2]
    let coarse_down_ns = settle_ns[3]
    let coarse_ns = coarse_up_ns
    if coarse_down_ns > coarse_ns
      let coarse_ns = coarse_down_ns
    end
    let repeat_khz = (f_final[3] - f_final[0])/1e3
    let f_low_ghz = f_final[2]/1e9
    let f_high_ghz = f_final[3]/1e9
    echo "coarse_ns = $&coarse_ns"
    echo "coarse_up_ns = $&coarse_up_ns"
    echo "coarse_down_ns = $&coarse_down_ns"
    echo "repeat_khz = $&repeat_khz"
    echo "f_low_ghz = $&f_low_ghz"
    echo "f_high_ghz = $&f_high_ghz"
  end
end

.endc
.end
