# Synthesized logic timed without placement

set liberty_dir $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
set corner $::env(STA_CORNER)
set libraries [dict create slow sky130_fd_sc_hd__ss_100C_1v60.lib fast sky130_fd_sc_hd__ff_n40C_1v95.lib]

# Leave out recovery and removal on the reset nets, which placement buffers
set sta_recovery_removal_checks_enabled 0

read_liberty $liberty_dir/[dict get $libraries $corner]
read_verilog $::env(STA_NETLIST)
link_design eurilo_logic
source $::env(STA_SDC)

# Leave out the reset tree, whose fanout placement buffers
set_false_path -from [get_ports rst_n]

# Report the worst paths and every failing endpoint
if {$corner eq "slow"} {
    report_checks -path_delay max -group_path_count 5 -format end
    report_checks -path_delay max -fields {fanout} -digits 3
    puts [format "setup worst slack %.3f" [worst_slack -max]]
    puts [format "setup tns %.3f" [total_negative_slack -max]]
} else {
    report_checks -path_delay min -group_path_count 5 -format end
    puts [format "hold worst slack %.3f" [worst_slack -min]]
}
