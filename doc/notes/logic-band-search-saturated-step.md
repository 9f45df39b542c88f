# Sixth band-search step on saturated drifts

## Failure

At ff, 125 °C and 1.89 V the DCO's top band ends just below 3.02 GHz. In the model bench's fit of that crossing (``signoff sim signoff/eurilo.toml model --corner ff --at temp=125`` on the circuits of commit 03271f7, kept as model/fits/ff_hot.json) band 0 runs from 3.0155 GHz at fine 0 to 2.9781 GHz at fine 255, and band 1 from 3.0045 to 2.9675 GHz. The logic bench case cold_30p1_ff_hot, a cold start at 30.1 (3.01 GHz, fine 38 of band 0), never locked. Band search kept band 1 three times, the fine code railed at 0, and the third search ended in ACQUIRE with no lock at the end of the case.

## Cause

Every binary step of that search read the DCO slow and cleared its bit, so the fifth step measured band 1 and the sixth measured band 0. Both drifts were positive (DCO slow), and the sixth step kept the band with the smaller size, band 1. A copy of the sequencer that printed each reading gave these drifts, in DCO periods over the 32-cycle window:

| Trial band | Drift (periods) |
|---|---|
| 16 | +3.42 |
| 8 | +2.58 |
| 4 | +2.58 |
| 2 | +4.00 |
| 1 | +2.37 |
| 0 | +4.50 |

Inside the window the tracker slews at most 1/8 DCO period a cycle. At 30.1 band 0 at fine 128 is about 13 MHz (0.44%) slow, which is 0.13 DCO period a cycle, so even band 0 is past the slew. The phase then never settles in the pull. In the trace of the band 1 step the error swung early for about nine conversions just before the window and saturated late through the rest of it, so the reversal and the shifts taken back after it fell near the window's opening. The size therefore depends on where the pull's swings stand when the window opens, not on the distance, and band 16, about 174 MHz slow, read less than band 0. The sign held in every reading.

The binary steps decide on the sign alone, so they were not misled. With the sequencer as it was, a sweep of cold starts from 28.00 to 30.15 in steps of 0.01 at seeds 1 and 2 on the ff_hot fit (event-driven model, 700 cycles, band judged at the first ACQUIRE as the logic bench judges it) picked the wrong band at 23 of 432 starts, every one at 30.03 to 30.14 and every one band 1 instead of band 0.

## Fix

When the two drifts of the sixth step have the same sign, the target lies beyond both bands on the side of the band measured last, so that band is kept whatever the sizes. The sizes are compared only when the signs differ. This needs the fifth step's sign, which the sequencer now keeps in one flip-flop. The sign comparison enters the existing select of the coarse code beside the 24-bit size comparison, so it adds one gate to that ref_clk path and none to the fb domain. The flow was not rerun.

## Runs

| Run | Before | After |
|---|---|---|
| cold_30p1_ff_hot (event-driven model, ff_hot fit) | band 1, never locked | band 0, fine 38, locked 15.77 µs after ENABLE, word -0.34% |
| cold_30p1_ff_hot at seeds 1 to 16 | | every seed in band 0, locked 15.53 to 15.85 µs after ENABLE, word -0.28 to -0.48% |
| sweep 28.00 to 30.15 on ff_hot, 432 starts | 23 wrong bands | none |
| the same sweep from 28.0 to 30.2 on the tt, ss, ff, ss_extracted and tt_model_bench fits, 222 starts each | | every band choice unchanged |
| the other 27 logic bench cases | pass | pass, with traces identical cycle by cycle |
| tb_sequencer | | 41 checks pass, among them three targets near both ends with drifts that fall again past saturation |

cold_30p2_ff_hot, a cold start at 30.2 on the same fit, still misses, because 3.02 GHz lies above band 0 at fine 0 there (fine -30). It is listed in signoff/pending until the fit of a DCO whose top band clears 3.02 GHz at this crossing replaces ff_hot.json.

The ff_hot fit named above is that of the all-NMOS tank before its MIM part. On the fit of this release's tank (`model/fits/ff_hot.json`) both cold_30p1_ff_hot and cold_30p2_ff_hot lock, in band 1 and band 0.
