Control logic
=============

The control logic brings the PLL up from reset, chooses the oscillator band by counting the divided
clock against the reference, closes the loop and watches it for loss of lock. It is synthesisable
SystemVerilog in ``rtl/`` with the top ``brusk_ctrl``. Every flop runs on ref_clk (100 MHz), and the
APB3 port uses the same clock, except the edge counter, which is the only logic clocked by div_out.

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Module
     - Contents
   * - ``brusk_seq``
     - Sequencer, band search, closing time-out and retry. Every analog control output is a flop.
   * - ``brusk_freqcnt``
     - 12-bit Gray counter on div_out, two-flop synchroniser into ref_clk, and the counting window.
   * - ``brusk_lockdet``
     - Falling-edge samples of up_mon and dn_mon, the running count difference, lock and loss of lock.
   * - ``brusk_apb``
     - Registers, read data and PSLVERR.
   * - ``brusk_ctrl``
     - Top level that connects the four.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 16 10 74

   * - Port
     - Direction
     - Function
   * - ref_clk
     - in
     - 100 MHz reference, the clock of all logic but the edge counter
   * - rst_n
     - in
     - Asynchronous reset, active low
   * - psel, penable, pwrite, paddr[7:0], pwdata[31:0]
     - in
     - APB3 request
   * - prdata[31:0], pready, pslverr
     - out
     - APB3 response. pready is always high, so every transfer takes two cycles.
   * - div_out
     - in
     - Divided oscillator clock, nominally 100 MHz
   * - up_mon, dn_mon
     - in
     - Buffered outputs of the phase detector
   * - en_bias, en_vco, kick
     - out
     - Enables of the bias and of the oscillator, and the start-up kick
   * - hold
     - out
     - Ties vtune to the search voltage while high
   * - cp_en
     - out
     - Enables the pump and the phase detector
   * - band[4:0]
     - out
     - Bank code. A higher code adds capacitance and lowers the frequency.
   * - locked
     - out
     - Lock flag of the lock detector

After reset every analog block is off, hold is high, cp_en is low and the band is 16.

Sequence
--------

Writing 1 to CTRL bit 0 starts the sequence from RESET. Clearing the bit returns it to RESET from any
state, with every block off. The state is read in STATUS bits 2:0.

.. list-table::
   :header-rows: 1
   :widths: 6 12 34 48

   * - Code
     - State
     - Outputs
     - Leaves
   * - 0
     - RESET
     - all off, hold high, band 16
     - to BIAS when CTRL bit 0 is set
   * - 1
     - BIAS
     - en_bias
     - to VCO after the bias wait
   * - 2
     - VCO
     - en_bias, en_vco, kick
     - to SEARCH after the oscillator wait
   * - 3
     - SEARCH
     - en_bias, en_vco, hold high, cp_en low
     - to CLOSE with the chosen band, or to CAL_FAIL
   * - 4
     - CLOSE
     - en_bias, en_vco, hold low, cp_en high
     - to LOCKED when the detector declares lock, or back to SEARCH for the retry, or to CAL_FAIL
   * - 5
     - LOCKED
     - as CLOSE, with locked high
     - to CLOSE on a loss of lock within the closing time-out, or to SEARCH on a later loss of lock
       with CTRL bit 1 set
   * - 6
     - CAL_FAIL
     - en_bias, en_vco, hold high, cp_en low
     - only through CTRL bit 0

The outputs are decoded from the state into flops, so they follow a state change by one cycle and
cannot glitch.

Band search
-----------

The search holds vtune at the search voltage with the pump off and decides the five bits MSB first.
For each trial code the sequencer sets the band, waits the decision time and then counts the rising
edges of div_out in a window of W reference cycles. The target count is W, because div_out is
nominally 100 MHz. A bit is kept while the count exceeds W, that is while the oscillator is still
fast, since a higher code lowers the frequency.

