# DCO band table from a few bands

The block fit simulates only a few DCO codes and fits the other bands from the tank, because a settled band costs about 10 s of CPU. Two tank laws missed the held-out band (coarse 12, fine 0 and 255) before the present one.

## Linear in per-bit capacitance

1/f^2 was taken as linear in the switched capacitance, with one capacitance for each coarse bit and a fine gain linear across the bands. Fitted on nested codes (1, 3, 7, 15 and 31, each adding one bit), it missed band 12 by 226 and 312 kHz at tt. Fitted on single bits, it missed by 385 and 944 kHz. The bit weights came out 2.014, 4.025, 8.05 and 16.1 times bit 0 either way.

## Cause

The swing changes with the band, and with it the capacitance of the NMOS fixed capacitors and of the fine units, so 1/f^2 bends with the switched load. An exponent of 1.86 in place of 2 removed most of the miss at tt. At ss the bend also shows in the fine gain, which in 1/f^2 per fine code was 9.62, 9.81 and 10.41 × 10^-6 GHz^-2 in bands 0, 12 and 31, so a gain linear in the band overshot band 12 by 1.1% (about 340 kHz at fine 255).

## Fix

The fit adds a term quadratic in the switched load and lets the fine gain follow the band with a linear and a quadratic term, taken from the fine bank at both ends in bands 0, 16 and 31. Nested codes alone cannot tell the curvature from the bit weights, so code 16 (bit 4 alone) is measured as well. The coarse load is a straight line in the code plus a fixed part for each set bit (about 0.4% of bit 0, less than the binary share), which leaves seven parameters for seven codes and saves three bands of simulation against per-bit weights. On the ten codes of the earlier runs this law fitted the same held-out band as well as per-bit weights (9 to 72 kHz at tt, ss and ff) and put bands 1, 3 and 7 within 76 kHz. In the final runs the held-out band is 11.9, 74.2 and -28.8 kHz off at tt, ss and ff. In a made-up tank a bit weight 2% off moves the held-out band by 240 kHz (bit 0) to 3.5 MHz (bit 4), and a doubled bit by 12 to 160 MHz, so the 250 kHz limit on the held-out band catches a doubled or halved bit of any weight.
