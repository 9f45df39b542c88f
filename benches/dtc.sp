DTC testbench

* Supply the DTC from its own rail for power
vsup vdd 0 {vdd}
vdtc vdd_dtc 0 {vdd}

* Drive the 100 MHz reference with 50 ps edges through a kit buffer
vref ref 0 pulse(0 {vdd} 0 50p 50p 4.95n 10n)
xrefbuf ref 0 0 vdd vdd in sky130_fd_sc_hd__buf_2

* Step the code once per reference cycle
* Each bit toggles on a falling reference edge, as the retiming flip-flop does in the loop.
* Cycle 2 + k carries code k, and cycle 130 returns to code 0 after code 127.
.param first=20n
vbit0 bit0 0 pulse(0 {vdd} {first-5n+10n} 50p 50p {10n-50p} 20n)
vbit1 bit1 0 pulse(0 {vdd} {first-5n+20n} 50p 50p {20n-50p} 40n)
vbit2 bit2 0 pulse(0 {vdd} {first-5n+40n} 50p 50p {40n-50p} 80n)
vbit3 bit3 0 pulse(0 {vdd} {first-5n+80n} 50p 50p {80n-50p} 160n)
vbit4 bit4 0 pulse(0 {vdd} {first-5n+160n} 50p 50p {160n-50p} 320n)
vbit5 bit5 0 pulse(0 {vdd} {first-5n+320n} 50p 50p {320n-50p} 640n)
vbit6 bit6 0 pulse(0 {vdd} {first-5n+640n} 50p 50p {640n-50p} 1280n)
xcodebuf0 bit0 0 0 vdd vdd code0 sky130_fd_sc_hd__buf_2
xcodebuf1 bit1 0 0 vdd vdd code1 sky130_fd_sc_hd__buf_2
xcodebuf2 bit2 0 0 vdd vdd code2 sky130_fd_sc_hd__buf_2
xcodebuf3 bit3 0 0 vdd vdd code3 sky130_fd_sc_hd__buf_2
xcodebuf4 bit4 0 0 vdd vdd code4 sky130_fd_sc_hd__buf_2
xcodebuf5 bit5 0 0 vdd vdd code5 sky130_fd_sc_hd__buf_2
xcodebuf6 bit6 0 0 vdd vdd code6 sky130_fd_sc_hd__buf_2

* Place the DTC
xdtc vdd_dtc 0 in code6 code5 code4 code3 code2 code1 code0 out eurilo_dtc

* Load with the PFD reference flip-flop
xpfdff out vdd vdd 0 0 vdd vdd pfd_q sky130_fd_sc_hd__dfrtp_1
cwout out 0 5f ; wire estimate to the PFD

* Tighten reltol to hold the scatter of the delays near 0.01 ps rms. The default left 0.1 to 0.2 ps,
* which showed up as false DNL.
.options method=trap reltol=5e-6
.tran 5p 1305n 0 200p
.save v(in) v(out) v(vdd) i(vdtc)

.control
run
echo "measuring 129 edges"

* Measure the delay of every cycle
let half = v(vdd)[0]/2
let count = 129
let delay = vector(count)
let k = 0
while k < count
  let edge = k + 3
  meas tran edge_delay trig v(in) val=$&half rise=$&edge targ v(out) val=$&half rise=$&edge > /dev/null
  let delay[k] = edge_delay*1e12
  let k = k + 1
end

* Fit the end points
let code = vector(128)
let delay0 = delay[0]
let full_scale = delay[127] - delay[0]
let step = full_scale/127
let inl = delay[0,127] - (delay0 + step*code)
let inl_peak = vecmax(abs(inl))
let steps = delay[1,127] - delay[0,126]
let dnl_peak = vecmax(abs(steps - step))
let min_step = vecmin(steps)
let history = delay[128] - delay[0]

* Fit the range used, one period at 2.88 GHz from code 0
let period = 1e12/2.88e9
let used = 127
let k = 127
while k > 0
  if delay[k] - delay0 >= period
    let used = k
  end
  let k = k - 1
end
let used_code = vector(used + 1)
let used_inl = delay[0,$&used] - (delay0 + (delay[$&used] - delay0)/used*used_code)
let inl_used_peak = vecmax(abs(used_inl))

* Average the DTC supply current over the code ramp
let start = 20n
let stop = 1300n
meas tran supply_current avg i(vdtc) from=$&start to=$&stop > /dev/null
let power = -supply_current*v(vdd)[0]*1e3

echo "full_scale_ps = $&full_scale"
echo "step_ps = $&step"
echo "inl_ps = $&inl_peak"
echo "inl_used_ps = $&inl_used_peak"
echo "used_codes = $&used"
echo "dnl_ps = $&dnl_peak"
echo "min_step_ps = $&min_step"
echo "history_ps = $&history"
echo "delay0_ps = $&delay0"
echo "power_mw = $&power"

* Write code and delay for the model
setplot new
let code = vector(128)
let delay_ps = tran1.delay[0,127]
setscale code
set wr_singlescale
set wr_vecnames
wrdata dtc_delays.txt delay_ps
echo "wrote dtc_delays.txt"
.endc

.end
