# Buffer stalls at ss and -40 °C

The buffer bench was run once outside the signoff corners, at ss with the temperature set to -40 °C (1.71 V). clk_out_p does not toggle there, so no duty cycle is measured. The tank still swings from 0.02 to 1.21 V, but its common mode falls to 0.66 V and the pfet_01v8 threshold rises with cold. The PMOS pair then starves near each zero crossing, the tail node sits at 1.45 to 1.63 V, and outp becomes a pulse train 0.44 V high for about a third of each period. The self-biased first inverter sees an input that is not symmetric about its threshold, and the second inverter stays between 0 and 0.25 V.

These changes were tried at that crossing and none of them made the outputs toggle:

| Change | Result at ss, -40 °C |
|---|---|
| Pair W = 8 to 10 µm, load 1.5 to 2.1 kOhm | outp up to 0.58 V, outputs still stuck |
| lvt pair, W = 8 µm, L = 0.35 µm | a few edges at the wrong frequency |
| Cross-coupled pair moved to the pre-driver nodes | outputs stuck |
| First inverters at Wp = 3 Wn | outputs stuck |
| Tank coupled through 100 fF into pair gates biased at 0.36 V | outputs stuck, and 56% duty at ss 125 °C |

The tank is now AC-coupled into an NMOS pair whose gates are biased from a resistor divider, and the first inverters are lvt (buf-redesign.md). At ss and -40 °C the outputs toggle with 49.3% duty at 3.226 GHz (buffer_slow_cold) and the buffer takes 2.93 mW, from the schematic with `signoff sim signoff/eurilo.toml buf --corner ss -j 1`.
