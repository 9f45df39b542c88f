# Behavioural demonstration loop lost lock after the MMD restart

Once the logic's co-simulation wrapper held the MMD in restart until the first reference edge (loop notes on the placement at ss), `make behav-loop` stopped locking: 0 locked cycles and a saturated start code of 33, where it had locked before. Its deck starts the internal reference at 8.8 ns and relies on a divider that counts from time zero. With the restart, the first fb edge came one divider period after that reference edge, the PFD paired it with the stale reference edge, and every later conversion read about a whole reference period late, on the wrong side of the loop's capture range. An extra early reference pulse ahead of the train did not give a start that could be trusted either.

The wrapper now reads `+restart=0`, which leaves the MMD free from time zero as before, and the demonstration deck passes it. Every deck of the loop and settle benches keeps the restart. With it the deck locks again: start code −19, 183 cycles in lock, rms code 1 (`make behav-loop` on commit 8147d59).
