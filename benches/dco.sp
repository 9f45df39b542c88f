Eurilo DCO tuning bench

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

* code sources, set from the control loop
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

* kick the tank with a differential current pulse
* A kick through .ic also moves the common mode, which charges the coarse switch nodes and the
* tail gate filter, and these take tens of ns to settle. The offset this leaves differs from run
* to run by up to 40 kHz, more than a third of a fine step. A current pulse between ta and tb
* leaves the operating point alone. Its 15 mA leaves the swing below its final value in every
* band, so a tank that can sustain itself grows during the timed periods.
ikick ta tb pwl(0 0 10p 0 30p 15m 90p 15m 110p 0)

.csparam supply={vdd}
.options method=trap klu
.save v(ta) v(tb) i(vdco) i(vbias)

.control

* timing: 6 ps steps give at least 50 a cycle up to 3.3 GHz
* Trapezoidal integration at a fixed step h turns a tank frequency f into atan(pi f h)/(pi h),
* about 0.1% (3 MHz) low at this step, so every timed frequency is mapped back through the tangent.
* At ss, -40 C with low passives this reads the lowest band within 0.03 MHz of runs at 3 and 1.5 ps.
* The first 1.2 ns after the kick are skipped, then 3 periods are timed at the band edges and 5 in
* the middle band, whose fine steps are a hundred times smaller. The swing still grows while it is
* timed, so codes are only compared when they were timed over the same periods. A run stops soon
* after its last crossing, from a guess 5% below the frequency of the run before, except at the band
* extremes (below).
* The tail gate is then still recovering from the start of oscillation (about 8 ns), which reads
* every code a few MHz low but nearly equally for neighbouring codes. The band runs therefore give
* only differences (overlaps and steps), and f_min and f_max come from the two band extremes, whose
* runs go on until they have settled.
let step = 6e-12
let settle = 1.2e-9
let guess = vector(2)*0 + 2.5e9

* results
* Every tran plot is destroyed at the end of its run, so anything kept across runs lives in the
* constants plot and is written there by index from inside a run.
let f_fine0 = vector(32)*0
let f_fine255 = vector(32)*0
compose fine_codes values 1 63 64 127 128 254
let f_mid = vector(8)*0
let amp_min = vector(2)*0 + 10
let swing_keep = 0.99
let growth_min = vector(2)*0 + 10
let amp_mid = vector(2)*0
let power_mid = vector(2)*0
let bias_power = vector(2)*0
let f_target = vector(2)*0
let mid_coarse = 16
let target_ghz = 2.937
let target_coarse = -1
let target_fine = 0

* settled band extremes
* Runs 0 and 63 (coarse 0 fine 0, coarse 31 fine 255) go on to 36 ns after the same kick, so the
* tail gate has recovered for about three of its 8 ns time constants, and their band figures are
* read over the same span as a short run's. The mean of the last 30 periods gives f_max and f_min.
* The swing over those periods must be at least 99% of the swing 1.2 ns after the kick, which shows
* that the lowest band keeps oscillating. The 1% allows for a band that the kick already left at its
* final swing (coarse 0 at ss and -40 C ends 0.07% lower as its tail gate recovers), while a ring
* that is dying decays by tens of percent in a few ns.
let settled_stop = 36e-9
let f_settled = vector(2)*0
let settled_ok = vector(2)*0
let settled_ratio = vector(2)*0

