# Eurilo logic constraints

# Delay figures of the analog blocks, in ns, from their schematic benches.
# The DTC delays the reference by 0.766 ns at code 0 at ff and by 1.597 ns
# at code 0 at ss, with 1.160 ns more at code 127 (DTC design and bench,
# Results). In lock the codes span one DCO period (0.347 ns at 2.88 GHz),
# so the fb edge follows the reference by 0.766 to 1.944 ns. done rises
# 1.71 ns (ff) to 2.89 ns (ss) after the later of the DTC output and fb
# (PFD and TDC bench, Results), widened to 1.5 to 3.0 ns for shorter
# conversions.
set reference_period 10.0
set fb_period 9.6
set dtc_fast 0.766
set dtc_slow [expr {1.597 + 0.347}]
set dtc_longest [expr {1.597 + 1.160}]
set done_fast 1.5
set done_slow 3.0

# Reference and prescaler clocks
create_clock -name ref_clk -period $reference_period [get_ports ref_clk]
create_clock -name mon_clk -period [expr {32 / 3.12}] [get_ports mon_clk]

# fb at the middle of the DTC delay. OpenSTA pairs the early and late
# source latency of one clock on its own paths, which would cost the whole
# spread in setup and hold inside the fb domain, so the spread is given as
# clock uncertainty on the paths between fb and ref_clk instead.
set fb_latency [expr {($dtc_fast + $dtc_slow) / 2}]
set fb_spread  [expr {($dtc_slow - $dtc_fast) / 2}]
# fb runs shorter than the reference when a ratio of 28 runs at the bottom
# of the range (9.655 ns at 28.999), so it is timed at 9.6 ns
create_clock -name fb -period $fb_period [get_ports fb]
set_clock_latency -source $fb_latency [get_clocks fb]
set_clock_uncertainty -from [get_clocks fb] -to [get_clocks ref_clk] $fb_spread

# done as fb shifted by the TDC's delay, so the captured code is read at the
# next fb edge
set done_offset [expr {($done_fast + $done_slow) / 2}]
set done_spread [expr {($done_slow - $done_fast) / 2}]
create_clock -name done -period $fb_period \
    -waveform [list $done_offset [expr {$done_offset + $fb_period / 2}]] [get_ports done]
set_clock_latency -source $fb_latency [get_clocks done]
set_clock_uncertainty -from [get_clocks done] -to [get_clocks fb] $done_spread

# Derate both corners
set_timing_derate -early -cell_delay -net_delay 0.95
set_timing_derate -late -cell_delay -net_delay 1.05

# Bound the crossings. Every path from ref_clk into fb ends in a
# synchronizer, a handshake word that is held for two fb cycles before it
# is taken, or the monitor's reset synchronizer, so 5 ns is ample.
set_max_delay 5.0 -ignore_clock_latency -from [get_clocks ref_clk] -to [get_clocks fb]
set_false_path -hold -from [get_clocks ref_clk] -to [get_clocks fb]

# Only the DTC code is retimed from fb, on the falling reference edge, and
# stays timed. Every path from fb to a rising edge crosses as above.
set_max_delay 5.0 -ignore_clock_latency -from [get_clocks fb] -rise_to [get_clocks ref_clk]
set_false_path -hold -from [get_clocks fb] -rise_to [get_clocks ref_clk]

# With fb at 9.6 ns and ref_clk at 10 ns, OpenSTA pairs an fb edge with a
# falling reference edge 0.2 ns later. In lock the fb edge follows the
# rising reference edge by the DTC delay that its source latency carries,
# so the retime is bounded by half a reference period with that latency in.
set_max_delay [expr {$reference_period / 2}] -from [get_clocks fb] -fall_to [get_clocks ref_clk]

# The only path from fb to done is the fb reset of the TDC registers. It is
# released once, before the loop runs, and the deeper fb tree can put the
# release after the next done edge, which at most drops the first conversion.
set_max_delay 5.0 -ignore_clock_latency -from [get_clocks fb] -to [get_clocks done]
set_false_path -hold -from [get_clocks fb] -to [get_clocks done]

# The prescaler clock is asynchronous, and its count crosses by handshake
set_max_delay 5.0 -ignore_clock_latency -from [get_clocks ref_clk] -to [get_clocks mon_clk]
set_max_delay 5.0 -ignore_clock_latency -from [get_clocks mon_clk] -to [get_clocks ref_clk]
set_false_path -hold -from [get_clocks ref_clk] -to [get_clocks mon_clk]
set_false_path -hold -from [get_clocks mon_clk] -to [get_clocks ref_clk]

# Bound the asynchronous reset, which only reaches reset synchronizers
set_input_delay 0.0 -clock ref_clk [get_ports rst_n]
set_max_delay 5.0 -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# TDC code. The tdc bench finds q and sign settled 0.1 ns before done and
# unchanged 2 ns after it.
set tdc_outputs [get_ports {q[*] sign}]
set_input_delay -clock done -max [expr {$fb_period - 0.1}] $tdc_outputs
set_input_delay -clock done -min 2.0 $tdc_outputs

# Register port of the test controller
set register_inputs [get_ports {reg_write reg_addr[*] reg_wdata[*]}]
set_input_delay -clock ref_clk -max 2.0 $register_inputs
set_input_delay -clock ref_clk -min 0.0 $register_inputs

# DTC code. It must settle 1 ns before the next rising reference edge, and
# must not move until the edge has left the DTC, even at code 127.
set_output_delay -clock ref_clk -max 1.0 [get_ports {code[*]}]
set_output_delay -clock ref_clk -min [expr {-$dtc_longest}] [get_ports {code[*]}]

# Divider ratio and fine code, read late in the fb cycle
set fb_outputs [get_ports {p[*] fine[*]}]
set_output_delay -clock fb -max 2.0 $fb_outputs
set_output_delay -clock fb -min 0.0 $fb_outputs

# Reference domain outputs
set reference_outputs [get_ports {sync coarse[*] bias_en prescaler_en locked reg_rdata[*]}]
set_output_delay -clock ref_clk -max 2.0 $reference_outputs
set_output_delay -clock ref_clk -min 0.0 $reference_outputs

# Drive and load
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Propagate the clocks once the tree is built
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}
