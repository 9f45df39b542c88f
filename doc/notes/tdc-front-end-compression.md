# Compressed intervals near zero from an OR/AND front end

The first TDC started its slow line from NOR(up, dn) and its fast line from NAND(up, dn). Both gates change speed when their inputs move together. With both inputs rising at once, the NOR falls through two parallel transistors and the NAND stack turns on slowly. At tt the NOR output fell 46.6 ps after up at a zero interval and 62 ps after it at 30 ps, while the NAND went from 60 ps to 48 ps. Below about 40 ps the effective interval grew by only 0.27 ps per ps of input, and the code never went below 3.

The front end now steers the edges instead. A mutex on the sharpened inputs decides which input came first, and two AOI22 gates pass the earlier input to the slow line and the later one to the fast line. Each line is then driven by one input through an identical path. Both edges wait in six-inverter delays while the mutex settles. With this front end the code-1 thresholds of the two signs fell in the same 1 ps step of a sweep at tt.

The AOI needs two details to stay symmetric. The select transistor sits at the top of each NMOS stack, because a data transistor at the top connected the idle branch to the output whenever the other input was already high and slowed only the fast line. The pull-up is split into two mirrored halves so both branches see the same network. Before these changes the arrival at the first tap differed by 2.4 ps between the two signs at a 30 ps interval.
