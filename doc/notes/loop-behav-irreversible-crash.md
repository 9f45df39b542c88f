# ngspice crash with two d_cosim instances

The first behavioural loop deck crashed with a segmentation fault in under 0.1 s, before the transient started, whenever the loop logic instance and the blocks instance were both present. ngspice printed `Warning: Duplicate value 1 in cm_irreversible() for instance ...` just before the crash. Each instance ran on its own with bridged pulse sources as inputs.

`d_cosim` declares every instance irreversible with the value of its `irreversible` parameter, which is 1 by default, and ngspice 45 only warns when two instances share a value. The crash inside ngspice was not traced further. The deck now gives each instance its own value (1 to 4), and with that change alone the same deck ran to the end.
