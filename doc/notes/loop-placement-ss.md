# Placement run missed the fb edge at ss

The first whole `.ci/run` after the settled-start changes (clean clone of commit a865cdb) stopped the loop bench at ss with "fb edge 7 at 78.953 ns, 81.602 ns predicted from the DCO run". The DCO gain run at coarse 9 had its first fb rising edge at 12.52 ns, while the placement run, which added the reference, the DTC and the PFD on dtc_out, had it at 9.83 ns. The DCO starts from the operating point in each deck, and the MMD's first count follows how the tank starts, so the absolute fb phase differs from deck to deck by a few ns even though the fb period agrees. At tt the two decks had agreed within 15 ps, which hid this.

The loop run repeats the fb edges of its placement run exactly until the logic applies its first correction, but only if both are the same deck. The placement run was the loop deck without the TDC, so it could have differed from the loop run in the same way. The placement run is now the whole loop deck with alpha and beta at zero, and the DCO run's prediction only has to pick the right fb edge, within 0.4 of a reference period. The open-loop errors of the placement run then set the reference edges, as before.

This adds the TDC to the placement run, about 104 ns at roughly 6 s of CPU a ns instead of 2.9.

The first run of the whole-deck placement at ss (`signoff sim signoff/eurilo.toml loop --corner ss -j 1`, commit 4d3ec4b) then stopped on its own check that the last two open-loop errors agree within 2 ps. They read -2746.5, -2753.4 and -2751.4 ps. The DTC step is 9.1 ps at ss, and the first-order error feedback of the DTC code moves each conversion by up to one step, so 2 ps was tighter than the DTC can hold. The check now allows 1.5 DTC steps, and the first closed-loop error is therefore placed within about one DTC step of the wanted one.

## Fixed at tt

The same change broke the typical corner. In the CI run on commit 383c1a6, the whole-deck placement run at tt found fb edge 7 at 81.241 ns where the DCO run predicted 76.800 ns. The nearest fb edges of the whole deck (71.367 and 81.241 ns) are 5.4 and 4.4 ns from the prediction, so the bench stopped on its 4 ns check and the lock, ratio, sign and power rows at tt gave no value. The CI run before it (commit a865cdb) shows the same offset from the other side: its placement run, without the TDC, agreed with the prediction, but the loop run with the TDC had its fb edges about 4.5 ns from the reference, so no conversion could be paired. The fb phase after the operating point is therefore not the same in decks that differ by the TDC, and no prediction from another deck can be trusted to pick the right fb edge.

The fix is at the cause. The logic's co-simulation wrapper now holds the MMD's sync high from the first time step until the first rising reference edge (d_cosim outputs still read zero while the operating point is solved), and every deck that carries the logic, the DCO gain runs included, has one reference edge at 5 ns for that. The divider therefore starts from its restart state on the same edge in every deck, whatever the operating point of the rest. A deck of the DCO run and a deck of the whole loop, both run for 30 ns at tt, put their first fb edges at 13.825 and 23.700 ns to the picosecond, and the tt loop bench on commit 8b03ed5 found fb edge 6 at 73.069 ns against 73.054 ns predicted. The prediction check is now 1 ns. The behavioural demonstration deck passes restart=0, because its reference timing assumes a divider that runs from time zero.

A second fault showed once the reference was placed. The reference edges ahead of the first conversion used had all taken the shift of that conversion, but the DTC code is 0 during reset, so their open-loop errors differed from it by up to the whole code range. With an error larger than the PFD's reset time, the first reference edge pairs with an fb edge held over from the reset hold, and the PFD stays one cycle out of step until an fb edge falls inside its reset. In the behavioural loop this cost the first conversion. Each reference edge of the placement run now takes its own measured shift, so every edge ahead of the first conversion is placed at the wanted error too, and the second one brings the PFD back in step.