The five bits leave a code k. The counts of k-1, k and k+1 are then compared. The last trial of the
bit search was either k (bit 0 kept) or k+1 (bit 0 dropped), so its count is reused and at most two
more counts are made. A code outside 0 to 31 is left out. The code whose count lies nearest W is
kept. A tie between two counts on the same side of W is decided toward the target, because adjacent
codes differ in frequency: of two equal counts above W the higher code is nearer, and of two equal
counts below W the lower code. Any other tie keeps k.

If the kept count is more than the tolerance (SEARCH bits 15:12, 2 after reset) from W, no code
reaches the target and the state is CAL_FAIL with the loop open. One band step is 0.65 % of the
frequency, which is 1.66 counts at W = 256, so the tolerance of 2 counts is one band.

A count is exact only to one edge, which is 0.6 of a step at W = 256. Kept bands therefore lie within
0.6 of a step of the target, except after a tie of two counts on opposite sides of W, where the band
kept can be up to one step off. The fine range of three steps covers both.

Manual band
~~~~~~~~~~~

With CTRL bit 2 set, SEARCH makes no count. It sets the band from SEARCH bits 20:16, waits the
decision time with vtune held and closes the loop. There is no retry in this mode, so a loop that
does not lock within the closing time-out goes to CAL_FAIL.

Closing and retry
-----------------

CLOSE lowers hold and raises cp_en in the same cycle. If the lock detector has not declared lock
when the closing time-out has run out, the neighbour of the kept band is tried once. It is the band
above if the count difference of the lock detector is positive (the oscillator is fast) and the band
below if it is negative. A difference of zero takes the side of the kept band's own search count,
and the band above when that count equals W. The sequencer opens the loop, sets the neighbour, waits
the decision time and closes again. A second time-out, or a neighbour outside 0 to 31, gives
CAL_FAIL.

A loss of lock within the closing time-out, counted from closing, returns the state to CLOSE and the
time-out runs on. A loop railed less than 1/512 (0.2 %) off frequency passes more than 256 cycles
with a phase error under half a period between two slips, so the detector can declare lock on it
for a while. Such a lock is withdrawn at the next slip and leads to the retry, not to LOCKED. After
the time-out, a loss of lock restarts the whole search when CTRL bit 1 is set. Otherwise the state
stays LOCKED with locked low, and the detector can declare lock again.

Timing
------

The waits are fields of TIMING, in ref_clk cycles. The closing time-out is in units of 100 cycles.

.. list-table::
   :header-rows: 1
   :widths: 30 20 20 30

   * - Wait
     - Reset value
     - Time at reset
     - Field
   * - bias
     - 60 cycles
     - 0.6 us
     - TIMING 7:0
   * - oscillator (kick high)
     - 50 cycles
     - 0.5 us
     - TIMING 15:8
   * - each decision, before its count
     - 10 cycles
     - 0.1 us
     - TIMING 23:16
   * - count window W
     - 256 cycles
     - 2.56 us
     - SEARCH 9:0
   * - closing time-out
     - 1000 cycles
     - 10 us
     - TIMING 31:24 (10)

A decision takes W plus the decision wait plus two cycles of handshake, 268 cycles at reset. The
search makes seven counts, except at code 0 or 31, and takes 1880 cycles (18.8 us). On an oscillator
that settles without a slip the sequencer enters LOCKED 258 cycles after closing, and the testbench
at tt gives LOCKED 22.52 us after CTRL bit 0 is set.

Lock detector
-------------

up_mon and dn_mon are sampled at the falling edge of ref_clk and then passed through two rising-edge
flops. In lock the pump pulses last one reset width of the phase detector after the rising edge, so
a high sample means a phase error of more than half a reference period. Every cycle slip passes such
an error.

The running count difference is the number of div_out edges since closing minus the number of
reference cycles, saturated at plus and minus 31. The synchronised count can be one edge early or
late at either end, so in lock the difference lies between -1 and +1. The detector is cleared
whenever cp_en is low.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Event
     - Rule
   * - lock
     - 256 consecutive cycles with no high sample and the count difference within plus and minus 1
   * - loss of lock
     - while locked, a high sample or a count difference outside plus and minus 2

