# DTC layout, plate memory at ss

The extracted DTC gives a history of -9.8 ps at ss, where history is the delay of code 0 right after code 127 minus that of code 0 at the start of the sweep. At tt and ff it is below 0.01 ps, and the schematic with its wire estimates gave -0.94 ps at ss. The peak INL over the range used at ss is 1.62 ps against the plan's 1.2 ps.

## Cause

A first reading blamed the ramp pfet for not restoring ramp within the 5 ns low phase. A transient of the extracted netlist at ss shows otherwise: ramp is back at 1.710 V about 2 ns after the falling reference edge that follows code 127.

The plates are what differ. An unselected plate is tied to ramp by an nfet, which passes only up to vdd minus its threshold. In steady state the plate is carried higher by the rising ramp through its MIM, and before each rising edge plate6 sits at 1.523 V and plate0 at 1.360 V. After code 127 the plates are released at the same falling edge at which ramp starts to rise, and the select chain turns the tie on only after ramp has mostly risen, so the plates miss that coupling. Before the next edge plate6 sits at 1.478 V and plate0 at 1.337 V. During the fall the ties then draw that charge from ramp, and the edge comes early. At ss and 125 C the plates also carry more parasitic to vss in the layout than the schematic's estimates, which reduces the coupling, so the effect is ten times that of the schematic.

In the loop the DTC code moves every cycle. The error is about 0.08 ps for each unit released in the cycle before, so at ss it is largest when the residue wraps through the 31 codes used there, about 2.4 ps once per wrap. The event-driven model does not include it.

## Trial: transmission-gate tie

A pfet (0.42 um a unit, gate on sel) across each tie nfet pulls a free plate all the way to ramp. It was drawn in the bit rows between the sel inverter and the ground switch, with ramp brought to its sources on met2 under the plate bar, and was clean in DRC and LVS at once. The history fell to 0.036 ps at ss and -0.029 ps at tt, but every free plate then loads ramp with its whole parasitic. The full scale fell to 659 ps at tt and 1259 ps at ss, and the INL over the range used rose to 2.50 ps at tt and 4.36 ps at ss. A fit of one weight a bit shows bits 0, 1 and 2 light by 0.09, 0.34 and 0.15 units at tt (the row routing of a bit does not scale with its weight), and a residue of 1.15 ps peak at tt and 1.74 ps at ss after that fit.

## Status

The nfet tie is kept, because the static INL is what the model and the spur row see and it is better by a factor of 2.5. The memory at ss stays open in signoff/pending. A fix must free the plates before ramp starts to rise, for example by retiming the code on a delayed copy of the falling reference edge, or trim bits 0 to 2 of the transmission-gate version.

## After the ramp driver was widened

With the ramp driver drawn as two fingers of 0.87 um (note on narrow fingers in the DTC's ramp driver), the dtc bench on the extracted netlist (`signoff sim signoff/eurilo.toml dtc --corner ss --samples 0`) reads a history of -2.10 ps at ss and -0.015 and -0.014 ps at tt and ff, and an INL over the codes used of 1.50 ps at ss, still above the plan's 1.2 ps. The plate memory is smaller but still there; signoff/pending keeps it as dtc_plate_memory.
