Eurilo behavioural loop at 29.37 with and without DTC cancellation

* Paths are relative to the repository root. Run it with make behav-loop,
* which builds the d_cosim libraries and the OSDI model first.

* Operating point
*   NFRAC 24248 = round(0.37 * 65536)
*   DTCGAIN 17433 = 256 * 340.48 ps / 5.0 ps (DTC steps per DCO period, Q8.8)
*   ALPHA 408 = 1.593 in Q4.8, BETA 165 = 0.0403 in Q0.12
*   coarse 17 and fine 128 give 2.9360 GHz, 1.0 MHz under the target
*   ref_start puts the first closed-loop conversion about 10 TDC steps out
*   restart=0 leaves the MMD free from time zero, as ref_start assumes

* Each d_cosim instance needs its own irreversible value. Two instances with
* the same value make ngspice 45 crash while it sets up the run. The d_cosim
* output delay (20 ps) is longer than any time step, so d_cosim never cuts a
* step short. A cut step would roll ngspice back behind a co-simulation that
* has already run ahead, and DCO edges would then reach the MMD up to one
* step late.

.model dco_model eurilo_dco_behav f_top=3.1932e9 k_coarse=14e6 k_fine=150e3
.model clock_adc adc_bridge(in_low=0.9 in_high=0.9 rise_delay=2p fall_delay=2p)
.model code_dac dac_bridge(out_low=0 out_high=1.8 t_rise=10p t_fall=10p)
.model probe_dac dac_bridge(out_low=0 out_high=1.8 t_rise=10p t_fall=10p)

* Loop with DTC cancellation

.model on_blocks d_cosim simulation="build/cosim/eurilo_blocks_behav.so" delay=20p
+ irreversible=1 sim_args=["+ref_start=8800" "+dtc_lsb=5.0" "+dtc_inl=1.0"
+ "+tdc_step=8.0" "+tdc_done=700"]
.model on_logic d_cosim simulation="build/cosim/eurilo_loop_cosim.so" delay=20p
+ irreversible=2 sim_args=["+nint=29" "+nfrac=24248" "+dtcgain=17433"
+ "+alpha=408" "+beta=165" "+fine=128" "+coarse=17" "+cancel=1" "+restart=0"]

aon_dac [on_fine7 on_fine6 on_fine5 on_fine4 on_fine3 on_fine2 on_fine1
+ on_fine0 on_coarse4 on_coarse3 on_coarse2 on_coarse1 on_coarse0]
+ [on_afine7 on_afine6 on_afine5 on_afine4 on_afine3 on_afine2 on_afine1
+ on_afine0 on_acoarse4 on_acoarse3 on_acoarse2 on_acoarse1 on_acoarse0]
+ code_dac
non_dco on_outp on_outn on_acoarse4 on_acoarse3 on_acoarse2 on_acoarse1
+ on_acoarse0 on_afine7 on_afine6 on_afine5 on_afine4 on_afine3 on_afine2
+ on_afine1 on_afine0 dco_model
aon_clock [on_outp] [on_dco_clk] clock_adc
aon_blocks [on_dco_clk on_p3 on_p2 on_p1 on_p0 on_code6 on_code5 on_code4
+ on_code3 on_code2 on_code1 on_code0 on_sync]
+ [on_ref_clk on_fb on_done on_sign on_q15 on_q14 on_q13 on_q12 on_q11 on_q10
+ on_q9 on_q8 on_q7 on_q6 on_q5 on_q4 on_q3 on_q2 on_q1 on_q0 on_dtc_out] on_blocks
aon_logic [on_ref_clk on_fb on_done on_sign on_q15 on_q14 on_q13 on_q12
+ on_q11 on_q10 on_q9 on_q8 on_q7 on_q6 on_q5 on_q4 on_q3 on_q2 on_q1 on_q0]
+ [on_p3 on_p2 on_p1 on_p0 on_code6 on_code5 on_code4 on_code3 on_code2
+ on_code1 on_code0 on_fine7 on_fine6 on_fine5 on_fine4 on_fine3 on_fine2
+ on_fine1 on_fine0 on_coarse4 on_coarse3 on_coarse2 on_coarse1 on_coarse0
+ on_sync] on_logic
aon_probe [on_sign on_q15 on_q14 on_q13 on_q12 on_q11 on_q10 on_q9 on_q8
+ on_q7 on_q6 on_q5 on_q4 on_q3 on_q2 on_q1 on_q0]
+ [on_asign on_aq15 on_aq14 on_aq13 on_aq12 on_aq11 on_aq10 on_aq9 on_aq8
+ on_aq7 on_aq6 on_aq5 on_aq4 on_aq3 on_aq2 on_aq1 on_aq0] probe_dac