* sweep band edges, then fine codes in the middle band, then the target code
* Codes 0 and 255 of the middle band come from its band edge runs.
let run = 0
let runs = 32*2 + 6 + 1
while run < runs
  if run < 64
    let coarse = floor(run/2)
    let fine = 255*(run - 2*coarse)
  end
  if run >= 64
    if run < 70
      let coarse = mid_coarse
      let fine = fine_codes[run - 64]
    end
  end

  * pick the band that holds the target with most room
  if run = 70
    let room = -1
    let band = 0
    while band < 32
      let high = f_fine0[band]/1e9
      let low = f_fine255[band]/1e9
      let margin = high - target_ghz
      if target_ghz - low < margin
        let margin = target_ghz - low
      end
      if margin > room
        let room = margin
        let target_coarse = band
        let target_fine = floor(255*(high - target_ghz)/(high - low) + 0.5)
      end
      let band = band + 1
    end
    let coarse = target_coarse
    let fine = target_fine
  end

  * set the code sources
  let bit = 0
  while bit < 5
    let level = supply*(floor(coarse/2^bit) - 2*floor(coarse/2^(bit+1)))
    alter vc$&bit pwl = [ 0 $&level 1 $&level ]
    let bit = bit + 1
  end
  let bit = 0
  while bit < 8
    let level = supply*(floor(fine/2^bit) - 2*floor(fine/2^(bit+1)))
    alter vf$&bit pwl = [ 0 $&level 1 $&level ]
    let bit = bit + 1
  end

  * run and time the zero crossings of the difference
  let periods = 5
  if run < 64
    if coarse <> mid_coarse
      let periods = 3
    end
  end
  let timed_end = settle + (periods + 1.5)/guess[0]
  let stop = timed_end
  let extreme = -1
  if run = 0
    let extreme = 1
  end
  if run = 63
    let extreme = 0
  end
  if extreme >= 0
    let stop = settled_stop
  end
  tran $&step $&stop 0 $&step
  let vdiff = v(ta) - v(tb)
  let last = periods + 1
  meas tran cross_first when vdiff=0 rise=1 td=$&settle
  meas tran cross_second when vdiff=0 rise=2 td=$&settle
  meas tran cross_before when vdiff=0 rise=$&periods td=$&settle
  meas tran cross_last when vdiff=0 rise=$&last td=$&settle
  meas tran vdiff_max max vdiff from=$&settle to=$&timed_end
  meas tran vdiff_min min vdiff from=$&settle to=$&timed_end
  let freq = periods/(cross_last - cross_first)
  let freq = tan(pi*freq*step)/(pi*step)
  let amp = (vdiff_max - vdiff_min)/2
  if amp < amp_min[0]
    let amp_min[0] = amp
  end

  * compare the swing of the first and last timed periods
  meas tran first_max max vdiff from=$&cross_first to=$&cross_second
  meas tran first_min min vdiff from=$&cross_first to=$&cross_second
  meas tran last_max max vdiff from=$&cross_before to=$&cross_last
  meas tran last_min min vdiff from=$&cross_before to=$&cross_last
  let growth = (last_max - last_min)/(first_max - first_min)
  if growth < growth_min[0]
    let growth_min[0] = growth
  end
  let guess[0] = 0.95*freq
  let freq_ghz = freq/1e9
  echo "run $&run: coarse $&coarse fine $&fine, $&freq_ghz GHz, $&amp V peak, swing ratio $&growth"

  * keep the figures of this run
  if run < 64
    if fine = 0
      let f_fine0[coarse] = freq
    else
      let f_fine255[coarse] = freq
    end
  end
  if run >= 64
    if run < 70
      let f_mid[run - 63] = freq
    end
  end
  if run = 68
    meas tran idco avg i(vdco) from=$&settle
    meas tran ibias avg i(vbias) from=$&settle
    let power_mid[0] = -idco*supply*1e3
    let bias_power[0] = -ibias*supply*1e3
    let amp_mid[0] = amp
  end
  if run = 70
    let f_target[0] = freq
  end

  * settled frequency and swing of a band extreme
  if extreme >= 0
    let tail = settled_stop - 12.5e-9
    let early_end = settle + 1e-9
    let span_final = 0
    meas tran span_final trig vdiff val=0 rise=1 td=$&tail targ vdiff val=0 rise=31 td=$&tail
    meas tran swing_early max vdiff from=$&settle to=$&early_end
    meas tran swing_late max vdiff from=$&tail to=$&settled_stop
    if span_final > 0
      let f_timed = 30/span_final
      let f_settled[extreme] = tan(pi*f_timed*step)/(pi*step)
    end
    if swing_late >= swing_keep*swing_early
      let settled_ok[extreme] = 1
    end
    let settled_ratio[extreme] = swing_late/swing_early
    let f_ghz = f_settled[extreme]/1e9
    echo "settled: coarse $&coarse fine $&fine, $&f_ghz GHz, peak $&swing_early V early and $&swing_late V late"
  end

  destroy all
  let run = run + 1
end

