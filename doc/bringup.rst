Bring-up driver
===============

The bring-up driver is a small C99 library in ``sw/`` that starts the PLL, calibrates the band and
watches the lock through the registers of ``brusk_ctrl``. It reaches the block only through three
callbacks that the platform supplies, so the same code runs on a processor with the block on its
bus and in the Verilator testbench described below. The driver prints nothing and returns a code
from every function. ``sw/brusk_regs.h`` holds the register map of the Control logic chapter
(Registers section) as offsets, shifts and masks, with the reset values and the state codes.

Bus interface
-------------

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Member of ``struct brusk_bus``
     - Function
   * - ``read32(context, address)``
     - One APB read of a register, returns its value
   * - ``write32(context, address, value)``
     - One APB write of a register
   * - ``wait(context, cycles)``
     - Lets the given number of ref_clk cycles pass
   * - ``context``
     - Passed unchanged to the three callbacks

Every wait of the driver is a bounded number of polls, each followed by a wait of
``polling.interval`` cycles. The defaults are 100 cycles (1 us) between polls, 1000 polls for a
calibration and 100 polls for a relock.

Functions
---------

.. list-table::
   :header-rows: 1
   :widths: 34 66

   * - Function
     - Action
   * - ``brusk_init``
     - Keeps the bus, sets the default polling, checks ID and reads CTRL. Returns
       ``BRUSK_ERR_ID`` if ID is not 0x4252534B.
   * - ``brusk_set_polling``
     - Poll interval and the poll counts of a calibration and of a relock
   * - ``brusk_enable``
     - Sets CTRL enable with the mode flags ``BRUSK_RESTART`` and ``BRUSK_MANUAL``, which starts the
       sequence from RESET
   * - ``brusk_disable``
     - Clears CTRL enable, which returns the sequence to RESET with every block off
   * - ``brusk_set_timing``, ``brusk_get_timing``
     - The four waits of TIMING. A closing time-out of 0 is refused.
   * - ``brusk_set_search``, ``brusk_get_search``
     - Window, tolerance and manual band of SEARCH. A window of 0 or above 1023, a tolerance above
       15 and a band above 31 are refused.
   * - ``brusk_set_fallback_band``
     - Band for the manual retry after a failed search, or ``BRUSK_NO_BAND``
   * - ``brusk_read_status``, ``brusk_state``, ``brusk_band``
     - STATUS decoded into its fields, the state code alone, the band alone
   * - ``brusk_calibrate``
     - Runs the sequence and polls until LOCKED with the lock flag, or CAL_FAIL
   * - ``brusk_wait_lock``
     - Polls until LOCKED with the lock flag. A count of 0 takes the calibration's.
   * - ``brusk_service_lock``
     - Handles a loss of lock, to be called periodically

.. list-table::
   :header-rows: 1
   :widths: 34 66

   * - Return code
     - Meaning
   * - ``BRUSK_OK`` (0)
     - Done. After a calibration or a wait, the loop is locked.
   * - ``BRUSK_LOCKED_MANUAL`` (1)
     - The search failed and the manual retry on the fallback band locked
   * - ``BRUSK_RELOCKED`` (2)
     - A loss of lock was seen and cleared, and the loop is locked again
   * - ``BRUSK_ERR_ARGUMENT`` (-1)
     - A null pointer, a missing callback or a value out of range
   * - ``BRUSK_ERR_ID`` (-2)
     - ID does not read 0x4252534B
   * - ``BRUSK_ERR_CAL_FAIL`` (-3)
     - The state is CAL_FAIL, after the retry if one was made
   * - ``BRUSK_ERR_TIMEOUT`` (-4)
     - Neither LOCKED nor CAL_FAIL was reached within the poll count
   * - ``BRUSK_ERR_DISABLED`` (-5)
     - A wait was asked for with CTRL enable low

Calibration
-----------

``brusk_calibrate`` waits for a sequence that ``brusk_enable`` started and that has not yet reached
LOCKED or CAL_FAIL. In any other state it clears CTRL enable for one transfer and sets it again, so
that the search starts afresh. When it returns ``BRUSK_OK`` after an automatic search, the kept
band becomes the fallback band.

