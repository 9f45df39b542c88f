Loop logic
==========

The loop logic of Eurilo is the SystemVerilog module ``eurilo_logic`` in ``rtl/``. It starts the PLL from cold, finds the coarse band, acquires lock with the fine code, calibrates the DTC gain word, watches the lock and gives the PHY's test controller a register port. It runs in four clock domains: ``ref_clk`` for the sequencer, band search decisions, lock and loss-of-lock decisions, the registers and the frequency monitor's gate, ``fb`` for the modulator, DTC code path, loop filter, band-search phase tracker, calibration and the monitor's TDC sums, ``done`` for the TDC capture registers, and ``mon_clk`` for the monitor's counter. The fb domain is pipelined (see fb-domain pipeline), so the fine code moves two fb edges after its conversion. The transistor loop bench runs the same blocks through ``eurilo_loop`` with the timing of the first design, in which the fine code moved one fb edge after its conversion.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 14 8 8 70

   * - Port
     - Width
     - Direction
     - Meaning
   * - ref_clk
     - 1
     - in
     - 100 MHz reference
   * - fb
     - 1
     - in
     - retimed MMD output, clock of the fb domain
   * - mon_clk
     - 1
     - in
     - prescaler output (DCO divided by 32), clock of the monitor counter
   * - rst_n
     - 1
     - in
     - asynchronous reset, active low, synchronized inside each domain
   * - done, sign, q
     - 1, 1, 16
     - in
     - TDC strobe, sign (1 when the reference led) and thermometer code
   * - reg_write, reg_addr, reg_wdata
     - 1, 5, 16
     - in
     - register port, ``ref_clk`` domain, one write per cycle
   * - reg_rdata
     - 16
     - out
     - combinational read of ``reg_addr``
   * - bias_en
     - 1
     - out
     - bias and DCO enable
   * - prescaler_en
     - 1
     - out
     - prescaler enable, high from a monitor start until the count arrives or the monitor times out
   * - sync
     - 1
     - out
     - MMD restart, active high, changed only on rising ``ref_clk``
   * - p
     - 4
     - out
     - MMD ratio − 16
   * - code
     - 7
     - out
     - DTC code, changed only on falling ``ref_clk``
   * - fine, coarse
     - 8, 5
     - out
     - DCO codes (a set bit lowers the frequency)
   * - locked
     - 1
     - out
     - lock indication, also STATUS bit 4

Start-up sequence
-----------------

After reset the logic is off: ``bias_en`` is low, ``sync`` is high, the coarse code is 16 and the fine code 128. You write NINT, NFRAC and any other setting you want to change, and then set ENABLE in CTRL. Setting ENABLE commits every loop setting to the fb domain and starts the sequence below. Writes are ignored for the first two ``ref_clk`` edges after ``rst_n`` rises, because the register block waits for its reset synchronizer.

.. list-table::
   :header-rows: 1
   :widths: 14 10 76

   * - State
     - STATE
     - What happens
   * - POWERUP
     - 1
     - ``bias_en`` rises with coarse 16 and fine 128 and the MMD held in ``sync``. The state lasts PUWAIT reference cycles (200 ns with the reset value), which covers the 88 to 130 ns power-up settling that the dco_settle bench measures.
   * - SEARCH
     - 2
     - Six steps of band search (below). The modulator and the DTC run at the reset gain word DTCGAIN, so fb averages (NINT + NFRAC/65536) × 100 MHz. The fine code stays at 128.
   * - ACQUIRE
     - 3
     - The loop filter runs from fine 128 until 32 conversions in a row are free of saturation.
   * - CALIBRATE
     - 4
     - Start-up gain calibration with the fast step, then α and β are scaled once.
   * - DETECT
     - 5
     - Lock detection over 64 conversions.
   * - LOCKED
     - 6
     - ``locked`` is high, the loss-of-lock detector is armed, the calibration keeps tracking the gain word, and α and β are also multiplied by LOCKSCALE (see Gain in lock).
   * - FAILED
     - 7
     - Three band searches ended without lock. The MMD is held in ``sync`` until you write RESTART or clear and set ENABLE.

In the closed-loop testbench with typical block models, lock was declared about 15.8 µs after ENABLE at NFRAC 0.5. With models of the slow and fast corners and the reset word 40% off, it took about 12.8 and 13.5 µs at NFRAC 0.37. Calibration is long at 0.5 because it runs 1/16 away from one half and averages its word there (see Near an integer or one half).

Band search
~~~~~~~~~~~

