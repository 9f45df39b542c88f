Eurilo buffer bench, DCO top band

* supply each block separately
vdco vdd_dco 0 {vdd}
vbias vdd_bias 0 {vdd}
vbuf vdd_buf 0 {vdd}
vmmd vdd_mmd 0 {vdd}
vlogic vdd_logic 0 {vdd}

* build the clock path
xbias vdd_bias 0 en ibias_dco ibias_buf eurilo_bias
xcoil ta tb 0 eurilo_coil
xdco vdd_dco 0 ta tb ibias_dco low low low low low low low low low low low low low eurilo_dco
xbuf vdd_buf 0 ta tb ibias_buf clk_div clk_out_p clk_out_n eurilo_buf
xmmd vdd_mmd 0 clk_div low low low low low fb eurilo_mmd

* load the outputs: transmitter inputs, prescaler clock pin and fb wiring (estimates)
cop clk_out_p 0 50f
con clk_out_n 0 50f
cps clk_div 0 10f
cfb fb 0 5f

* drive enable and codes through kit buffers
* One kit buffer holds the DCO code, the ratio bits and sync at 0 (top band, ratio 16).
xden set_en 0 0 vdd_logic vdd_logic en sky130_fd_sc_hd__buf_2
xdlow set_low 0 0 vdd_logic vdd_logic low sky130_fd_sc_hd__buf_2
ven set_en 0 {vdd}
vlow set_low 0 0

* kick the tank differentially
.ic v(ta)=1.0 v(tb)=0.4

.csparam supply={vdd}
.options method=trap klu

.control

* run with 6 ps steps, at least 50 a cycle up to 3.3 GHz
tran 6p 11n 0 6p
let half = supply/2

* time 16 cycles of clk_out_p after the tank and the bias have settled
let cycles = 16
let high = 0
let k = 1
while k <= cycles
  meas tran t_rise when v(clk_out_p)=$&half rise=$&k td=5n
  meas tran t_fall when v(clk_out_p)=$&half fall=1 td=$&t_rise
  let high = high + t_fall - t_rise
  let k = k + 1
end
let n_last = cycles + 1
meas tran t_first when v(clk_out_p)=$&half rise=1 td=5n
meas tran t_last when v(clk_out_p)=$&half rise=$&n_last td=5n
let period = (t_last - t_first)/cycles

* average the buffer supply over the same cycles
meas tran i_buf avg i(vbuf) from=$&t_first to=$&t_last

let duty = 100*high/(cycles*period)
let f_out = 1e-9/period
let power = -1e3*i_buf*supply
echo "duty_pct = $&duty"
echo "f_ghz = $&f_out"
echo "power_mw = $&power"
rusage time
.endc
.end
