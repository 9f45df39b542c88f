* Eurilo phase-frequency detector

.subckt eurilo_pfd vdd vss ref fb up dn

* Capture the reference and feedback edges
xref_flop ref vdd reset_b vss vss vdd vdd ref_q sky130_fd_sc_hd__dfrtp_1
xfb_flop fb vdd reset_b vss vss vdd vdd fb_q sky130_fd_sc_hd__dfrtp_1

* Buffer the outputs
xup_buffer ref_q vss vss vdd vdd up sky130_fd_sc_hd__buf_2
xdn_buffer fb_q vss vss vdd vdd dn sky130_fd_sc_hd__buf_2

* Sense both outputs through inverters of their own
* A reset gate hung on up and dn would slow only the later edge with its Miller charge and
* stretch the interval after the TDC input buffers by up to 4.5 ps.
xref_sense ref_q vss vss vdd vdd ref_q_b sky130_fd_sc_hd__inv_1
xfb_sense fb_q vss vss vdd vdd fb_q_b sky130_fd_sc_hd__inv_1
xboth ref_q_b fb_q_b vss vss vdd vdd both_b sky130_fd_sc_hd__or2_1

* Delay the reset beyond the reset-to-Q time
* The cell gives 217, 284 and 172 ps at tt, ss and ff against 164, 226 and 126 ps.
xreset_delay both_b vss vss vdd vdd reset_b sky130_fd_sc_hd__clkdlybuf4s25_1

* wire estimates
cw_ref_q ref_q vss 1f
cw_fb_q fb_q vss 1f
cw_up up vss 2f
cw_dn dn vss 2f
cw_reset reset_b vss 2f

.ends eurilo_pfd