Band search is a five-step binary search on the coarse code from 16 down to single bits, followed by a sixth step. Each step sets the trial code with ``sync`` high for SETTLE reference cycles (50 ns, against 30 ns of code-change settling), releases ``sync`` on a rising ``ref_clk`` edge, lets the fb domain pull the phase in for 48 cycles and then measures the phase drift over a 32-cycle window. A drift towards an early fb edge means the DCO runs fast, so the bit is kept, because a higher coarse code lowers the frequency. The sixth step measures the neighbour of the final code that the fifth step did not measure. When the two drifts have opposite signs, the target lies between the two bands and the band with the smaller drift is kept. When they have the same sign, the target lies beyond the band measured last, so that band is kept whatever the sizes, because a saturated drift size does not grow with the distance (see the tracker below). This happens where the target lies above the middle of band 0. A step takes 98 reference cycles, so the search takes about 6 µs.

One coarse band moves the phase by only about 1.3 ns over 32 cycles, well beyond the TDC's ±128 ps, so the drift is measured by a phase tracker in the fb domain. While the MMD runs during a step, the tracker adds a phase shift to the modulator's accumulator every cycle against the TDC code, so the fb edge follows the DTC edge, and the drift is the sum of the shifts over the window plus the change of the TDC code's phase between its ends. A shift reaches the TDC code six fb cycles after the code it was made from, so within the TDC's range the tracker takes out at once the code's phase plus the shifts still on their way (828/65536 DCO period a half step). Its drift reaches the reference domain as a sign and a magnitude. The shift moves every later fb edge by shift/65536 DCO periods, so the ratio may briefly be NINT − 1 to NINT + 2. After the restart, the PFD can pair the first fb edges with the reference edge before them and read nearly a whole reference period late, so the tracker starts with a slew of one DCO period a cycle and halves it each time the saturated error changes sign, down to 1/8 of a period. Because the sign change is seen six cycles late, the five shifts made meanwhile are first taken back. Inside the window the slew is at most 1/8 of a period, about one band of drift, so larger drifts read as saturated but keep their sign. Their size is no measure of the distance. Once the phase slips faster than the slew, the pull no longer holds it within the TDC's range, and a band further from the target can read a smaller drift than a nearer one. A drift above about 2 DCO periods over the window leaves the tracker's phase near the TDC's range, so two readings of the same band can differ by about 20% (see the note on the pipelined band tracker).

If the fb domain does not return a drift within 32 cycles of the window, or a settings commit is still in flight 120 cycles after the release, the try counts as failed.

Acquisition, calibration and lock
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Acquisition runs the proportional-integral filter at α and β (after any earlier scaling). Its progress is judged on windows of 128 conversions. A window makes progress when its saturated codes are fewer than in the window before, or none saturate. Four windows in a row without progress is a stall and restarts band search. A single window is not enough, because a pull-in from one band away at the fast corner saturates every conversion for over 256 cycles. The fine code at 0 or 255 for 512 cycles in ACQUIRE, CALIBRATE or DETECT is a rail stall. The first after a band search steps to the neighbouring band on that side (a lower coarse code at fine 0) with one settle, pull-in and window like a search step, and acquires there whatever the drift. A second rail stall, or one at coarse 0 or 31 towards the end, restarts band search. The step is needed because band search can keep a band whose top lies less than 1/16 of the reference (6.25 MHz) above the target, and calibration near an integer moves the DCO up by that much (see Near an integer or one half), so the fine code rails at 0 there. A backstop of 2000 reference cycles counts in ACQUIRE and DETECT. It starts when band search ends and starts again when the loop returns to the wanted fraction after calibration. Calibration does not count against it.

The calibration already takes fast steps of the gain word during acquisition (below), on every conversion whose residue moved, unless calibration is off. A word far from the right one leaves the cancelled residue wider than the TDC's range. With the extracted DTC at ss the reset word is 2.1 times the right one, and before this change more than half of the conversions saturated there whatever the pull-in did, so at the band-edge fractions no window made progress and band search restarted until ACQFAIL. During pull-in the sign of the error does not correlate with the residue, so the pull-in alone moves the word only by a random walk.

The gain word is kept with 12 fractional bits inside the calibration and used with 8 (GAIN). Start-up calibration is a sign-LMS loop:

.. code-block:: text

   word = word + step      when sign(error) and (residue >= 1/2) agree
   word = word - step      otherwise

where the error is the registered TDC code less its own running mean over about 16 conversions, and the residue is the one that set the DTC code for that conversion, three fb edges before the code is registered. A late fb edge at a high residue means the DTC delayed the reference too little, so the word grows. The mean keeps an offset of the error, as while the loop settles after pull-in, from stepping the word one way at fractions whose high and low residues come in unequal numbers (two of five at 0.8). The decision is registered, so the word moves two fb edges after the code is registered. The word is updated only on cycles whose residue differs from the cycle before, so a constant residue never moves it, and never on a cycle without a conversion.

The step is CALSTEP/4096 DTC steps (1/16 step). After 12 updates in a row in one direction the step is four times that until the run breaks, because such a run means the word is far from its value; at the right word a run of 12 comes about once in 2000 updates. Updates are counted in windows of 256. A window whose ups and downs differ by at most 16 has converged: the word becomes the mean word of that window, and that value is stored as the last converged word. After a shifted start-up (see Near an integer or one half) the word is instead the mean of the first converged window and the one after it, 512 updates. The window after it alone, as the first design took, read the word at one half at ss within 0.47% rms with the pipelined loop, and the two windows within 0.35%. Up to four windows made the cold start at ss take over 20 µs.