A loss of lock clears locked and sets STATUS bit 4, which stays set until 1 is written to it. A loss
in the same cycle as the write wins.

A single extra div_out edge late in a cycle, after the falling edge of ref_clk, leaves a pump pulse
shorter than half a period and moves the count difference by one, so it is not flagged. The phase
detector absorbs the next regular edge in its reset, and the loop keeps its phase.

Registers
---------

Every register is 32 bits wide. Bits not listed read 0 and ignore writes. Writes to read-only
registers are ignored without an error. Any address not in the table, including the addresses
between the registers, gives PSLVERR on reads and writes and changes nothing.

.. list-table::
   :header-rows: 1
   :widths: 9 10 8 23 10 12 28

   * - Address
     - Register
     - Bits
     - Field
     - Access
     - Reset
     - Notes
   * - 0x00
     - CTRL
     - 0
     - enable
     - RW
     - 0
     - starts the sequence from RESET, clearing it returns to RESET
   * -
     -
     - 1
     - restart
     - RW
     - 0
     - loss of lock restarts the search
   * -
     -
     - 2
     - manual
     - RW
     - 0
     - close on the manual band with no search
   * - 0x04
     - STATUS
     - 2:0
     - state
     - RO
     - 0
     - codes as in the state table
   * -
     -
     - 3
     - locked
     - RO
     - 0
     -
   * -
     -
     - 4
     - loss of lock
     - W1C
     - 0
     - sticky
   * -
     -
     - 5
     - cal_fail
     - RO
     - 0
     -
   * -
     -
     - 12:8
     - band
     - RO
     - 16
     -
   * - 0x08
     - TIMING
     - 7:0
     - bias wait
     - RW
     - 60
     - cycles
   * -
     -
     - 15:8
     - oscillator wait
     - RW
     - 50
     - cycles
   * -
     -
     - 23:16
     - decision wait
     - RW
     - 10
     - cycles
   * -
     -
     - 31:24
     - closing time-out
     - RW
     - 10
     - units of 100 cycles
   * - 0x0C
     - SEARCH
     - 9:0
     - window W
     - RW
     - 256
     - cycles
   * -
     -
     - 15:12
     - tolerance
     - RW
     - 2
     - counts
   * -
     -
     - 20:16
     - manual band
     - RW
     - 16
     -
   * - 0x10
     - COUNT
     - 11:0
     - last count
     - RO
     - 0
     - div_out edges in the last window
   * - 0x14
     - ID
     - 31:0
     - identity
     - RO
     - 0x4252534B
     - "BRSK" in ASCII

The reset values of the whole registers are 0x00001000 for STATUS, 0x0A0A323C for TIMING and
0x00102100 for SEARCH. prdata is registered in the setup phase of a read.

Clock domains and timing exceptions
-----------------------------------

The Gray counter is the only logic on div_out. Its value changes by one bit an edge, so a sample
taken at any moment by ref_clk is either the old or the new count. The paths from the Gray counter to
the first synchroniser flop and from up_mon and dn_mon to the falling-edge flops are asynchronous, so
they get no hold check. Their setup is replaced by a maximum delay (5 ns for the Gray bits, under one
div_out period, so that the bits of one count cannot skew into the next, and 2 ns for the monitors),
as the Logic flow page gives under "Constraints". The path from the falling-edge flops to the next
flop is a half-cycle path of 5 ns. rst_n reaches the div_out flops without a synchroniser, which is safe because the
first increment changes bit 0 alone.

Verification
------------

Every figure below comes from RTL simulation in Icarus Verilog 13 at the tt row, which no process
corner bears on. The testbench drives div_out from a behavioural oscillator and up_mon and dn_mon
from a behavioural tri-state phase detector with a 200 ps reset. No model or transistor netlist takes
part yet.

