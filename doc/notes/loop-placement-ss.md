# Placement run missed the fb edge at ss

The first whole `.ci/run` after the settled-start changes (clean clone of commit a865cdb) stopped the loop bench at ss with "fb edge 7 at 78.953 ns, 81.602 ns predicted from the DCO run". The DCO gain run at coarse 9 had its first fb rising edge at 12.52 ns, while the placement run, which added the reference, the DTC and the PFD on dtc_out, had it at 9.83 ns. The DCO starts from the operating point in each deck, and the MMD's first count follows how the tank starts, so the absolute fb phase differs from deck to deck by a few ns even though the fb period agrees. At tt the two decks had agreed within 15 ps, which hid this.

The loop run repeats the fb edges of its placement run exactly until the logic applies its first correction, but only if both are the same deck. The placement run was the loop deck without the TDC, so it could have differed from the loop run in the same way. The placement run is now the whole loop deck with alpha and beta at zero, and the DCO run's prediction only has to pick the right fb edge, within 0.4 of a reference period. The open-loop errors of the placement run then set the reference edges, as before.

This adds the TDC to the placement run, about 104 ns at roughly 6 s of CPU a ns instead of 2.9.

The first run of the whole-deck placement at ss (`signoff sim signoff/eurilo.toml loop --corner ss -j 1`, commit 4d3ec4b) then stopped on its own check that the last two open-loop errors agree within 2 ps. They read -2746.5, -2753.4 and -2751.4 ps. The DTC step is 9.1 ps at ss, and the first-order error feedback of the DTC code moves each conversion by up to one step, so 2 ps was tighter than the DTC can hold. The check now allows 1.5 DTC steps, and the first closed-loop error is therefore placed within about one DTC step of the wanted one.

## Open at tt

The same change broke the typical corner. In the CI run on commit 383c1a6, the whole-deck placement run at tt found fb edge 7 at 81.241 ns where the DCO run predicted 76.800 ns. The nearest fb edges of the whole deck (71.367 and 81.241 ns) are 5.4 and 4.4 ns from the prediction, so the bench stopped on its 4 ns check and the lock, ratio, sign and power rows at tt gave no value. The CI run before it (commit a865cdb) shows the same offset from the other side: its placement run, without the TDC, agreed with the prediction, but the loop run with the TDC had its fb edges about 4.5 ns from the reference, so no conversion could be paired. The fb phase after the operating point is therefore not the same in decks that differ by the TDC, and no prediction from another deck can be trusted to pick the right fb edge.

The fix that follows from this is to anchor on the whole deck itself: when the placement run finds the fb edge more than 0.5 ns from the prediction, move the reference to the measured edge and repeat the placement run once, because only a run of the same deck from the same operating point repeats the loop's fb edges. That costs one more placement run, about 11 minutes of CPU, and it has not been built or run yet. A restart of the MMD by sync at a fixed time from the logic would remove the dependence at its cause.