Calibration then scales α and β once, a quarter of the way from one to DTCGAIN/GAIN: scale = (DTCGAIN/GAIN + 3)/4 in Q2.10, with the ratio saturating at 3.999. The loop gain follows the TDC step over the DCO's fine gain, which moves 1.14 and 0.85 times from tt to ss and ff in the model bench's fits, while the extracted DTC's step moves 1.84 and 0.56 times, about the fourth power of that. The full ratio, which an earlier logic used, took the bandwidth to 4.45 MHz at ss with the extracted DTC. Calibration then goes to DETECT.

In lock the calibration correlates a rebuilt phase error with the residue, after a wait of 1024 cycles in which the averages below settle. Every stage of it is registered, and the word moves seven fb edges after the conversion is registered. The rebuilt error is the TDC code plus the phase that the loop has absorbed, which is the running sum of the fine code's deviation from its mean times FINEGAIN (the phase in half TDC steps that one fine code moves the fb edge in one reference cycle). Near an integer the loop follows the slow residue, so the TDC alone sees almost none of the gain error. The sum leaks with a 512-cycle time constant, the mean is a 4096-cycle average that starts from the loop filter's integrator, and the mean of the previous block of 128 conversions is taken off the rebuilt error. Each block is summed and then dumped, so no running sum spans the block. The update is linear in both factors:

.. code-block:: text

   word = word + error × (residue − residue mean) / 256

with the error in half TDC steps (Q4.4, held within ±16) and the residue in DCO periods (1/256 period), whatever CALSTEP is. The product is formed over two cycles. The residue mean is a 128-cycle block mean like the one taken off the error, so a slow offset or drift of the rebuilt error never correlates with the residue, and near an integer only the cycles after each wrap of the residue move the word. The residue used here is the average of two cycles, which leaves out its part at half the reference rate. Near one half each of the two residue classes sees its own fixed lattice of DTC steps, and the TDC, a sign detector within its first step, would read the different skews of the two lattices as a gain error of up to 2%. In lock the word keeps 12 more fractional bits. When the integrator moves more than 2 codes from the mean, as after a step of the DCO frequency, the averages start again from the integrator and the 1024-cycle wait is repeated. A window of 256 updates in which the word moved by less than 1/16 step is stored as the last converged word.

At NFRAC exactly 0.5 the two-cycle average is constant and the residue itself is used. Its lattice leaves the word uncertain by up to 2% there, while the start-up calibration is within a few tenths of a percent, so the word is held until the integrator has moved more than 8 fine codes from its value at lock, as a supply or temperature change does, and is tracked from then on.

In the event-driven model the word settles 0.1 to 0.2% below the endpoint word (full scale over 127), which is where the DTC's INL puts the best straight line. After a 3% change of the DTC step it is back within 0.4% in 50 to 130 µs near an integer. A few LSB from an integer or from one half the residue wraps only every 8192 to 65536 cycles, so the word stays near its start-up value there and follows a supply change only slowly. The figures at every fraction of the spur list are in the note on the bias of the calibrated word.

Lock is declared after 64 conversions in a row with no saturated code (count 16) and a sum within ±128 half steps, a mean within ±1 TDC step. This holds whatever the gain word is.

Near an integer or one half
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

When NFRAC is within 1/16 of an integer (below 4096 or above 61440) or of one half (above 28672 and below 36864), start-up calibration runs 1/16 further away from it (NFRAC + 4096 or NFRAC − 4096). The fraction moves there and back by 256 a cycle over 16 cycles, because a step of it made the loop, with its two cycles of latency, overshoot by over 400 ps. Near an integer the residue moves quickly there, and near one half it takes many values instead of two. Calibration waits for 128 conversions in a row free of saturation after the switch (at most 2048 cycles), calibrates, multiplies the word by the ratio of the two DCO periods, N_cal/N_wanted, and returns to the wanted fraction before DETECT. STATUS bit 7 (CALSHIFT) shows that this happened. While it waits, every conversion whose residue moved already takes a fast step of the word, because a word about twice the right one keeps the TDC saturated at the shifted fraction and the quiet conversions would never come. This is the case at ss with the extracted DTC, whose step (11.5 ps) puts the right word near 30 steps against the reset word of 62. The loop centres the error, so only a few of those conversions saturate, and steps on the saturated ones alone, as an earlier logic took, moved such a word by about one step in 200 cycles.

Loss of lock
~~~~~~~~~~~~

In LOCKED the detector drops lock and restarts band search on any of these:

