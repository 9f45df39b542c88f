# MMD cell 0 stage 1 too slow at ss

At ss with a 3.3 GHz clock, the first stage of the q1 flip-flop in cell 0 reached only 1.0 V during the clk-low half period. It charges through three 2 µm PMOS in series (clk, q1 and the swallow inputs), and its node also carried the full drains of four parallel PMOS. The partly charged node slowed stage 2, and q1 rose up to 181 ps after the clk edge.

The stack devices are now 3 µm, the four parallel PMOS share their drains on that node, and the stage-2 input device is 2 µm instead of 2.5 µm. The node now reaches 1.57 V and q1 rises 95 to 104 ps after the clk edge at ss.