* Same loop with cancellation off (gain word 0)

.model off_blocks d_cosim simulation="build/cosim/eurilo_blocks_behav.so" delay=20p
+ irreversible=3 sim_args=["+ref_start=8800" "+dtc_lsb=5.0" "+dtc_inl=1.0"
+ "+tdc_step=8.0" "+tdc_done=700"]
.model off_logic d_cosim simulation="build/cosim/eurilo_loop_cosim.so" delay=20p
+ irreversible=4 sim_args=["+nint=29" "+nfrac=24248" "+dtcgain=17433"
+ "+alpha=408" "+beta=165" "+fine=128" "+coarse=17" "+cancel=0" "+restart=0"]

aoff_dac [off_fine7 off_fine6 off_fine5 off_fine4 off_fine3 off_fine2
+ off_fine1 off_fine0 off_coarse4 off_coarse3 off_coarse2 off_coarse1
+ off_coarse0]
+ [off_afine7 off_afine6 off_afine5 off_afine4 off_afine3 off_afine2
+ off_afine1 off_afine0 off_acoarse4 off_acoarse3 off_acoarse2 off_acoarse1
+ off_acoarse0] code_dac
noff_dco off_outp off_outn off_acoarse4 off_acoarse3 off_acoarse2
+ off_acoarse1 off_acoarse0 off_afine7 off_afine6 off_afine5 off_afine4
+ off_afine3 off_afine2 off_afine1 off_afine0 dco_model
aoff_clock [off_outp] [off_dco_clk] clock_adc
aoff_blocks [off_dco_clk off_p3 off_p2 off_p1 off_p0 off_code6 off_code5
+ off_code4 off_code3 off_code2 off_code1 off_code0 off_sync]
+ [off_ref_clk off_fb off_done off_sign off_q15 off_q14 off_q13 off_q12
+ off_q11 off_q10 off_q9 off_q8 off_q7 off_q6 off_q5 off_q4 off_q3 off_q2
+ off_q1 off_q0 off_dtc_out] off_blocks
aoff_logic [off_ref_clk off_fb off_done off_sign off_q15 off_q14 off_q13
+ off_q12 off_q11 off_q10 off_q9 off_q8 off_q7 off_q6 off_q5 off_q4 off_q3
+ off_q2 off_q1 off_q0]
+ [off_p3 off_p2 off_p1 off_p0 off_code6 off_code5 off_code4 off_code3
+ off_code2 off_code1 off_code0 off_fine7 off_fine6 off_fine5 off_fine4
+ off_fine3 off_fine2 off_fine1 off_fine0 off_coarse4 off_coarse3 off_coarse2
+ off_coarse1 off_coarse0 off_sync] off_logic
aoff_probe [off_sign off_q15 off_q14 off_q13 off_q12 off_q11 off_q10 off_q9
+ off_q8 off_q7 off_q6 off_q5 off_q4 off_q3 off_q2 off_q1 off_q0]
+ [off_asign off_aq15 off_aq14 off_aq13 off_aq12 off_aq11 off_aq10 off_aq9
+ off_aq8 off_aq7 off_aq6 off_aq5 off_aq4 off_aq3 off_aq2 off_aq1 off_aq0]
+ probe_dac

.options interp

.control
set num_threads=1
pre_osdi build/osdi/eurilo_dco_behav.osdi

save on_asign on_aq0 on_aq1 on_aq2 on_aq3 on_aq4 on_aq5 on_aq6 on_aq7 on_aq8
+ on_aq9 on_aq10 on_aq11 on_aq12 on_aq13 on_aq14 on_aq15 on_afine0 on_afine1
+ on_afine2 on_afine3 on_afine4 on_afine5 on_afine6 on_afine7
save off_asign off_aq0 off_aq1 off_aq2 off_aq3 off_aq4 off_aq5 off_aq6
+ off_aq7 off_aq8 off_aq9 off_aq10 off_aq11 off_aq12 off_aq13 off_aq14
+ off_aq15 off_afine0 off_afine1 off_afine2 off_afine3 off_afine4 off_afine5
+ off_afine6 off_afine7
tran 0.1n 2.5u 0 20p uic