.. list-table::
   :header-rows: 1
   :widths: 50 20

   * - Condition
     - LOSS code
   * - four saturated TDC codes in a row
     - 1
   * - fine code at 0 or 255
     - 2
   * - no fb edge for 8 reference cycles
     - 3

The fb-domain alarms are held for at least 7 fb cycles so that the reference domain always sees them. The fb edge watchdog runs in the reference domain, because while ``sync`` is high or the DCO is stopped there is no fb clock. The detector is disarmed whenever band search starts and armed at each lock, so a retune or a failed first acquisition never restarts it in a loop. A loss of lock starts a new acquisition with TRIES at 1. A stall, the backstop or a failed band-search step starts another band search and increases TRIES, and after the third STATE goes to FAILED and ACQFAIL is set. The step to a neighbouring band after a rail stall does not change TRIES.

Calibration failure
~~~~~~~~~~~~~~~~~~~

The word must stay between 16.0 and 127.0 DTC steps a DCO period, because above 127 the 7-bit code cannot span one period. When an update reaches either end, calibration fails: the last converged word, or DTCGAIN if none converged since ENABLE, is restored, CALFAIL is set and tracking stops. Start-up calibration also fails when 32 windows pass without converging or the loop does not settle at the shifted fraction. The sequence still goes on to lock detection with the restored word. CALFAIL is cleared when the next start-up calibration begins.

Dither
~~~~~~

A pseudo-random dither is added to the DTC target ahead of the first-order error feedback at every fraction. It is the first difference of uniform values from a 32-bit LFSR, so it is high-pass shaped, and its peak-to-peak value is DITHER DTC steps. The reset value of 1.5 steps is one TDC step at the typical corner (8.57 ps over 5.49 ps). The dither follows its LFSR by three cycles. The dither is lifted by half its amplitude, a constant phase that the loop absorbs, so it never clamps the code at zero.

Frequency monitor
-----------------

The monitor counts the output over 4096 reference cycles for the PHY's test controller, and keeps the mean and rms of the TDC codes over the same window. You start it by writing 1 to MONCTRL, whether or not the loop is locked. The start clears MONCOUNT, TDCMEAN, TDCRMS and the DONE and ERROR bits, raises ``prescaler_en`` and resets the counter in the ``mon_clk`` domain and the sums in the fb domain. Sixteen reference cycles later, which lets the prescaler start, the gate opens for exactly 4096 reference cycles (40.96 µs).

The counter counts rising edges of ``mon_clk`` while its synchronized copy of the gate is high, and hands the count to the ``ref_clk`` domain by handshake when the gate closes. The output frequency is

.. code-block:: text

   f = MONCOUNT × 32 / 40.96 µs = MONCOUNT × 781.25 kHz

so an exact count would be 3686.4 at 2.88 GHz, 3776 at 2.95 GHz and 3865.6 at 3.02 GHz. The gate is synchronized at both ends, so a count can be off by up to 2, which is about 540 ppm at 2.88 GHz.

The fb domain adds up the decoded TDC codes (sign × (2 count + 1) half steps) and their squares over the first 4096 conversions after the gate reaches it, about three cycles after the ``ref_clk`` gate, and hands the two sums over by handshake. TDCMEAN is the mean code and TDCRMS the root mean square about zero, both in 1/1024 TDC step, computed in the ``ref_clk`` domain by a shift and a 15-step square root, rounded to the nearest. The decode has no zero, so TDCRMS never reads below 512 (half a step). DONE is set about 4135 cycles after the write, when every result is in place. You read the results after DONE.

The count and the sums reach the ``ref_clk`` domain 6 or 7 reference cycles after the gate closes, from 2.88 to 3.02 GHz. The monitor waits 8 cycles. If the count has not arrived by then, MONCOUNT stays 0 and ERROR is set together with DONE. If the sums have not arrived, TDCMEAN and TDCRMS stay 0 and TDCMISS is set. A word that arrives after the wait, or one from an earlier run, is never taken. A stopped DCO, buffer or prescaler therefore reads 0 with ERROR set, never an old healthy count. Because every start resets both counter domains, a clock that stopped in one run and returns during a later one counts only the edges it makes in that later gate. ``prescaler_en`` falls when the results are in or the wait ends. A new start during a run abandons it and begins again.

fb-domain pipeline
------------------

The TDC code is registered on done, which comes 1.5 to 3 ns after the fb edge, so at the slow corner about 6.6 ns remain to the next fb edge. Only the thermometer decode and the sign sit in that window. The decoded word in half steps, its valid and saturation flags and one-hot digits of the count for the filter's products are registered on that fb edge, and every consumer reads those registers. The loop filter forms the fine code from them in the next cycle, so the fine code moves two fb edges after its conversion, and the loop latency is two reference cycles.

