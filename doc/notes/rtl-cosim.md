# Loop logic in ngspice through d_cosim

The loop logic runs inside ngspice as a Verilator model loaded by the XSPICE `d_cosim` code model. The wrapper `model/cosim/eurilo_loop_cosim.sv` exposes one input vector and one output vector, because ngspice's own Verilator script reorders separate ports. The same shim, `model/cosim/eurilo_cosim_shim.cpp`, also loads the behavioural blocks of the loop bench. The wrapper is for benches only and is never synthesised.

## Vectors

The first node of each vector on the instance line is the most significant bit.

| Vector | Bits, first to last |
|---|---|
| input (20) | ref_clk, fb, done, sign, q15 ... q0 |
| output (25) | p3 ... p0, code6 ... code0, fine7 ... fine0, coarse4 ... coarse0, sync |

The sync output stays low, because nothing restarts the MMD until band search is written. An instance looks like this:

```
alogic [ref_clk fb done sign q15 ... q0]
+ [p3 p2 p1 p0 code6 ... code0 fine7 ... fine0 coarse4 ... coarse0 sync] logic
.model logic d_cosim simulation="build/cosim/eurilo_loop_cosim.so" delay=20p
+ irreversible=2 sim_args=["+nint=29" "+nfrac=24248" "+cancel=1"]
```

## Presets

The presets are plusargs in `sim_args`, so you can change them without rebuilding. The names must be in lower case, because ngspice folds the whole netlist to lower case, quoted strings included. A preset that is left out takes its default.

| Plusarg | Default | Meaning |
|---|---|---|
| +nint= | 29 | integer ratio |
| +nfrac= | 32768 | fraction, Q0.16 |
| +dtcgain= | 17408 | DTC steps per DCO period, Q8.8 (68.0) |
| +alpha= | 408 | α, Q4.8 (1.593) |
| +beta= | 165 | β, Q0.12 (0.0403) |
| +fine= | 128 | fine preset |
| +coarse= | 16 | coarse preset |
| +cancel= | 1 | 0 replaces the gain word by 0, which turns the DTC cancellation off |
| +reset_cycles= | 2 | fb edges with the reset asserted |

The wrapper holds the reset for the first `reset_cycles` fb edges, and until then it drives the presets (p = NINT − 16, code 0) onto the outputs. The DCO and the MMD therefore start on the presets at time zero, before the first fb edge has loaded them into the registers. The modulator does not run during the reset, so every reset cycle runs at ratio NINT and fb slips by NFRAC/65536 of a DCO period.

## Building

`make cosim` builds both libraries into `build/cosim/`, and `make osdi` builds the Verilog-A DCO into `build/osdi/`. The shim is compiled into the Verilated model and the result is linked with `-shared`, with Verilator's `--exe` build. Each library gets its own Verilator prefix (`Vloop`, `Vblocks`), and every symbol except `Cosim_setup` is hidden and bound inside the library, because `d_cosim` loads libraries with `RTLD_GLOBAL`.

| Step | Wall time on 2 jobs |
|---|---|
| `make cosim`, both libraries from clean | 26 s |
| loop logic library alone | 15 s |
| `make osdi` | 0.4 s |

The header path for the shim is `NGSPICE_COSIM_INCLUDE`, by default `/usr/local/share/ngspice/scripts/src`, where ngspice installs `cmtypes.h` and `cosim.h`.

## How the shim differs from ngspice's own

The shim that ngspice ships with `vlnggen` ignores `sim_args`, keeps its output history in a static array, and lets its Verilator context go out of scope at the end of setup. This shim keeps the context, the model and the output history per instance and passes `sim_args` to the context as its command line, so `$value$plusargs` reads them.

Verilator looks plusargs up through the thread's current context, which is the last one built. The shim makes the instance's own context current before every evaluation. Without that, two instances of one library both read the arguments of the second instance (see loop-behav-plusargs-context.md).

A model built with `--timing` is run event by event up to the ngspice time and stops at the first output change, so `d_cosim` can deliver it at the right time. A model built without timing, such as the loop logic, is evaluated after each input change.

## Rules for decks

Every `d_cosim` instance in a deck needs its own `irreversible` value. Two instances with the same value crash ngspice 45 during setup (see loop-behav-irreversible-crash.md). The instance with the lowest value is stepped last.

Set the `d_cosim` delay longer than the largest time step of the run. A shorter delay lets `d_cosim` cut a step short, ngspice then backs up behind co-simulations that have already run ahead, and their inputs arrive late (see loop-behav-step-rollback.md).
