# Retune across an integer

A retune from 29.99 to 30.01 in lock dropped lock in the event-driven model (logic bench case retune_29p99_30p01). After the commit the MMD ran two periods at ratio 31 where 30 was due, fb came one and then two DCO periods late, the TDC saturated, the fine code ran to its end and band search restarted.

The modulator's carry sets the ratio one period after the sum that made it, so each carry must meet the base (NINT − 16) of the same commit. NINT reached the modulator straight from the committed settings, while NFRAC went through the calibration's registered fraction, one fb edge later. For two edges the new base of 30 met carries of the old fraction of 0.99, which are almost always 1.

NINT now passes two registers and NFRAC one, so the base changes exactly one fb edge after the fraction and the first ratio of the new setting is 30 + the first new carry. The registered fraction also follows a commit in every calibration state; it had been held during start-up calibration. With the change the case keeps lock in the model. The datapath top ``eurilo_loop`` is not affected, because its NINT is a constant.