A cycle counts as a conversion when done toggled exactly once since the last fb edge and the thermometer word has no bubble (a one above a zero). With no done, with two done pulses in the cycle (a runt before the real one leaves the toggle where it was) or with a bubble, the registered word is zero and not valid. The filter then adds nothing, and neither the calibration nor the monitor counts the cycle. The bubble test is one OR of 15 terms on the held word, and the runt test needs no logic beyond the toggle.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Block
     - Stages
   * - TDC capture
     - decode and sign between done and fb; word, flags and digits registered on fb, with copies in registers of their own for the integrator and the tracker
   * - loop filter
     - fine code from the digits and registered multiples (1, 3, 5, 7, −1 and −3 times) of α and β in one cycle; the integrator is brought back within its range one cycle after it steps past an end
   * - α and β in use
     - one serial shift-and-add engine forms scale × LOCKSCALE, then α and β times that factor and times the scale alone, in rounds of 70 cycles, so a change is in use within 140 cycles
   * - modulator
     - the accumulator runs one fb cycle ahead of ``p``, which is delayed by one register, so each reference edge gets the same ratio and DTC code as before and the next residue is known a cycle early
   * - DTC path
     - gain word × next residue as radix-4 carry-save rows, registered, then the dither, the rounding error feedback and the rounding in the next cycle
   * - band tracker
     - phase prediction registered, drift over the window in two stages after its last conversion
   * - calibration
     - fast decision registered; rebuilt error, block means and the tracking product in registered stages
   * - monitor
     - squares of the decoded code from a 17-entry table of the count, sums dumped every 4096 conversions

Every adder tree is written as an explicit carry-save tree (``eurilo_csa``) ahead of one carry-propagate adder, and the range bounds are tests of a register's top bits, so no comparator follows an adder. In synthesis alone at the slow corner the worst fb setup slack is +0.51 ns, with 15,711 cells. The figures with and without ``-noabc`` are in the note on logic timing at the slow corner.

Clock domains
-------------

Each domain has its own reset synchronizer that asserts at once and releases on its second clock edge, so the fb domain is in its reset state before the DCO runs. The monitor's counter and its TDC sums have reset synchronizers of their own on ``mon_clk`` and fb, asserted by ``rst_n`` and by every monitor start. Single-bit levels cross through two flip-flops. Multi-bit words cross only by a request-acknowledge handshake whose held word never changes while a request is open.

.. list-table::
   :header-rows: 1
   :widths: 30 18 52

   * - Crossing
     - Direction
     - Method
   * - loop settings (115 bits)
     - ref_clk to fb
     - handshake on COMMIT, ENABLE or RESTART
   * - band-search drift (25 bits, sign and magnitude)
     - fb to ref_clk
     - handshake at the end of each window
   * - FINE, GAIN, ALPHAUSED, BETAUSED (48 bits)
     - fb to ref_clk
     - handshake, reloaded as soon as the previous one completes
   * - sequencer levels (7)
     - ref_clk to fb
     - two flip-flops each
   * - fb-domain flags (9)
     - fb to ref_clk
     - two flip-flops each
   * - DTC code
     - fb to falling ref_clk
     - retimed with no logic in the path
   * - TDC code
     - done to fb
     - read at the next fb edge with a toggle flag
   * - monitor gate
     - ref_clk to mon_clk and fb
     - two flip-flops each
   * - MONCOUNT (16 bits)
     - mon_clk to ref_clk
     - handshake when the gate closes
   * - TDC sums (42 bits)
     - fb to ref_clk
     - handshake after 4096 conversions

The fb domain meets setup at the slow corner in synthesis with a margin of about 0.5 ns (see fb-domain pipeline and the note on logic timing at the slow corner).

Register table
--------------

Every register is 16 bits and sits in the ``ref_clk`` domain. Reserved bits and addresses read 0, and writes to read-only addresses are ignored. The loop settings (NINT, NFRAC, DTCGAIN, ALPHA, BETA, DITHER, CALSTEP, FINEGAIN and CTRL bits 2 to 4) are shadow registers. They take effect together on one fb edge after a write of 1 to COMMIT, or when ENABLE or RESTART starts the sequence, so NINT and NFRAC never land on different edges. A commit waits for fb edges, so one made while the DCO is stopped completes when fb runs again.

