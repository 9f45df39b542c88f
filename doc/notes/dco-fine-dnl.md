# DCO fine bank step at the MSB

The first fine bank drove every control line from one minimum inverter. At tt the step from fine code 127 to 128 in the middle band was 200 kHz against a mean of 114 kHz. The units of group 7 share one inverter, so their control line follows the second harmonic of the tank more than the line of a small group does, and each unit adds a different capacitance.

Scaling the inverter to one unit inverter per 16 units for groups 4 to 7 brought the step to 120 kHz at tt. At ff with the codes driven through sky130_fd_sc_hd__buf_2, as the logic drives them, it was 160 kHz with neighbouring steps near 100 kHz. With ideal code sources the same step was 115 kHz. The ripple on a control line reaches the inverter input through its Miller capacitance, and the code buffer holds that input less stiffly the larger the group. A capacitance of 7.5 fF per unit on each code input cured it (114 kHz), but 3 fF per unit made the step from 63 to 64 worse (173 kHz), so that fix was not kept.

Each control line is now driven by a chain of three inverters whose last two stages have one unit inverter per unit pair in every group. In the bench the largest single step measured (codes 0 to 1, 63 to 64, 127 to 128 and 254 to 255 in the middle band) is 108.2, 110.2 and 113.9 kHz at tt, ss and ff, against means of 104.9, 109.2 and 102.2 kHz.

The scaled inverters of this note were written as `m=` on the eurilo_dco_inv subcircuit, which the present ngspice set-up ignores (a scratch operating point at tt gave the same output current for m=8 as for m=1). The inverter now takes a `units` parameter (see dco-settling.md). With the drivers really scaled, the dco bench at tt gives a mean step of 104.7 kHz and a largest single step of 107.2 kHz in the middle band (`signoff sim signoff/eurilo.toml dco --corner tt`, schematic).