The oscillator follows f = f0 / sqrt(1 + u k) for code k at the search voltage, with a fine range
about it. At tt the law passes through band 17 locking at 0.56 V with 179 MHz/V and a step of
0.65 %, over a vtune window of 0.3 to 1.1 V. The ss_hot law passes through the counts of 257.9 and
255.9 for bands 10 and 11 from the design review, with a fine range of 15.9 MHz. The figures are in
``tests/cases/tank.toml``. With the loop closed the oscillator locks to the reference with an
exponential settling of 1 us if the fine range reaches 2.4 GHz, and otherwise runs at the rail. A
case can instead force the closed loop of a band to run a given fraction off frequency.

Each case replays the band search on the counts that the logic made, with the rule above written
again in Python (``benches/logic_tb/search.py``), checks that each count lies within one edge of the
oscillator's frequency, and checks the band kept.

``signoff sim signoff/brusk.toml logic`` runs the cases below in one simulation. The logic_bench row
counts failed cases and allows none.

.. list-table::
   :header-rows: 1
   :widths: 22 58 20

   * - Case
     - Checks
     - Result
   * - reset_values
     - outputs and every register after reset, no start with CTRL bit 0 low
     - passed
   * - register_access
     - every writable field with four patterns, read-only registers, PSLVERR on eight unmapped
       addresses, return to RESET when enable is cleared
     - passed
   * - search_and_lock
     - waits of 60 and 50 cycles, seven counts in the search order, band 17 at tt, lock 256 to
       270 cycles after closing, STATUS and COUNT in lock, lock held for 20 us
     - passed
   * - review_counts
     - ss_hot counts of 257.9 and 255.9 for bands 10 and 11: band 11 kept and locked
     - passed
   * - neighbour_retry
     - band 17 railed 0.3 % slow: no lock, retry of band 16 after 1000 cycles, lock
     - passed
   * - calibration_fails
     - oscillator 15 % slow and 15 % fast: CAL_FAIL at bands 0 and 31, loop open, no lock
     - passed
   * - extra_edge
     - one extra div_out edge 2 ns after a regular one in LOCKED: loss of lock, W1C of STATUS bit 4
     - passed
   * - missing_edge
     - one missing div_out edge in LOCKED: loss of lock
     - passed
   * - loss_restarts_search
     - with CTRL bit 1, a loss of lock starts a second search, which locks, and STATUS bit 4 stays
     - passed
   * - railed_loop
     - every band railed 0.3 % fast: lock never declared, retry upward, CAL_FAIL with the loop open
     - passed
   * - manual_band
     - CTRL bit 2 with band 17: no count, lock on band 17
     - passed
   * - slow_rail_retry
     - band 17 railed 0.15 % slow: one lock declared between slips and withdrawn, retry of band 16
       after 1000 cycles, lock
     - passed
   * - search_sweep
     - six target positions within a step and two start phases of div_out: band as the rule
       gives, worst error 0.600 of a step (figure ``worst_band_error_steps``)
     - passed

The bench took 11 to 20 s of processor time in the runs made here, printed as ``cpu_s``.

``signoff sim signoff/brusk.toml logic_reset`` runs ``brusk_ctrl`` in Icarus with every input driven,
both clocks running and rst_n asserted after time zero. It counts the outputs that have an unknown or
floating bit during reset or 200 ns after its release. The logic_reset row allows none, and the run
gave 0 in 0.15 s of processor time.

``make lint`` runs Verilator 5.046 with ``--lint-only -Wall``, which must give no warning, and
synthesises the top with Yosys (read_slang) to generic cells, which must give no latch and no warning
other than abc's note on combinational networks. ``tests/test_logic_bench.py`` and
``tests/test_logic_reset.py`` test the search replay, the oscillator law, the results reader and the
reset count, and include a stand-in top with two unknown outputs.

The planted fault ``fault_search_sign`` (``tests/faults/search_sign.patch``) keeps a search bit while
the oscillator is slow. Applied to a copy of the project, it failed 10 of the 13 cases of the logic
bench.
