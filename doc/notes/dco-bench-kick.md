# DCO bench start-up and fine step accuracy

The bench first started each run with .ic v(ta)=1.0 v(tb)=0.4. Single fine steps measured this way changed with details that should not matter. At ff the step from 127 to 128 read 148 kHz in the bench and 119 kHz in a scratch deck with the same cells, and moving the common mode of the kick by 10 mV moved the frequency of one code by 100 kHz. The .ic kick also sets the common mode, which charges the coarse switch nodes (11 ns) and the tail gate filter (75 ns), and the offset this leaves differs from code to code.

Stepping the fine code up and back within one run (A, B, A) did not help. Switching 127 to 128 toggles every control line, which kicks the common mode again, and the four steps read 51, 9, -114 and 36 kHz.

The bench now kicks the tank with a 30 mA, 60 ps current pulse from ta to tb, which leaves the operating point alone. The frequency is within 50 kHz of its 4.5 ns value 1.5 ns after the kick, the single steps read 105 to 114 kHz at ff in the scratch deck, and the bench now reads every single step within 12% of the mean at tt, ss and ff. With the .ic kick the largest coarse step also read 15.3 MHz at tt instead of 14.3 MHz.

The tail gate filter is gone and the coarse switch nodes now settle in about 3 ns (see dco-settling.md), but the differential kick is kept because it still leaves the operating point alone.

The dco bench has since lowered the kick to 15 mA, so the swing starts below its final value and a tank that cannot sustain itself shows as a falling swing (see dco-cold-start.md). The dco_settle bench keeps 30 mA.
