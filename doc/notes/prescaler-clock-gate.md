# Prescaler clock gate too slow at ss and -40 °C

The prescaler gates clk with en in a NAND, and its output ck0 clocks the first TSPC stage. In the first sizing the NAND had a 2 µm pull-up over two 2 µm pull-downs. At ss and -40 °C, with 4.1 GHz from a pulse source through two inverters, ck0 rose to only about 1.26 V in the low phase of clk. Stage 1 then settled with q1 near 0.7 V and the divider stopped. It still divided at 3.7 GHz, only 14% above the 3.25 GHz that the DCO reaches at its top band at that crossing. A wider stage 1 with a 2.5 µm NAND failed in the same way, because it loaded ck0 more.

The pull-up is now 4 µm and the pull-downs 2.5 µm. With the same driver the prescaler divides by 32 up to at least 4.6 GHz at ss and -40 °C. The clk pin switching charge rose from about 5.6 to 8.9 fF in that deck at tt, and the prescaler bench reads 7.2 to 8.6 fF over the corners.

These runs were made with a small ngspice deck outside signoff, on the schematic, with the kit's models at ss with resistors and capacitors high.