.. list-table::
   :header-rows: 1
   :widths: 8 12 8 10 62

   * - Address
     - Name
     - Access
     - Reset
     - Fields
   * - 0x00
     - CTRL
     - RW
     - 0x001C
     - [0] ENABLE, 0 turns the bias off and holds the MMD. [1] RESTART, write 1 to restart from POWERUP (reads 0). [2] CALEN, gain calibration. [3] TRACKEN, calibration in lock. [4] DITHEREN, DTC dither.
   * - 0x01
     - NINT
     - RW
     - 29
     - [4:0] integer ratio, held to 28 to 30 by the modulator
   * - 0x02
     - NFRAC
     - RW
     - 0x8000
     - [15:0] fraction, Q0.16
   * - 0x03
     - COMMIT
     - W, R
     - 0
     - write [0] = 1 to commit the loop settings. Reads [0] = 1 while a commit is in flight.
   * - 0x04
     - DTCGAIN
     - RW
     - 0x3E00
     - reset gain word, DTC steps per DCO period, Q8.8 (62.0, for 5.49 ps at 2.95 GHz). Used in band search, as the start of calibration, as the reference of the α-β scaling and when a failed calibration has no converged word.
   * - 0x05
     - ALPHA
     - RW
     - 443
     - [11:0] α in fine codes per TDC step, Q4.8 (1.730: the closed form at the typical corner for 8.57 ps TDC step, 113.5 kHz a fine code, N = 29.5 and 2 MHz, scaled by 0.767 so that the loop with its two cycles of latency reads 2 MHz)
   * - 0x06
     - BETA
     - RW
     - 179
     - [11:0] β, Q0.12 (0.0437)
   * - 0x07
     - DITHER
     - RW
     - 24
     - [6:0] dither peak to peak, DTC steps, Q3.4 (1.5)
   * - 0x08
     - CALSTEP
     - RW
     - 0x0100
     - start-up calibration step in 1/4096 DTC steps (1/16). It does not set the step in lock.
   * - 0x09
     - FINEGAIN
     - RW
     - 5884
     - phase that one fine code moves the fb edge in one reference cycle, half TDC steps, Q0.16 (0.0898 for 113.5 kHz, 2.95 GHz and 8.57 ps)
   * - 0x0A
     - PUWAIT
     - RW
     - 20
     - power-up wait, reference cycles
   * - 0x0B
     - SETTLE
     - RW
     - 5
     - [7:0] wait after each coarse change with the MMD held, reference cycles
   * - 0x0C
     - STATUS
     - R
     - 0x0400
     - see below
   * - 0x0D
     - COARSE
     - R
     - 16
     - [4:0] coarse code in use
   * - 0x0E
     - FINE
     - R
     - 128
     - [7:0] fine code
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
     - [10:0] factor on α and β in LOCKED, Q1.10 (1/2.98): the inverse of the TDC gain near zero against its nominal one code a step, as the event-driven model measures it in lock at the typical corner. 1024 turns the change of gain at lock off.
   * - 0x13
     - MONCTRL
     - W, R
     - 0
     - write [0] = 1 to start the frequency monitor. Reads [0] BUSY, a run is in progress. [1] DONE, the run has ended. [2] ERROR, no count arrived and MONCOUNT is 0. [3] TDCMISS, no TDC sums arrived and TDCMEAN and TDCRMS are 0.
   * - 0x14
     - MONCOUNT
     - R
     - 0
     - [15:0] prescaler edges in the 4096-cycle gate (saturates at 0xFFFF)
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
   * - 0x17 to 0x1F
     - 
     - 
     - 0
     - reserved

Gain in lock
------------

