* eurilo_buf placeholder
.subckt eurilo_buf vdd vss ta tb ibias clk_div clk_out_p clk_out_n
rph2 ta vss 1g
cph2 ta vss 1f
rph3 tb vss 1g
cph3 tb vss 1f
rph4 ibias vss 1g
cph4 ibias vss 1f
rph5 clk_div vss 1g
cph5 clk_div vss 1f
rph6 clk_out_p vss 1g
cph6 clk_out_p vss 1f
rph7 clk_out_n vss 1g
cph7 clk_out_n vss 1f
.ends eurilo_buf
