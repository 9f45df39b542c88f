# MMD retime nodes shared a name

After the retime flip-flops were turned round, ratio 31 at ss divided by 34 and the retime output toggled at every clk edge, while ff looked correct. The new retime outputs had been named f1 and f2, which were already internal nodes of the q2 flip-flop of cell 0 and of the c1q1 flip-flop of cell 1, so three flip-flops were wired together. They are now retime1 and retime2. The netlist was then checked for nodes with a single connection, and none is left apart from the unused q2 output of cell 3.
