Eurilo datasheet
================

Eurilo is a fractional-N digital PLL IP on SKY130. It makes the 2.88 to 3.02 GHz half-rate transmit clock of a 6 Gb/s serial-link PHY from a 100 MHz reference, and it runs from one 1.8 V ±5% supply from −40 to 125 °C.

A first-order modulator dithers a multi-modulus divider (MMD) between 28 and 31. Its quantization error is cancelled ahead of the phase detector by a 7-bit digital-to-time converter (DTC) that delays the reference, so the 16-level vernier time-to-digital converter (TDC) sees only the residual phase error. A proportional-integral filter, H(z) = α + β/(z − 1), drives the fine bank of a complementary LC DCO, and a CML-to-CMOS buffer drives the output. The loop logic starts the PLL from cold, searches the coarse band, calibrates the DTC gain with a sign-LMS loop, detects lock and holds the registers that the PHY's test controller reads.

.. code-block:: text

    ref_clk ──► DTC ──► PFD ──► TDC ──► loop filter ──► fine code ──► DCO ──► CML-to-CMOS ──► clk_out_p/n
    100 MHz      ▲      ▲        done        ▲           coarse code ─► ▲        buffer
                 │      │                    │                          │           │
                 │      └── fb ◄── retime ◄── MMD 16..31 ◄──────────────┼───────────┤
                 │                                ▲ ratio 28..31        │
         DTC code ◄── error feedback ◄── gain × residue ◄── modulator   │
                                                                        │
    constant-gm bias ──► DCO tail, buffer                               coil (pi model, Q 10)

The analog blocks are transistor netlists simulated in ngspice with junction areas and estimated wire loads. The DTC is also drawn, and its extracted netlist is judged on its own (see the DTC layout figure). The loop logic is SystemVerilog. A frequency monitor counts the output, divided by 32 in a transistor prescaler, over 4096 reference cycles for the PHY's test controller.

Ports
-----

The IP has no top-level netlist in this release. The blocks and the logic are joined in the deck of the loop testbench, and the ports below are the ones that reach outside them.

.. list-table::
   :header-rows: 1
   :widths: 22 10 10 58

   * - Port
     - Direction
     - Width
     - Description
   * - vdd, vss
     - supply
     - 1, 1
     - 1.8 V ±5% for the analog blocks and the logic
   * - ref_clk
     - in
     - 1
     - 100 MHz CMOS reference. The testbenches drive it through two kit inverters (sky130_fd_sc_hd__inv_4).
   * - rst_n
     - in
     - 1
     - asynchronous reset, active low, synchronized inside each clock domain
   * - reg_write, reg_addr, reg_wdata
     - in
     - 1, 5, 16
     - register port in the ``ref_clk`` domain, one write per cycle
   * - reg_rdata
     - out
     - 16
     - combinational read of ``reg_addr``
   * - locked
     - out
     - 1
     - lock indication, also STATUS bit 4
   * - clk_out_p, clk_out_n
     - out
     - 1, 1
     - CMOS output clock, 2.88 to 3.02 GHz. The testbenches load each side with 50 fF.
   * - ta, tb
     - analog
     - 1, 1
     - tank nodes of the DCO. The coil is a pi model at Q 10 (about 1.5 nH differential at 2.95 GHz) that stays outside the drawn DCO.

Operation
---------

Start-up
~~~~~~~~

After reset the PLL is off. The bias is disabled, the MMD is held in ``sync``, and the coarse and fine codes sit at mid-scale (16 and 128). Writes are ignored for the first two ``ref_clk`` edges after ``rst_n`` rises.

To start the PLL you write the divider ratio N = f_out / 100 MHz and then enable it:

1. Write NINT with the integer part of N and NFRAC with its fraction times 65536. N must lie between 28.8 and 30.2, and one NFRAC step is 1.53 kHz at the output. The reset values (29 and 0x8000) give 2.95 GHz.
2. Write CTRL = 0x001D. This sets ENABLE with the gain calibration, the calibration in lock and the DTC dither on, and commits every loop setting.
3. Wait for ``locked`` or STATUS bit 4.

