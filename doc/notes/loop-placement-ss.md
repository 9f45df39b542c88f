# Placement run missed the fb edge at ss

The first whole `.ci/run` after the settled-start changes (clean clone of commit a865cdb) stopped the loop bench at ss with "fb edge 7 at 78.953 ns, 81.602 ns predicted from the DCO run". The DCO gain run at coarse 9 had its first fb rising edge at 12.52 ns, while the placement run, which added the reference, the DTC and the PFD on dtc_out, had it at 9.83 ns. The DCO starts from the operating point in each deck, and the MMD's first count follows how the tank starts, so the absolute fb phase differs from deck to deck by a few ns even though the fb period agrees. At tt the two decks had agreed within 15 ps, which hid this.

The loop run repeats the fb edges of its placement run exactly until the logic applies its first correction, but only if both are the same deck. The placement run was the loop deck without the TDC, so it could have differed from the loop run in the same way. The placement run is now the whole loop deck with alpha and beta at zero, and the DCO run's prediction only has to pick the right fb edge, within 0.4 of a reference period. The open-loop errors of the placement run then set the reference edges, as before.

This adds the TDC to the placement run, about 104 ns at roughly 6 s of CPU a ns instead of 2.9.

The first run of the whole-deck placement at ss (`signoff sim signoff/eurilo.toml loop --corner ss -j 1`, commit 4d3ec4b) then stopped on its own check that the last two open-loop errors agree within 2 ps. They read -2746.5, -2753.4 and -2751.4 ps. The DTC step is 9.1 ps at ss, and the first-order error feedback of the DTC code moves each conversion by up to one step, so 2 ps was tighter than the DTC can hold. The check now allows 1.5 DTC steps, and the first closed-loop error is therefore placed within about one DTC step of the wanted one.
