# Steering select settling

With four inverters of delay on each input, the steering select (the inverted mutex output) reached its 50% point only 20 ps before the earlier data edge reached the AOI. The select was still rising, so the earlier edge saw a weaker stack than the later one. After the steering gates the interval grew to 31.6 ps at a 29.3 ps input and shrank to 121.1 ps at 120.0 ps, which is a transfer slope between 0.94 and 1.15 near zero.

The delay was then made six inverters. With the 0.6/1.2 µm chain of that time the select crossed vdd/2 60 ps before the data edge at tt, 70 ps at ss and 52 ps at ff. The chain was later made three times wider for matching (see tdc-mismatch.md), which made it faster. The margin was not measured again then, and it had fallen to about 9 ps at tt (single conversions at ±12 ps in a copy of the bench deck). That lost margin is what moved the sign boundary in mismatch (see tdc-mismatch-fix.md).

The selects are now driven by 1/2 µm inverters, and each input is delayed by four inverters after its main buffer, the first two of them 0.3 µm long. In single conversions at ±14 ps (schematic, a copy of the tdc bench deck, with the first-threshold trim still 0.7 µm wide) the select crossed vdd/2 100 ps before the earlier data edge at tt, 117 ps at ss and 80 ps at ff. From 8 ps to 120 ps the interval at the line inputs stayed within 1.5 ps of the interval at the ends of the delay chains, with a slope of 0.98.