A search ends in CAL_FAIL when no band counts within the tolerance of the window. The driver then
records the band that the search ended on in ``failed_band``. If a fallback band is known, whether
from an earlier lock or set by the caller from stored trim data, the sequence is run once more in
manual mode on that band and ``retried`` is set. This covers a tank that has drifted since the last
lock while its fine range still reaches the target. The retry is made once only, and without a
fallback band none is made. Either way a failure returns ``BRUSK_ERR_CAL_FAIL`` and leaves the block
in CAL_FAIL with the loop open, so that the state can be read. After a retry, CTRL bit 2 stays set
until the next calibration, which runs an automatic search again, and the manual band of SEARCH
keeps the fallback band.

Loss of lock
------------

``brusk_service_lock`` reads STATUS. If the loss-of-lock bit is set, it counts the loss, writes 1 to
clear the bit, reads STATUS again to confirm the clear and waits for the relock. The bit is cleared
at once, so that a second loss during the recovery shows at the next call. With CTRL bit 1 set, the
sequencer restarts the search by itself. Without it, the state stays LOCKED and the detector can
declare lock again. A loop that has not locked again within the relock polls, or whose restarted
search ended in CAL_FAIL, is calibrated again with ``brusk_calibrate``, and the event reports the
restart. The function returns ``BRUSK_OK`` when no loss was seen and ``BRUSK_RELOCKED`` after a
recovery.

Testbench
---------

``signoff sim signoff/brusk.toml bringup`` (``make bringup``) runs ``benches/bringup.py``. It
compiles the driver and the cases with gcc as C99 at -O2, builds the harness
(``sw/sim/main.cpp``) around ``brusk_ctrl`` with ``verilator --cc --exe --build`` at -O2 on two
jobs, and runs each case in its own process with seed 1. The harness generates ref_clk at 100 MHz,
drives APB3 transfers of two cycles for the driver's callbacks and steps the model at every clock
and stand-in edge, in picoseconds. Each case starts from a fresh model with rst_n asserted for five
cycles.

The seed sets only the delay of the first div_out edge after en_vco rises, between 1 and 9 ns,
which decides the start phase of the counts. A case that runs past 400,000 ref_clk cycles (4 ms)
exits and counts as failed, as does a case that crashes.

Stand-in for the analog blocks
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The oscillator is off while en_vco is low. With the loop open (hold high or cp_en low) it runs at the
band's frequency at the search voltage. With the loop closed, if the band's range from the low to
the high end of vtune reaches 2.4 GHz, the div_out edges follow the reference edges 20 ps late, with
the phase error at closing decaying exponentially at the settling time constant. Otherwise the
oscillator runs at the nearer end of the range. div_out is driven at f/24 with a duty cycle of 50 %.
The next edge is chosen at each fall of div_out from the band and the loop state at that moment.
The phase detector is tri-state. up_mon rises on ref_clk, dn_mon on div_out, and both fall one
reset delay after both are high. It is held cleared while cp_en is low.

The bench reads ``tests/cases/parameters_tt.json`` with ``read_parameters`` of the loop model and
writes ``stand_in.txt`` into the run folder. The harness reads that file at start and stops with
exit code 2 if it is unreadable, has an unknown, repeated or malformed entry, or lacks an entry or
any of the 32 bands. The bench then fails.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Entry
     - Source in the parameters
   * - ``reference_hz``
     - ``f_ref_hz``
   * - ``divide``
     - ``divide``
   * - ``pfd_reset_s``
     - ``pfd_reset_s``, the reset delay of the phase detector
   * - ``settle_s``
     - 1 / (2 pi fc), with fc the crossover of the linear loop (mean pump current, ``kvco_hz_per_v``,
       the filter with the varactor load in C3), 0.121 us at tt
   * - ``band`` (32 lines)
     - Code, frequency at ``vtune_search_v`` interpolated in the tuning table, and the table's
       frequencies at its lowest and highest vtune (0.3 and 1.1 V)