ALPHA and BETA are the closed form for 2 MHz at ζ = 1 with the TDC's nominal gain, one code a step, which is what large errors see during acquisition and calibration, scaled together so that the loop with two cycles of latency reads 2 MHz. In lock the error at the TDC stays within about a step. The DTC delays the reference in whole DTC steps (5.5 ps at the typical corner against an 8 ps TDC step), so the dither and the error feedback put the TDC input on zero and one DTC step either side, and near an integer most conversions sit within the reference jitter of the sign boundary. The TDC gain there is about three times its nominal value, which alone took the bandwidth in lock to 6 to 8 MHz in the model bench. On entry to LOCKED the logic therefore multiplies α and β by LOCKSCALE as well as by the calibration's scale, which is the closed form with the gain that the event-driven model measures in lock (``make lock-gain``, record in model/lock_gain.txt). Leaving LOCKED (loss of lock, RESTART) returns to the calibrated ALPHA and BETA, so acquisition keeps its speed. A conversion of four steps or more in LOCKED (a disturbance such as a supply step; the error in lock stays within about a step) also returns to them for the next 64 conversions, so at the tt and ss fits the loop corrects a 3 MHz step of the DCO after lock at the acquisition bandwidth instead of dropping lock (the logic bench's drift cases). At the ff fit such a step drops lock, and the loop relocks. ALPHAUSED and BETAUSED read the words in use. Both the acquisition words and the words with LOCKSCALE are kept, so the change of gain at lock and the return take one cycle, while a new ALPHA, BETA, LOCKSCALE or calibration scale is in use within 140 fb cycles.

FINE, GAIN, ALPHAUSED and BETAUSED are copied from the fb domain by handshake every few cycles, so a read always returns one whole sample. They stop changing while fb is stopped.

.. list-table:: STATUS fields
   :header-rows: 1
   :widths: 10 14 76

   * - Bits
     - Name
     - Meaning
   * - [3:0]
     - STATE
     - 0 OFF, 1 POWERUP, 2 SEARCH, 3 ACQUIRE, 4 CALIBRATE, 5 DETECT, 6 LOCKED, 7 FAILED
   * - [4]
     - LOCKED
     - same as the ``locked`` port
   * - [5]
     - CALFAIL
     - the last calibration reached an end of its range or did not converge, and the word was restored
   * - [6]
     - ACQFAIL
     - three band searches ended without lock
   * - [7]
     - CALSHIFT
     - the last start-up calibration ran 1/16 further from the integer or from one half
   * - [9:8]
     - LOSS
     - cause of the last loss of lock, 0 none (see the loss-of-lock table)
   * - [11:10]
     - TRIES
     - band searches in the current acquisition, 1 to 3
   * - [12]
     - COMMIT
     - a settings commit is in flight
   * - [13]
     - MONDONE
     - same as MONCTRL DONE
   * - [14]
     - MONERR
     - same as MONCTRL ERROR
   * - [15]
     - 
     - 0

Using the registers
-------------------

For a cold start you write NINT and NFRAC, then CTRL = 0x001D, and wait for STATUS[4]. To retune while locked you write NINT and NFRAC and then COMMIT = 1. A step the fine code can follow, such as 29.99 to 30.01, keeps lock. A step beyond the fine range drives the fine code to an end, which drops lock and reruns band search. A commit made during acquisition takes effect at once, and the progress checks restart band search if the new target is out of reach. Inside the fb domain NINT reaches the modulator one fb edge after NFRAC, because a carry sets the ratio one period after the fraction that made it, so a retune across an integer never adds the new base to an old carry. Changes to DTCGAIN, ALPHA, BETA or the enables also need a commit, or they wait for the next ENABLE or RESTART.

Source files
------------

.. list-table::
   :header-rows: 1
   :widths: 30 12 58

   * - File
     - Clock
     - Contents
   * - ``eurilo_logic.sv``
     - all
     - top, resets, crossings, settings commit, STATUS
   * - ``eurilo_registers.sv``
     - ref_clk
     - register table and read multiplexer
   * - ``eurilo_sequencer.sv``
     - ref_clk
     - start-up sequence, band search decisions, lock and loss of lock, tries, backstop, fb edge watchdog
   * - ``eurilo_fb_logic.sv``
     - fb
     - fb-domain top: modulator, dither, DTC path, TDC capture, tracker, filter, fine register, monitor, calibration
   * - ``eurilo_band_tracker.sv``
     - fb
     - phase tracker and drift over the band-search window
   * - ``eurilo_code_monitor.sv``
     - fb
     - acquisition end, progress and stall, lock window, saturation and rail alarms
   * - ``eurilo_calibration.sv``
     - fb
     - gain calibration at start-up and in lock, shift near an integer or one half, α-β scale
   * - ``eurilo_dither.sv``
     - fb
     - high-pass shaped dither
   * - ``eurilo_divider.sv``
     - fb
     - serial divider for the period ratio and the α-β scale
   * - ``eurilo_monitor.sv``
     - ref_clk, mon_clk, fb
     - frequency monitor: start, gate and wait, prescaler edge counter, TDC sums, square root
   * - ``eurilo_handshake.sv``, ``eurilo_sync_bit.sv``, ``eurilo_reset_sync.sv``
     - both
     - word handshake, two-flop synchronizer, reset synchronizer
   * - ``eurilo_fine_filter.sv``
     - fb
     - pipelined proportional-integral filter of ``eurilo_logic``
   * - ``eurilo_gains.sv``
     - fb
     - serial products for ALPHAUSED and BETAUSED, and the multiples the filter picks from
   * - ``eurilo_csa.sv``
     - none
     - carry-save adder tree
   * - ``eurilo_modulator.sv``, ``eurilo_dtc_path.sv``, ``eurilo_tdc_capture.sv``
     - fb
     - the datapath shared with ``eurilo_loop``. With the parameter PIPELINED at 0 they keep the timing of the first design, which ``eurilo_loop`` uses. Their asynchronous resets, the modulator's phase shift and the DTC dither are tied off in ``eurilo_loop``, whose outputs are unchanged.
   * - ``eurilo_loop_filter.sv``
     - fb
     - the first design's loop filter, used by ``eurilo_loop`` and as the reference of tb_fine_filter

Verification
------------

You run the testbenches with ``python3 -m pytest -v tests/test_rtl.py``. Each testbench in ``tests/rtl/`` prints one ``PASS`` or ``FAIL`` line a check and a ``SUMMARY`` line, as for the loop datapath. The suite also lints ``eurilo_loop`` and ``eurilo_logic`` with Verilator ``-Wall`` and runs the reset test.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Testbench
     - Checks
   * - tb_tdc_capture
     - every count decoded and registered one fb edge later with its digits and copies, both signs at zero and full scale, a bubble and two done pulses in one cycle flagged as no conversion, no done as no conversion, the first design's direct decode
   * - tb_fine_filter
     - the gain words and their multiples, the change of gain in two cycles, saturation of the words, the fine code and integrator equal to the first design's filter one cycle later over a random run, no step without a conversion, the sign, both ends and the presets
   * - tb_modulator, tb_dtc_path
     - the next residue one cycle ahead of the residue at six ratios, the pipelined DTC code and residue equal to the first design's one cycle later, within one step of the exact code, the error feedback
   * - tb_sequencer
     - power-up wait, band search on made-up drift sequences at nine targets (band edges, both ends and beyond the range) and at three more near both ends whose drift falls again past saturation, one release a step with the SETTLE hold, 48-cycle pull-in and 32-cycle window, a missing drift as a failed try, lock, loss on saturation, rail and stopped edges (8 to 12 cycles), alarms ignored during band search, a rail stall at either end stepping once to the band on its side with TRIES kept, a second rail stall and one at coarse 0 restarting band search, stall retries, ACQFAIL after three, the 2000-cycle backstop
   * - tb_code_monitor
     - lock exactly at the 64th code, restart on a saturated code, the ±1 step mean limit from both sides, four saturated codes and not three, alarm hold time, rail at 0 and 255, acquisition end after 32 codes, the progress rule, the 512-cycle rail stall flagged by its end
   * - tb_calibration
     - the word stays at DTCGAIN in band search, fast steps during acquisition and none there with calibration off, fast steps of CALSTEP/4096 and four times that in a long run one way, convergence from 62 to 50 within 1.5%, the α-β scale against a divided answer, no update in the first 1000 cycles of lock, steps in lock of at most 1/128 step, tracking within 0.5%, no update once a still residue's mean has caught up, restore of the last converged word and of DTCGAIN at either end, the shift near an integer and near one half both ways, at least 512 updates before the ratio after a shift, the period ratio against an exact answer at both, the word held at exactly one half and tracked once the DCO has moved 9 codes, failure when the shifted loop never settles, calibration off, and the rebuilt error paired with the fine code of its own cycle (a pipeline one cycle off either way fails)
   * - tb_handshake
     - never a mixed word and no word twice with the destination near, slower and faster than the source, bounded latency, a stopped destination, the held word never changing with a request open
   * - tb_divider, tb_dither, tb_registers
     - known quotients and 300 random ones, dither mean, range, lag-one correlation of −1/2 and no negative word, reset values of every address, field widths, read-only addresses, RESTART, COMMIT and monitor start pulses
   * - tb_monitor
     - ``eurilo_monitor`` alone: counts at 2.88, 2.95 and 3.02 GHz within 2, TDCMEAN and TDCRMS of a known code pattern and of its negative (1024 and 1846), results cleared at a second start, ERROR within the wait with the prescaler stopped, a count that comes after the wait not taken, no partial count carried from a run whose clock stopped into a later one, TDCMISS with fb stopped, ``prescaler_en`` off after every run, a reset during a run
   * - tb_logic_loop
     - the whole ``eurilo_logic`` closed around real-number models of the DCO (with first-order settling), MMD with ``sync``, DTC, PFD with held edges and TDC, at 29.37: lock within 2000 cycles, the nearest band, the word within 1%, FINE read over the register port every cycle always equal to a recent fine code, lock lost within 14 cycles when fb stops and relocked. It also runs at ss-like and ff-like models with the reset word 40% off, at 29.5, 30.0005, 29.999, 28.8 and 0.2 band from a band edge. 29.001 is not among them, because its word is still 1.2% off 4700 cycles after lock.

The planted bugs in ``tests/rtl/bugs/`` (among them ``tdc_sign_swapped``, ``tdc_dead_zone``, ``fine_filter_alpha_beta_swapped``, ``modulator_residue_uncomplemented``, ``band_search_sign_swapped``, ``band_search_size_decides``, ``rail_hop_wrong_side``, ``calibration_sign_swapped``, ``handshake_ignores_busy``, ``monitor_counter_not_reset``, ``monitor_timeout_doubled`` and ``fine_reset_removed``) must each be caught by a named check or by the reset test.

The reset test is ``benches/logic_reset.py``. It compiles ``rtl/*.sv`` with ``tests/rtl/tb_logic_reset.sv`` in Icarus, holds the reset with the reference running and no fb edge, releases it, and counts the output bits and the bits of ``reg_rdata`` at all 32 addresses that are X or Z. It does this again with fb running, after a second reset with fb running, after one monitor run with ``mon_clk`` running and after fb stops. It also prints what each address reads just after the first release, and ``tests/test_rtl.py`` compares those values with the reset column of the datasheet's register table. It prints ``reset_unknowns = N`` last and exits non-zero if the compile, the run or the parsing fails. It prints ``reset_unknowns = 0`` on this release.

The closed-loop testbench uses ideal block models with no jitter, INL or DCO noise, so its figures show the logic works, not the loop's performance. The event-driven model and the logic bench test the same RTL at the fitted corners.
