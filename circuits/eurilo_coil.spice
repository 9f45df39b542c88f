* Eurilo tank coil
.subckt eurilo_coil ta tb vss

* series branch, Q 10 at 2.95 GHz
ls ta mid 1.5n
rs mid tb 2.78

* terminal capacitance of the spiral
cpa ta vss 60f
cpb tb vss 60f

.ends eurilo_coil
