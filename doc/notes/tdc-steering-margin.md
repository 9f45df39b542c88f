# Steering select settling

With four inverters of delay on each input, the steering select (the inverted mutex output) reached its 50% point only 20 ps before the earlier data edge reached the AOI. The select was still rising, so the earlier edge saw a weaker stack than the later one. After the steering gates the interval grew to 31.6 ps at a 29.3 ps input and shrank to 121.1 ps at 120.0 ps, which is a transfer slope between 0.94 and 1.15 near zero.

The delay is now six inverters. With the 0.6/1.2 µm chain of that time the select crossed vdd/2 60 ps before the data edge at tt, 70 ps at ss and 52 ps at ff. The chain was later made three times wider for matching (see tdc-mismatch.md), and the margin was not measured again after that. The remaining bend in the first codes comes from the delay chains and steering gates loading each other while both edges are in flight (about 1 ps at a 60 ps interval in a 1 ps step transient).