* Decode the TDC in half steps
let on_count = (on_aq0 + on_aq1 + on_aq2 + on_aq3 + on_aq4 + on_aq5 + on_aq6
+ + on_aq7 + on_aq8 + on_aq9 + on_aq10 + on_aq11 + on_aq12 + on_aq13
+ + on_aq14 + on_aq15) / 1.8
let off_count = (off_aq0 + off_aq1 + off_aq2 + off_aq3 + off_aq4 + off_aq5
+ + off_aq6 + off_aq7 + off_aq8 + off_aq9 + off_aq10 + off_aq11 + off_aq12
+ + off_aq13 + off_aq14 + off_aq15) / 1.8
let on_code = (2 * on_count + 1) * (2 * on_asign / 1.8 - 1)
let off_code = (2 * off_count + 1) * (2 * off_asign / 1.8 - 1)

* Sample each reference cycle at mid-cycle, where q and sign hold the
* conversion of that cycle (grid of the interp option, 0.1 ns)
let ref_start = 8.8n
let ref_period = 10n
let grid = 0.1n
let cycles = floor((2.5u - ref_start - 0.5 * ref_period) / ref_period) + 1
let on_codes = vector(cycles)
let off_codes = vector(cycles)
let k = 0
while k < cycles
  let index = floor((ref_start + (k + 0.5) * ref_period) / grid + 0.5)
  let on_codes[k] = on_code[index]
  let off_codes[k] = off_code[index]
  let k = k + 1
end

* Count locked cycles back from the end (magnitude at most 3 half steps)
let on_locked = 0
let k = cycles - 1
while k >= 0
  if abs(on_codes[k]) > 3
    break
  end
  let on_locked = on_locked + 1
  let k = k - 1
end
let off_locked = 0
let k = cycles - 1
while k >= 0
  if abs(off_codes[k]) > 3
    break
  end
  let off_locked = off_locked + 1
  let k = k - 1
end

* Take rms and mean over the last 100 cycles (1 us)
let window = 100
let on_sum = 0
let on_square = 0
let off_sum = 0
let off_square = 0
let k = cycles - window
while k < cycles
  let on_sum = on_sum + on_codes[k]
  let on_square = on_square + on_codes[k] ^ 2
  let off_sum = off_sum + off_codes[k]
  let off_square = off_square + off_codes[k] ^ 2
  let k = k + 1
end
let on_rms = sqrt(on_square / window)
let on_mean = on_sum / window
let off_rms = sqrt(off_square / window)
let off_mean = off_sum / window

* Read the final fine codes
let on_fine = (128 * on_afine7 + 64 * on_afine6 + 32 * on_afine5 + 16 * on_afine4
+ + 8 * on_afine3 + 4 * on_afine2 + 2 * on_afine1 + on_afine0) / 1.8
let off_fine = (128 * off_afine7 + 64 * off_afine6 + 32 * off_afine5 + 16 * off_afine4
+ + 8 * off_afine3 + 4 * off_afine2 + 2 * off_afine1 + off_afine0) / 1.8
let last = length(on_fine) - 1
let on_fine_final = on_fine[last]
let off_fine_final = off_fine[last]

* The loop leaves reset on the fb edge of cycle 2, so cycle 3 is the first
* conversion with the DTC and fine codes under loop control
let start_code = on_codes[3]
let cycles_run = cycles

echo "cycles = $&cycles_run"
echo "start_code = $&start_code"
echo "locked_cycles = $&on_locked"
echo "tdc_rms = $&on_rms"
echo "tdc_mean = $&on_mean"
echo "fine_final = $&on_fine_final"
echo "locked_cycles_nocancel = $&off_locked"
echo "tdc_rms_nocancel = $&off_rms"
echo "tdc_mean_nocancel = $&off_mean"
echo "fine_final_nocancel = $&off_fine_final"

* Report the CPU time of this ngspice process. ngspice expands $ and strips
* the spaces around =, so the line has no $ and prints the = as chr(61).
shell python3 -c "import os; stat = lambda pid: open('/proc/%d/stat' % pid).read().split(); parent = stat(os.getppid()); owner = parent if parent[1] == '(ngspice)' else stat(int(parent[3])); print(); print('cpu_seconds', chr(61), round((int(owner[13]) + int(owner[14])) / os.sysconf('SC_CLK_TCK'), 1))"
.endc

.end
