Eurilo prescaler bench, DCO top band through the buffer

* supply each block separately
vdco vdd_dco 0 {vdd}
vbias vdd_bias 0 {vdd}
vbuf vdd_buf 0 {vdd}
vpre vdd_pre 0 {vdd}
vlogic vdd_logic 0 {vdd}

* build the clock path
xbias vdd_bias 0 en ibias_dco ibias_buf eurilo_bias
xcoil ta tb 0 eurilo_coil
xdco vdd_dco 0 ta tb ibias_dco code code code code code code code code code code code code code eurilo_dco
xbuf vdd_buf 0 ta tb ibias_buf clk_div clk_out_p clk_out_n eurilo_buf

* load clk_div with the MMD clock pin and the prescaler through a current probe
* The MMD is a capacitor of its switching charge, 29 to 34 fF measured in place at ss, tt and ff
* through a probe like vpin. The MMD's own transistors doubled the CPU time of this bench.
cmmd clk_div 0 34f
vpin clk_div clk_pin 0
xpre vdd_pre 0 clk_pin en_pre out eurilo_prescaler

* load the other outputs with the transmitter inputs and a monitor counter flip-flop
cop clk_out_p 0 50f
con clk_out_n 0 50f
xcount out vdd_logic vdd_logic 0 0 vdd_logic vdd_logic count_q sky130_fd_sc_hd__dfrtp_1
cwout out 0 5f

* drive enables and DCO code through kit buffers
* The prescaler is enabled at 4 ns, once the tank swings, and disabled at 44 ns, after the last
* timed output edge even at 3 GHz. The last 6 ns give its supply current with en low while clk_div
* still runs.
xden set_en 0 0 vdd_logic vdd_logic en sky130_fd_sc_hd__buf_2
xdpre set_pre 0 0 vdd_logic vdd_logic en_pre sky130_fd_sc_hd__buf_2
xdcode set_code 0 0 vdd_logic vdd_logic code sky130_fd_sc_hd__buf_2
ven set_en 0 {vdd}
vset_pre set_pre 0 pwl(0 0 4n 0 4.04n {vdd} 44n {vdd} 44.04n 0)
vcode set_code 0 0

* kick the tank differentially
.ic v(ta)=1.0 v(tb)=0.4

.csparam supply={vdd}
.options method=trap klu

.control

* keep only the vectors that the measures read
save out clk_div vpre#branch vpin#branch

* run with 6 ps steps, at least 50 a cycle up to 3.3 GHz
tran 6p 50n 0 6p
let half = supply/2
let failed = 0

* find the out rising edges that bound the timed periods
* The first edge after enable is skipped as start-up. Every period takes the five stages through
* the same 32 states, so two periods check every transition and the wrap from one to the next.
* Every measure starts from -1, because a failed measure keeps the value of the one before it.
let periods = 2
let edges = periods + 1
let t_out = vector(edges)
let k = 0
while k < edges
  let n = k + 2
  let t_edge = -1
  meas tran t_edge when v(out)=$&half rise=$&n td=4n
  if t_edge le 0
    let failed = 1
  end
  let t_out[k] = t_edge
  let k = k + 1
end
let t_start = t_out[0]
let t_stop = t_out[edges-1]
if t_stop gt 43n
  echo "prescaler bench: the timed periods run past the disable at 44 ns"
  let failed = 1
end

* time the clk_div period over the same span
let clk_cycles = 32*periods
let n_last = clk_cycles + 1
let t_clk1 = -1
let t_clk2 = -1
meas tran t_clk1 when v(clk_div)=$&half rise=1 td=$&t_start
meas tran t_clk2 when v(clk_div)=$&half rise=$&n_last td=$&t_start
if t_clk1 le 0
  let failed = 1
end
if t_clk2 le t_clk1
  let failed = 1
end
let t_clk = (t_clk2 - t_clk1)/clk_cycles

* count the clk_div periods in each out period
let errors = 0
let k = 0
while k < periods
  let counted = floor((t_out[k+1] - t_out[k])/t_clk + 0.5)
  echo period $&k counted $&counted
  if counted ne 32
    let errors = errors + 1
  end
  let k = k + 1
end

* average the prescaler supply over the timed periods
let i_on = 1
meas tran i_on avg i(vpre) from=$&t_start to=$&t_stop
if i_on ge 0
  let failed = 1
end

* take the clk pin switching charge over the same periods
let i_pin = abs(i(vpin))
let q_pin = -1
meas tran q_pin integ i_pin from=$&t_start to=$&t_stop
if q_pin le 0
  let failed = 1
end

* check the disabled state over 10 clk_div cycles from 2 ns after en falls
* Whole cycles only, because the clk pin couples into ck0 and a part cycle leaves about 1 uA of
* displacement current in the average.
let t_off1 = -1
let t_off2 = -1
let i_off = 1
let out_off = -10
meas tran t_off1 when v(clk_div)=$&half rise=1 td=46n
meas tran t_off2 when v(clk_div)=$&half rise=11 td=46n
if t_off1 le 46n
  let failed = 1
end
if t_off2 le t_off1
  let failed = 1
end
meas tran i_off avg i(vpre) from=$&t_off1 to=$&t_off2
meas tran out_off max v(out) from=46n to=$&t_off2
if i_off ge 0.5
  let failed = 1
end
if out_off lt -5
  let failed = 1
end

* print the figures only when every measure succeeded
if failed eq 0
  let f_in = 1e-9/t_clk
  let power = -1e3*i_on*supply
  let pin_ff = 1e15*q_pin/(2*supply*clk_cycles)
  let off_ua = -1e6*i_off
  echo "ratio_errors = $&errors"
  echo "f_in_ghz = $&f_in"
  echo "power_mw = $&power"
  echo "clk_pin_ff = $&pin_ff"
  echo "off_current_ua = $&off_ua"
  echo "off_out_v = $&out_off"
else
  echo "prescaler bench: a measurement failed, no figures printed"
  quit 1
end
rusage time
.endc
.end