The sequencer then powers up the bias and the DCO (PUWAIT, 200 ns), runs six steps of band search on the coarse code (about 6 µs), acquires with the fine code, calibrates the DTC gain word and declares lock after 64 conversions with no saturated code and a mean error within one TDC step. STATUS bits 3 to 0 show the state. The time to lock detection is given in the results, without the calibration as the specification counts it and with it under further characteristics.

If three band searches end without lock, STATE reads 7 (FAILED) and ACQFAIL is set. You restart the sequence by writing RESTART (CTRL bit 1) or by clearing and setting ENABLE. If the calibration reaches either end of its range, CALFAIL is set, the last converged word is kept and the sequence goes on to lock detection.

Retuning
~~~~~~~~

To retune while locked you write NINT and NFRAC and then COMMIT = 1. The new ratio takes effect on one fb edge, so NINT and NFRAC never land on different edges. A step that the fine code can follow, such as 29.99 to 30.01, keeps lock. A larger step drives the fine code to an end of its range, which drops lock and reruns band search. DTCGAIN, ALPHA, BETA, DITHER, CALSTEP, FINEGAIN and CTRL bits 2 to 4 also wait for a commit, or for the next ENABLE or RESTART.

Lock and loss of lock
~~~~~~~~~~~~~~~~~~~~~

In lock the calibration keeps tracking the DTC gain with a smaller step, so supply and temperature drift after start-up are followed. The logic also multiplies α and β by LOCKSCALE in lock, because near zero the TDC's gain is about three times its nominal one code a step. Lock is dropped, and band search restarts, on four saturated TDC codes in a row, on the fine code at 0 or 255, or when no fb edge comes for 8 reference cycles. STATUS bits 9 and 8 give the cause of the last loss.

The sequence, the calibration near an integer or one half and the gain in lock are described in the loop logic description (Loop logic, sections Start-up sequence, Near an integer or one half and Gain in lock).

Registers
---------

Every register is 16 bits wide and sits in the ``ref_clk`` domain. Reserved bits read 0 and writes to read-only addresses are ignored. The fields are given in full in the loop logic description (Loop logic, Register table).

