# Buffer cross-coupled pair held cp at ss

With cross-coupled inverters of 0.84/0.42 µm on cp and cn against second-stage inverters of 2/1 µm, cp stayed between 0.02 and 0.67 V at ss and the outputs stopped toggling, while tt and ff worked. The first inverter only gives about 1 V of swing at ss, which was not enough to flip the pair. The cross-coupled inverters are now 0.42/0.42 µm and the second stage 3/1.5 µm, and cp swings 0.02 to 1.60 V at ss.

The cross-coupled pair was later removed, because it gave the operating point several solutions (buf-redesign.md).