``tests/cases/parameters_tt.json`` is a committed case from an earlier model run, typed from the
closed-loop bench's figures of the schematic at tt, and describes the design before the varactor was
doubled. It is not the parameter file that the model bench writes for the corner in its own run.
Its band 17 runs at 2.39495 GHz at the search voltage of 0.54 V and reaches 2.34386 to 2.44874 GHz.

Cases
~~~~~

Each case is a C function in ``sw/sim/cases.c`` that returns its count of failed checks. Further
cases are added to the ``bench_cases`` table at the end of that file, and the bench takes the list
from the harness.

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Case
     - Checks
   * - cold_start
     - ``brusk_enable``, ``brusk_calibrate`` and ``brusk_wait_lock`` return ``BRUSK_OK``. The state is
       LOCKED with the lock flag and pin high, the loop closed, the sticky bit and cal_fail clear.
       The kept band is the band nearest 2.4 GHz at the search voltage, or its neighbour, and its
       count lies within the tolerance of the window. COUNT matches the count of the kept band or a
       neighbour within one edge. locked rises within 30 us of the enable write.
   * - forced_cal_fail
     - Every band 15 % fast, so that no band counts within the tolerance or reaches 2.4 GHz (checked
       on the stand-in's law). Without a fallback band, ``BRUSK_ERR_CAL_FAIL`` with no retry, state
       CAL_FAIL at band 31, and the loop open at once and 20 us later. With fallback band 17, one
       manual retry, ``BRUSK_ERR_CAL_FAIL`` again, state CAL_FAIL at band 17 with the loop open. No
       lock at any time.
   * - loss_recovery
     - With CTRL bit 1, lock, then 11 us past it the closed loop runs 3 % fast (beyond its fine
       range) until the loop opens. locked falls once and the sticky bit reads 1.
       ``brusk_service_lock`` returns ``BRUSK_RELOCKED`` with the bit seen and cleared by writing 1,
       and no restart by the driver. STATUS then reads the bit clear, LOCKED with the flag, a band
       that passes the band check of cold_start, and the same 20 us later.
   * - registers
     - Reset value of every register and of each of its 17 fields. Walking ones and all ones on every
       writable field with the rest of its register held. Return to RESET with every block off after
       enable is cleared. All ones and all zeros on STATUS, TIMING, SEARCH, COUNT and ID leave the
       read-only fields, and writing 1 to a clear sticky bit leaves it clear. Unused bits read 0.
       ID, the driver's timing and search round trips and its range checks. PSLVERR on reads and
       writes of ten unmapped addresses (0x01, 0x02, 0x03, 0x05, 0x0B, 0x18, 0x1C, 0x40, 0x80,
       0xFC), after which every register reads its reset value.

A tie of two counts on opposite sides of the window keeps the first code of the bit search, as the
Control logic chapter (Band search section) describes, so the kept band can be the nearest band's
neighbour. The band check accepts it only if its own count lies within the tolerance.

Results
~~~~~~~

The figures below are from the bringup bench in the CI run (``.ci/run``) of commit 0712c76. The bench prints them as ``name = number`` lines. ``failures`` is the sum of failed
checks over the cases, and the bringup row allows none.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Figure
     - Value
     - Note
   * - ``cases``
     - 4
     -
   * - ``failures``
     - 0
     -
   * - ``cold_start_failures``
     - 0
     - band 16 kept (count 1.22 above the window), band 17 nearest
   * - ``forced_cal_fail_failures``
     - 0
     -
   * - ``loss_recovery_failures``
     - 0
     - first lock on band 16, relock on band 17
   * - ``registers_failures``
     - 0
     -
   * - ``lock_time_us``
     - 22.48
     - enable write to the rise of locked
   * - ``cpu_s``
     - 21.9
     - the build and the four cases, of which the cases take under 0.1 s

The run took 13 s of wall time while the other benches shared the machine. ``cpu_s`` is nearly all
the C++ compiler's. ``tests/test_bringup_bench.py`` tests the output parser, the handling of
a crashed case and of a harness that cannot run, and the stand-in file writer, and builds and runs
the harness once, including its refusal of incomplete stand-in files. It takes about 10 s.