* band edges, overlap of each adjacent pair, and the coarsest fine step of the bands in use
let overlap_min = 1e3
let step_max = 0
let range_min = 1e12
let lsb_top = 0
let band = 0
while band < 32
  let width = f_fine0[band] - f_fine255[band]
  if width < range_min
    let range_min = width
  end
  if f_fine255[band] <= 3.02e9
    if f_fine0[band] >= 2.88e9
      if width/255 > lsb_top
        let lsb_top = width/255
      end
    end
  end
  let high_ghz = f_fine0[band]/1e9
  let low_ghz = f_fine255[band]/1e9
  echo "band $&band: $&low_ghz to $&high_ghz GHz"
  if band > 0
    let width_above = f_fine0[band - 1] - f_fine255[band - 1]
    let narrower = width
    if width_above < width
      let narrower = width_above
    end
    let overlap = 100*(f_fine0[band] - f_fine255[band - 1])/narrower
    if overlap < overlap_min
      let overlap_min = overlap
    end
    let coarse_step = f_fine0[band - 1] - f_fine0[band]
    if coarse_step > step_max
      let step_max = coarse_step
    end
  end
  let band = band + 1
end

* fine steps in the middle band
let f_mid[0] = f_fine0[mid_coarse]
let f_mid[7] = f_fine255[mid_coarse]
let fine_mean = (f_mid[0] - f_mid[7])/255
let fine_max = f_mid[0] - f_mid[1]
let pair = 2
while pair < 8
  let single = f_mid[pair] - f_mid[pair + 1]
  if single > fine_max
    let fine_max = single
  end
  let pair = pair + 2
end

* report
* A tank that stopped would still give crossings from its decaying ring, so the band figures
* are only printed when every run kept at least 99% of its swing from the first timed period to
* the last.
let amplitude_min_v = amp_min[0]
let amplitude_v = amp_mid[0]
let power_mw = power_mid[0]
let bias_power_mw = bias_power[0]
let swing_growth_min = growth_min[0]
echo "swing_growth_min = $&swing_growth_min"
if swing_growth_min < swing_keep
  echo "a run lost swing, least ratio of last to first period $&swing_growth_min: band figures not printed"
else
  let coarse_step_mhz = step_max/1e6
  let fine_range_mhz = range_min/1e6
  let fine_step_khz = fine_mean/1e3
  let fine_step_max_khz = fine_max/1e3
  let fine_step_top_khz = lsb_top/1e3
  let target_found_ghz = f_target[0]/1e9
  echo "band_overlap_pct = $&overlap_min"
  echo "coarse_step_mhz = $&coarse_step_mhz"
  echo "fine_range_mhz = $&fine_range_mhz"
  echo "fine_step_khz = $&fine_step_khz"
  echo "fine_step_max_khz = $&fine_step_max_khz"
  echo "fine_step_top_khz = $&fine_step_top_khz"
  echo "amplitude_v = $&amplitude_v"
  echo "amplitude_min_v = $&amplitude_min_v"
  echo "target_coarse = $&target_coarse"
  echo "target_fine = $&target_fine"
  echo "target_ghz = $&target_found_ghz"
end

* settled band extremes, and how far the band runs read from them
let settled_swing_low = settled_ratio[0]
let settled_swing_high = settled_ratio[1]
echo "settled_swing_low = $&settled_swing_low"
echo "settled_swing_high = $&settled_swing_high"
if settled_ok[0] = 1
  if f_settled[0] > 0
    let f_min_ghz = f_settled[0]/1e9
    let start_offset_bottom_khz = (f_fine255[31] - f_settled[0])/1e3
    echo "f_min_ghz = $&f_min_ghz"
    echo "start_offset_bottom_khz = $&start_offset_bottom_khz"
  end
else
  echo "the lowest band lost swing in its settled run: f_min not printed"
end
if settled_ok[1] = 1
  if f_settled[1] > 0
    let f_max_ghz = f_settled[1]/1e9
    let start_offset_top_khz = (f_fine0[0] - f_settled[1])/1e3
    echo "f_max_ghz = $&f_max_ghz"
    echo "start_offset_top_khz = $&start_offset_top_khz"
  end
else
  echo "the highest band lost swing in its settled run: f_max not printed"
end
echo "power_mw = $&power_mw"
echo "bias_power_mw = $&bias_power_mw"

.endc
.end
