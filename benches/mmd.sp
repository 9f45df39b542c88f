Eurilo MMD bench, DCO top band through the buffer

* supply each block separately
vdco vdd_dco 0 {vdd}
vbias vdd_bias 0 {vdd}
vbuf vdd_buf 0 {vdd}
vmmd vdd_mmd 0 {vdd}
vlogic vdd_logic 0 {vdd}

* build the clock path
xbias vdd_bias 0 en ibias_dco ibias_buf eurilo_bias
xcoil ta tb 0 eurilo_coil
xdco vdd_dco 0 ta tb ibias_dco code code code code code code code code code code code code code eurilo_dco
xbuf vdd_buf 0 ta tb ibias_buf clk_div clk_out_p clk_out_n eurilo_buf
xmmd vdd_mmd 0 clk_div p3 p2 p1 p0 sync fb eurilo_mmd

* load the buffer with the transmitter inputs and the prescaler clock pin (estimate)
cop clk_out_p 0 50f
con clk_out_n 0 50f
cps clk_div 0 10f

* load fb with the PFD flip-flop clock and a logic buffer
xpfd fb vdd_logic vdd_logic 0 0 vdd_logic vdd_logic pfd_q sky130_fd_sc_hd__dfrtp_1
xlog fb 0 0 vdd_logic vdd_logic fb_logic sky130_fd_sc_hd__buf_2

* drive enable, DCO code and sync through kit buffers
* One kit buffer holds every DCO code bit at 0 for the top band. sync is released at 4 ns,
* once the tank and the bias have settled.
xden set_en 0 0 vdd_logic vdd_logic en sky130_fd_sc_hd__buf_2
xdcode set_code 0 0 vdd_logic vdd_logic code sky130_fd_sc_hd__buf_2
xdsync set_sync 0 0 vdd_logic vdd_logic sync sky130_fd_sc_hd__buf_2
ven set_en 0 {vdd}
vcode set_code 0 0
vsync set_sync 0 pwl(0 {vdd} 4n {vdd} 4.04n 0)

* drive the ratio bits through kit buffers
xdp3 set_p3 0 0 vdd_logic vdd_logic p3 sky130_fd_sc_hd__buf_2
xdp2 set_p2 0 0 vdd_logic vdd_logic p2 sky130_fd_sc_hd__buf_2
xdp1 set_p1 0 0 vdd_logic vdd_logic p1 sky130_fd_sc_hd__buf_2
xdp0 set_p0 0 0 vdd_logic vdd_logic p0 sky130_fd_sc_hd__buf_2

* step the ratio bits on fb (bench stimulus)
* A ripple counter of fb edges gives k, and the code is k/2 with every bit inverted when k is
* even. The counter starts at 30, so the 18 periods run 16, 31, 31, 16, 30, 17, 29, 18 ... 24, 23.
* The register after the code logic loads on fb and its outputs change 0.6 ns later, so the bits
* reach the MMD about 0.8 ns after each fb edge, as the logic drives them.
aseqin [fb] [fbd] seq_adc
aone one seq_one
ak0 one fbd null null k0 k0b seq_tff0
ak1 one k0b null null k1 k1b seq_tff1
ak2 one k1b null null k2 k2b seq_tff1
ak3 one k2b null null k3 k3b seq_tff1
ak4 one k3b null null k4 k4b seq_tff1
ac0 [k1 k0b] c0 seq_xor
ac1 [k2 k0b] c1 seq_xor
ac2 [k3 k0b] c2 seq_xor
ac3 [k4 k0b] c3 seq_xor
ar0 c0 fbd null null r0 null seq_reg
ar1 c1 fbd null null r1 null seq_reg
ar2 c2 fbd null null r2 null seq_reg
ar3 c3 fbd null null r3 null seq_reg
aseqout [r3 r2 r1 r0] [set_p3 set_p2 set_p1 set_p0] seq_dac
.model seq_adc adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1p fall_delay=1p)
.model seq_one d_pullup(load=1f)
.model seq_tff0 d_tff(clk_delay=20p set_delay=20p reset_delay=20p ic=0 rise_delay=1p fall_delay=1p)
.model seq_tff1 d_tff(clk_delay=20p set_delay=20p reset_delay=20p ic=1 rise_delay=1p fall_delay=1p)
.model seq_xor d_xor(rise_delay=10p fall_delay=10p)
.model seq_reg d_dff(clk_delay=600p set_delay=20p reset_delay=20p ic=0 rise_delay=1p fall_delay=1p)
.model seq_dac dac_bridge(out_low=0 out_high={vdd} t_rise=40p t_fall=40p)

