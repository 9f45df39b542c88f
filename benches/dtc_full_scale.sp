DTC full-scale testbench

* Supply the DTC from its own rail
vsup vdd 0 {vdd}
vdtc vdd_dtc 0 {vdd}

* Drive the 100 MHz reference with 50 ps edges through a kit buffer
vref ref 0 pulse(0 {vdd} 0 50p 50p 4.95n 10n)
xrefbuf ref 0 0 vdd vdd in sky130_fd_sc_hd__buf_2

* Hold code 0 for five cycles, code 127 for four, then code 0 again
* Every bit changes on a falling reference edge, as the retiming flip-flop does in the loop.
* Each measured edge is the fourth or later of its code, so no plate carries charge from
* the code before.
vall all 0 pwl(0 0 45n 0 45.05n {vdd} 85n {vdd} 85.05n 0)
xcodebuf0 all 0 0 vdd vdd code0 sky130_fd_sc_hd__buf_2
xcodebuf1 all 0 0 vdd vdd code1 sky130_fd_sc_hd__buf_2
xcodebuf2 all 0 0 vdd vdd code2 sky130_fd_sc_hd__buf_2
xcodebuf3 all 0 0 vdd vdd code3 sky130_fd_sc_hd__buf_2
xcodebuf4 all 0 0 vdd vdd code4 sky130_fd_sc_hd__buf_2
xcodebuf5 all 0 0 vdd vdd code5 sky130_fd_sc_hd__buf_2
xcodebuf6 all 0 0 vdd vdd code6 sky130_fd_sc_hd__buf_2

* Place the DTC
xdtc vdd_dtc 0 in code6 code5 code4 code3 code2 code1 code0 out eurilo_dtc

* Load with the PFD reference flip-flop
xpfdff out vdd vdd 0 0 vdd vdd pfd_q sky130_fd_sc_hd__dfrtp_1
cwout out 0 5f ; wire estimate to the PFD

.options method=trap reltol=5e-6
.tran 5p 125n 0 200p
.save v(in) v(out) v(vdd)

.control
run
echo "measuring edges 5, 9 and 13"

* Measure code 0, code 127 and code 0 again
let half = v(vdd)[0]/2
meas tran delay_first trig v(in) val=$&half rise=5 targ v(out) val=$&half rise=5
meas tran delay_top trig v(in) val=$&half rise=9 targ v(out) val=$&half rise=9
meas tran delay_again trig v(in) val=$&half rise=13 targ v(out) val=$&half rise=13

* Report
let delay0 = delay_first*1e12
let full_scale = (delay_top - delay_first)*1e12
let repeat = (delay_again - delay_first)*1e12
echo "delay0_ps = $&delay0"
echo "full_scale_ps = $&full_scale"
echo "repeat_ps = $&repeat"
.endc
.end