.. list-table::
   :header-rows: 1
   :widths: 8 12 8 10 62

   * - Address
     - Name
     - Access
     - Reset
     - Function
   * - 0x00
     - CTRL
     - RW
     - 0x001C
     - [0] ENABLE, [1] RESTART (write 1, reads 0), [2] CALEN, [3] TRACKEN, [4] DITHEREN
   * - 0x01
     - NINT
     - RW
     - 29
     - [4:0] integer part of the ratio
   * - 0x02
     - NFRAC
     - RW
     - 0x8000
     - fraction of the ratio, Q0.16
   * - 0x03
     - COMMIT
     - W, R
     - 0
     - write 1 to commit the loop settings. [0] reads 1 while a commit is in flight.
   * - 0x04
     - DTCGAIN
     - RW
     - 0x3E00
     - reset gain word, DTC steps per DCO period, Q8.8 (62.0)
   * - 0x05
     - ALPHA
     - RW
     - 443
     - [11:0] α, Q4.8 (1.73, the closed form at the typical corner for 2 MHz at ζ = 1, scaled for the loop's two cycles of latency)
   * - 0x06
     - BETA
     - RW
     - 179
     - [11:0] β, Q0.12 (0.0437)
   * - 0x07
     - DITHER
     - RW
     - 24
     - [6:0] DTC dither peak to peak, DTC steps, Q3.4 (1.5)
   * - 0x08
     - CALSTEP
     - RW
     - 0x0100
     - start-up calibration step, 1/4096 DTC steps
   * - 0x09
     - FINEGAIN
     - RW
     - 5884
     - phase that one fine code moves the fb edge in one reference cycle, half TDC steps, Q0.16
   * - 0x0A
     - PUWAIT
     - RW
     - 20
     - power-up wait, reference cycles
   * - 0x0B
     - SETTLE
     - RW
     - 5
     - [7:0] wait after each coarse change, reference cycles
   * - 0x0C
     - STATUS
     - R
     - 0x0400
     - [3:0] STATE, [4] LOCKED, [5] CALFAIL, [6] ACQFAIL, [7] CALSHIFT, [9:8] LOSS, [11:10] TRIES, [12] COMMIT
   * - 0x0D
     - COARSE
     - R
     - 16
     - [4:0] coarse code in use
   * - 0x0E
     - FINE
     - R
     - 128
     - [7:0] fine code in use
   * - 0x0F
     - GAIN
     - R
     - 0x3E00
     - gain word in use, Q8.8
   * - 0x10
     - ALPHAUSED
     - R
     - 443
     - [11:0] α after scaling
   * - 0x11
     - BETAUSED
     - R
     - 179
     - [11:0] β after scaling
   * - 0x12
     - LOCKSCALE
     - RW
     - 343
     - [10:0] factor on α and β in lock, Q1.10. 1024 turns the change of gain at lock off.
   * - 0x13
     - MONCTRL
     - W, R
     - 0
     - write [0] = 1 to start the frequency monitor. Reads [0] BUSY, [1] DONE, [2] ERROR (no count arrived, MONCOUNT is 0), [3] TDCMISS (no TDC sums arrived)
   * - 0x14
     - MONCOUNT
     - R
     - 0
     - [15:0] prescaler edges in the 4096-cycle gate. The output frequency is MONCOUNT × 781.25 kHz.
   * - 0x15
     - TDCMEAN
     - R
     - 0
     - mean decoded TDC code over the gate, TDC steps, signed Q5.10
   * - 0x16
     - TDCRMS
     - R
     - 0
     - rms of the decoded TDC codes over the gate, TDC steps, Q6.10

STATUS bit 13 (MONDONE) and bit 14 (MONERR) repeat the DONE and ERROR bits of MONCTRL.

Frequency monitor
~~~~~~~~~~~~~~~~~

You start the monitor by writing 1 to MONCTRL, locked or not. It clears its results, turns the prescaler on, and 16 reference cycles later counts the prescaler's output (the DCO divided by 32) over exactly 4096 reference cycles. DONE follows about 4135 cycles after the write. If no count reaches the register block within 8 reference cycles after the gate closes, MONCOUNT stays 0 and ERROR is set, so a stopped DCO, buffer or prescaler never reads as an old healthy count. The gating costs at most 2 counts, ±545 ppm at 2.88 GHz.

Results
-------

Each row of the specification, and each row that the project adds for the crossed corners, the DCO settling and the DTC's INL, is listed below with its limit, the corners it is held at, its worst figure, the view and testbench behind it and its status. A row that is not met is shown with its figure and the reason that the pending list gives, and a row with no figure yet is shown as pending.

.. include:: results.rst

Where the figures come from
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The Source column names the view and the testbench behind each row.

- Schematic. The block benches (dco, dco_settle, tdc, mmd, buf, prescaler) and the whole loop on transistors (bench loop) simulate the transistor netlists with junction areas and estimated wire loads, but for the DTC (below). The settle bench keeps the DTC, PFD and TDC on transistors and runs the oscillator and dividers as one behavioural block fitted at its corner.
- Model. Bandwidth, cold start, spurs and jitter come from the event-driven loop (the Verilated logic with real-number blocks), fitted at each corner to short transistor runs of the blocks. The logic bench closes the same loop around the logic with fixed fits, and the reset test runs the logic in Icarus.
- Extracted layout. A block counts as extracted only where the run read its layout. The DTC is drawn (see the DTC layout figure), and its own configuration (``signoff/eurilo_dtc.toml``) judges its full scale on Magic's extracted netlist at every corner and over five mismatch samples, after clean DRC and LVS. Every bench of ``signoff/eurilo.toml`` that uses the DTC (dtc, loop, settle, model) simulates that netlist with its parallel fingers and units merged (``layout/merge_extracted.py``), so those rows, the whole loop's and the model's included, are on the extracted DTC.

Jitter and phase noise are estimates. ngspice has no periodic noise analysis and its devices are silent in transient, so they are built from simulated sensitivities, small-signal device noise and the noiseless event-driven loop. The bandwidth is measured on the model with a small sinusoidal phase modulation of the reference, not on transistors.

Rows not met
~~~~~~~~~~~~

Two rows of the specification miss in the clean-clone CI run of commit 0fa66f4, the bandwidth of the model bench and the model agreement of the loop bench, both on the extracted DTC:

- Bandwidth. After calibration the logic scales α and β by the calibrated DTC word, but the DTC step moves more over the corners than the TDC step over the DCO's fine gain, so the words in lock end too high at ss and too low at ff. The worst fractions read 3.28 MHz at tt (30.000), 4.20 MHz at ss (29.5) and 0.74 MHz at ff (29.5). At ff and 29.5 the target lies 0.05 of a fine step from a code, and the proportional step in lock, below one code, does not move the rounded fine code, so the loop's gain there depends on where the target falls between codes. The row ``bandwidth_fast`` holds the ff case, and both rows are listed.
- Model agreement, at ff. The behavioural loop's uniform TDC reads one count less than the transistor TDC, whose first threshold sits near half a step (23.86% of the step; 16.67% at tt and 9.60% at ss are within the row).

The logic's OpenROAD flow rows were met in the same run, with +0.061 ns of setup slack and +0.186 ns of hold slack (flow description).

Further characteristics
-----------------------

These figures are not rows of the specification. The DCO figures come from ``signoff sim signoff/eurilo.toml dco --corner tt,ss,ff`` and the same command of dco_settle on commit 0fa66f4, the DTC and TDC figures from the clean-clone CI run of commit 0fa66f4, and the model figures from ``signoff sim signoff/eurilo.toml model --corner tt,ss,ff`` on commit 0fa66f4, which the noise budget below also comes from.

.. list-table::
   :header-rows: 1
   :widths: 44 12 12 12 20

   * - Figure
     - tt
     - ss
     - ff
     - Source
   * - DCO fine step, middle band (kHz)
     - 104.0
     - 119.4
     - 105.1
     - schematic, bench dco
   * - DCO settling after power-up (ns)
     - 103.2
     - 121.2
     - 91.2
     - schematic, bench dco_settle
   * - DTC step (ps)
     - 5.86
     - 9.93
     - 3.49
     - extracted layout, bench dtc
   * - TDC mean step (ps)
     - 7.61
     - 10.28
     - 6.77
     - schematic, bench tdc
   * - Cold start to lock detection, calibration included, at 29.5, worst of three seeds (µs)
     - 16.4
     - 19.8
     - 19.8
     - model on the extracted DTC, bench model
   * - Free-running DCO phase noise at 1 MHz (dBc/Hz), estimate
     - −124.9
     - −123.4
     - −124.4
     - schematic sensitivity and .noise, bench model

Of the five fractions of the model bench, 29.5 takes longest at every corner, because its calibration runs 1/16 away from one half and averages its word there.

Power
-----

The budget of the architecture is set against the figures measured at the typical corner on the schematic. Each block figure is taken by the block's own bench under that bench's load and codes (the DCO in its middle band, the MMD over the ratios of its bench), so they need not add up to the total in lock, which the loop bench takes with every analog block on transistors.

.. list-table::
   :header-rows: 1
   :widths: 34 14 18 34

   * - Block
     - Budget (mW)
     - Measured (mW)
     - Run
   * - DCO
     - 7
     - 7.87
     - ``signoff sim signoff/eurilo.toml dco --corner tt`` on commit 0fa66f4
   * - Bias
     - 0.5
     - 0.072
     - the same run, bench dco
   * - Buffer
     - 4
     - 4.21
     - ``signoff sim`` of bench buf at tt on commit 0fa66f4
   * - MMD
     - 3
     - 0.75
     - ``signoff sim`` of bench mmd at tt on commit 0fa66f4
   * - DTC
     - 0.5
     - 0.435
     - clean-clone CI run of commit 0fa66f4, bench dtc on the extracted DTC
   * - TDC and PFD
     - 1
     - 0.444
     - the same, bench tdc
   * - Prescaler, enabled
     - 1.5
     - 0.394
     - ``signoff sim`` of bench prescaler at tt on commit 0fa66f4
   * - Logic, slow and fast corner, default activity (estimate)
     - about 2
     - 34.2, 50.2
     - ``signoff sim signoff/eurilo.toml flow`` on commit f8cf4ed, the flow's power report
   * - Analog blocks together in lock
     - 17.5
     - 13.29
     - clean-clone CI run of commit 0fa66f4, bench loop on the extracted DTC (row power)

The specification allows 50 mW at the typical corner. The prescaler is on only while the monitor runs. The logic's figures come from the flow's power report at its two corners (sky130_fd_sc_hd ss_100C_1v60 and ff_n40C_1v95), with OpenSTA's default switching activity and every clock running at its constrained rate. They are upper estimates, far above the plan's 2 mW, and the logic's share at the typical corner is not known until an activity from the logic bench is read (``signoff/pending``, logic_power).

Noise budget
------------

The jitter from 10 kHz to 50 MHz is an estimate, built by the model bench at each corner. The DCO's phase noise comes from the impulse sensitivity of 40 charge kicks in one transient and from .noise at 16 bias points of its cycle, and it is shaped by 1 − H. The reference's 0.5 ps rms is the budget line of the specification, not a simulation. The DTC ramp noise comes from .noise at its ramp node at the middle code. Quantization (of the TDC, the DTC and the DCO's fine step together) comes from the noiseless event-driven loop at NFRAC 0 and at every fraction of the spur list, and the worst fraction is kept. The TDC, PFD, MMD retiming and buffer add no random noise in this budget, because their thermal noise is not simulated.

.. list-table:: Jitter parts, ps rms, estimate
   :header-rows: 1
   :widths: 36 16 16 16 16

   * - Part
     - Plan, ss at 2 MHz
     - tt
     - ss
     - ff
   * - DCO phase noise
     - 0.22
     - 0.049
     - 0.054
     - 0.053
   * - Reference
     - 0.13
     - 0.148
     - 0.165
     - 0.142
   * - DTC ramp noise
     - not planned
     - 0.324
     - 0.627
     - 0.177
   * - Quantization, worst fraction
     - 1.00
     - 1.029 (30 + 33 LSB)
     - 1.451 (30 + 33 LSB)
     - 0.952 (29.5 + 7 LSB)
   * - Total, root sum of squares
     - 1.03
     - 1.09
     - 1.59
     - 0.98

The figures come from ``signoff sim signoff/eurilo.toml model --corner tt,ss,ff`` on commit 0fa66f4, on the extracted DTC. The plan's quantization line is the root sum of its TDC (0.91 ps), DTC (0.23 ps) and fine-step (0.34 ps) lines. Quantization dominates at every corner and is largest a few LSB from an integer at tt and ss and a few LSB from one half at ff. The specification allows 2.0 ps, with 1.5 ps as its stretch goal.

Plots
-----

Each plot of the model is drawn by ``model/plots.py`` and names its run at its foot. The layout plot is drawn by ``layout/plot_dtc.py``.

.. figure:: plots/dco_tuning.png
   :width: 90%

   DCO tuning of the block fits at tt, ss and ff, each coarse band from fine 0 to fine 255, with the output range dotted. Schematic, from the block fits of ``signoff sim signoff/eurilo.toml model --corner tt,ss,ff`` on commit 0fa66f4.

.. figure:: plots/lock_transient.png
   :width: 90%

   Cold start at 29.5 at tt: DCO frequency error, fine code and TDC code against time, with the sequencer states shaded and lock detection dashed. Model (event-driven loop with the RTL of commit 0fa66f4), tt fit of the model bench on the extracted DTC in ``signoff sim signoff/eurilo.toml model --corner tt`` on that commit. The run (seed 201) locks 8.29 µs after ENABLE without the 8.09 µs of calibration; the row's worst seed reads 8.33 µs. The DCO sits 6.25 MHz high during the calibration, which runs 1/16 away from one half.

.. figure:: plots/phase_noise_by_source.png
   :width: 90%

   Phase noise by source at ss, the worst corner, an estimate. Model noise budget of the model bench at ss on the extracted DTC in ``signoff sim signoff/eurilo.toml model --corner ss`` on commit 0fa66f4. The quantization line is the worst fraction of the noiseless event-driven loop.

.. figure:: plots/spur_spectrum.png
   :width: 90%

   Output spectrum at the worst fraction of the spur list at tt, 29 + 8 LSB with the supply moved 5% after calibration, over the 32768-cycle window that the model bench judges. Model (event-driven loop with the RTL of commit 0fa66f4), tt fit of the model bench on the extracted DTC in ``signoff sim signoff/eurilo.toml model --corner tt`` on that commit. The worst tone, −40.04 dBc at 12.21 kHz, repeats that run's figure.

.. figure:: plots/eurilo_dtc_layout.png
   :width: 90%

   DTC layout, 96.5 × 83.0 µm: the switch bank on the left with one row for each bit, the MIM array on the right with one bit to a row, bit 6 in the middle, dummies round it and vss guards between the rows. Drawn by ``layout/eurilo_dtc.py`` and plotted by ``layout/plot_dtc.py`` with the klayout module (``make layout-plot``). DRC and LVS clean in the clean-clone CI run of commit 49c599d.

.. figure:: plots/eurilo_logic_layout.png
   :width: 90%

   Routed logic on sky130hd, 15,711 cells after synthesis in a die of 409,798 µm², from ``signoff sim signoff/eurilo.toml flow`` on commit f8cf4ed, plotted by ``flow/plot_layout.py`` with the klayout module (``make flow-plot``). Zero router and antenna violations, and no negative setup or hold slack at the slow and fast corners with the 5% derate. The flow's LVS was not run.

You redraw the first and third plots from the noise budget files of the three model bench runs, and the second and fourth from the tt run's folder with an event-driven model built from the same RTL:

.. code-block:: text

   python3 model/plots.py --budget build/signoff/eurilo/spec/model/*/noise_budget.json \
       --fit build/signoff/eurilo/spec/model/*/model_fit.json --source "RUN"
   python3 model/plots.py --model-run build/signoff/eurilo/spec/model/tt \
       --event build/event/eurilo_event --source "RUN"

What was not run
----------------

- Only the DTC is drawn. The other blocks are simulated as schematics with estimated wire loads.
- The logic's OpenROAD flow runs as the flow bench in CI. Its routed figures come from ``signoff sim signoff/eurilo.toml flow`` on commit f8cf4ed, and its power has no measured switching activity. The flow's ``make lvs`` fails as installed and is not run.
- The downspread spread-spectrum profile is later work.
- Random jitter is not given from any transient, because the transient runs have no device noise. The TDC, PFD, MMD and buffer are left out of the noise budget.

You regenerate the results tables from a new signoff run with ``make results RUN="NAME OF THE RUN"``, which reads the report of every configuration in ``signoff/`` under ``build/signoff/``.