* kick the tank differentially
.ic v(ta)=1.0 v(tb)=0.4

.csparam supply={vdd}
.options method=trap klu

.control

* keep only the vectors that the measures read
save fb clk_div p3 p2 p1 p0 xmmd.x5 vmmd#branch

* run with 6 ps steps, at least 50 a cycle up to 3.3 GHz
* The last fb edge comes before 149 ns with clk at 3.02 GHz or above. Stop between the points of
* the 0.2 ps grid that the time points lie on while every step is the 6 ps maximum (restarted at
* stimulus events), because a step that lands a rounding error short of the stop time leaves a
* last step too small to converge.
tran 6p 150.0005n 0 6p
let half = supply/2

* find the 19 fb rising edges that bound the 18 periods
let edges = 19
let t_fb = vector(edges)
let k = 0
while k < edges
  let n = k + 1
  meas tran t_edge when v(fb)=$&half rise=$&n
  let t_fb[k] = t_edge
  let k = k + 1
end

* time the clk over 300 cycles after the first fb edge
let t_start = t_fb[0]
meas tran t_clk1 when v(clk_div)=$&half rise=1 td=$&t_start
meas tran t_clk2 when v(clk_div)=$&half rise=301 td=$&t_start
let t_clk = (t_clk2 - t_clk1)/300

* check each period against the bits held at its end
* No period is skipped after a change. The cells read their bits 8 or more clk periods after
* the fb edge, so bits changed 0.8 ns after an edge already set the period that it starts.
let errors = 0
let k = 0
while k < edges - 1
  let t_end = t_fb[k+1]
  let t_bits = t_end - 200p
  meas tran b3 find v(p3) at=$&t_bits
  meas tran b2 find v(p2) at=$&t_bits
  meas tran b1 find v(p1) at=$&t_bits
  meas tran b0 find v(p0) at=$&t_bits
  let expected = 16 + 8*(b3 gt half) + 4*(b2 gt half) + 2*(b1 gt half) + (b0 gt half)
  let counted = floor((t_end - t_fb[k])/t_clk + 0.5)
  echo period $&k counted $&counted expected $&expected
  if counted ne expected
    let errors = errors + 1
  end
  let k = k + 1
end

* measure the retime slack (first stage of the retime flip-flop to the clk edge that samples it)
let slack = 1
let k = 1
while k < edges
  let t_look = t_fb[k] - 2*t_clk
  meas tran t_x5 when v(xmmd.x5)=$&half rise=1 td=$&t_look
  meas tran t_cap when v(clk_div)=$&half rise=1 td=$&t_x5
  if t_cap - t_x5 lt slack
    let slack = t_cap - t_x5
  end
  let k = k + 1
end

* average the MMD supply over the checked periods
let t_stop = t_fb[edges-1]
meas tran i_mmd avg i(vmmd) from=$&t_start to=$&t_stop

let f_in = 1e-9/t_clk
let power = -1e3*i_mmd*supply
let slack_ps = 1e12*slack
echo "ratio_errors = $&errors"
echo "f_in_ghz = $&f_in"
echo "power_mw = $&power"
echo "retime_slack_ps = $&slack_ps"
rusage time
.endc
.end
