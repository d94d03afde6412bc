Design review
=============

The plan was reviewed before any circuit was designed. Each finding below came with a failing case
worked by hand from the requirements and the plan. The fix is in the design, and the last column
names the test or run that covers the finding, or the part that will cover it once built. Nothing
was eased to make a finding pass.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 25 32

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - blocker
     - A filter sized by pole and zero ratios, with R3 and C3 ignored, gives 54 degrees of margin and
       1.8 dB of peaking, and no loop gain brings the peaking under 1.7 dB.
     - The filter is designed to the closed-loop bandwidth, with the margin computed with R3 and C3
       loading C1. At Icp times Kvco of 7 mA MHz/V it is 1 pF, 33 kohm, 50 pF, 10 kohm and 0.3 pF.
     - ``tests/test_linear.py`` checks 1.50, 2.2 and 2.87 MHz at loop gain 0.7, 1 and 1.3. The model
       bench gives bandwidth_mhz and peaking_db at five corners from measured block parameters, and
       ``make gain-sweep`` records the sweep of 0.7 to 1.3 times the loop gain at tt in
       ``doc/loop_model.rst``.
   * - R2
     - blocker
     - A pump current from the beta multiplier moves Icp times R1 by 1.35 to 1.46 at ss_hot and
       0.72 to 0.78 at ff_cold, which alone fills the bandwidth window.
     - Icp is vmid across a res_high_po of R1's width, mirrored, so Icp times R1 follows vdd and a
       resistor ratio.
     - The model bench prints icp_r1_over_vdd at every corner, with R1 from the filter's fitted
       transimpedance and Icp at the lock point (0.685 to 0.695 in its design runs).
   * - R3
     - major
     - With a fine range of two band steps, ss_hot and a bank at its DNL limit leave 12 % overlap.
     - Fine range of at least three band steps at tt.
     - The vco bench's band rows at five corners, on the extracted bank since it was drawn. One run
       outside CI with bit 0's units enlarged to a step error of 0.504 LSB at ss_hot gave a least
       overlap of 86.73 % there, on the schematic (``doc/capbank.rst``, "One unit at the limit").
   * - R4
     - major
     - One count in a 256-cycle window is 0.6 of a band step, so the search can keep a band 1.2
       steps off, and vtune rails without CAL_FAIL.
     - Counts of k-1, k and k+1 after the five bits, then one retry of the neighbour before
       CAL_FAIL.
     - The loop bench's preset band follows the same search on the measured oscillator. The logic
       bench's cases review_counts (counts of 257.9 and 255.9 at ss_hot), neighbour_retry and
       search_sweep (worst band error 0.6 step over six targets and two start phases).
   * - R5
     - major
     - A pump UP mirror at twice its width cannot fail the spur row.
     - The circuit fault for a short bench is the varactors' source and drain tied to vss, which fails
       the band rows. C2 at a tenth stays as the model's fault.
     - The fault entry fault_varactor_to_vss fails bands_overlap in the vco bench, and
       fault_c2_tenth fails peaking in the model bench.
   * - R6
     - major
     - A lock detector on edge counts alone cannot see phase, so a railed loop 0.3 % off frequency is
       declared locked.
     - The PFD brings out buffered up_mon and dn_mon, sampled at the falling edge of ref_clk.
     - up_mon and dn_mon are ports of the PFD and of brusk_pll, loaded with 10 fF in the loop bench.
       The logic bench's cases extra_edge, missing_edge and railed_loop (0.3 % fast, lock never
       declared).
   * - R7
     - major
     - The model took no filter values at the corner, so at ss_hot it describes another filter and
       misses the C2 fault.
     - The model bench measures the filter's transimpedance with its varactor load at each corner.
     - The model bench fits C1, R1, C2, R3 and C3 to the filter's .ac transimpedance with the
       measured varactor load at every corner, and fault_c2_tenth (5 of 49 C2 units) gave 4.7 to
       5.7 dB of peaking at all five corners in design runs.
   * - R8
     - major
     - Off-state bank drains pulled up to vdd reach 2.3 V through the MIM swing, above the 1.98 V
       rating.
     - Off-state drains are biased at mid-supply through res_high_po.
     - brusk_capbank biases every off drain from its own res_high_po divider. The vco bench prints
       the drain-gate and drain-bulk voltage of the switches at code 0: 1.68 and 1.71 V at ff_cold.
       The start-up bench prints the largest switch voltage from the oscillator's enable on.
   * - R9
     - minor
     - -118 dBc/Hz at 7 mW gives a figure of merit of -177 dB, not -182 dB.
     - Phase noise targets of -123 dBc/Hz at tt and -118 dBc/Hz at every corner.
     - The model bench's pn_1mhz_dbc and fom_db (estimates from the ISF of charge kicks and .noise
       at 32 points of the cycle, ``doc/noise.rst``).
   * - R10
     - minor
     - The reference term of the jitter budget is 0.08 ps, not 0.05 ps.
     - Budget corrected.
     - The model bench prints jitter_ps by source, with the reference at -145 dBc/Hz at 10 kHz and
       -155 dBc/Hz from 100 kHz.

Second review
-------------

A second reading of the plan gave three more cases.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 25 32

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - S1
     - major
     - Bias and oscillator start-up are never simulated. If the bias settled after kick is released,
       the class-C core could stay stopped, every count would be zero, and the model would still
       report a lock time on schedule.
     - Start-up is simulated on transistors from power-off with the sequencer's timing: supply,
       then en_bias, 0.6 us later en_vco with kick, 0.5 us later kick released (the sequencer's waits).
     - The startup bench at every corner, with the rows startup_bias (vb settled within 1 % before
       en_vco) and startup_amplitude (at least 1.0 V 100 ns after kick is released). Both are met
       at all five corners on the schematic. The model bench measures the bias settling and the
       oscillator's start, and the event model gives no divider edge before them.
   * - S2
     - major
     - A band chosen at one temperature extreme may leave too little fine range to hold lock at the
       other, because vtune must absorb the whole drift.
     - The drift bench keeps the band chosen at -40 C and tunes at 125 C, and the reverse, at the
       corner's process and supply.
     - The row drift_margin at every corner. The case held for the first design: the margin was
       -15.9 MHz at ss_hot and -12.0 MHz at sf_cold with the search at 0.3 of vdd, and a search
       voltage proportional to absolute temperature met the row but took the loop gain at ss_hot
       below its window. With the varactor doubled and a search ratio that rises from 0.308 at
       -40 C to 0.324 at 125 C, the least margin is 4.46 MHz at ss_hot.
   * - S3
     - major
     - Settling after the loop closes depends on the divider phase at closing, and a single model
       run with a favourable phase passes the lock-time row.
     - The model sweeps the closing phase over a full cycle in both signs and reports the worst lock
       time.
     - The model bench's lock_time_us is the worst over 16 divider phases from -1/2 to +7/16 of a
       reference period.

Review of the first loop
------------------------

The first closed loop on transistors was read at a design review, with small runs of the project's
own netlists and its linear loop model. Its lock transient rang near 1.1 MHz and was 48.6 ps off
after 2 us at tt.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 25 32

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R11
     - blocker
     - The varactor gates were AC-coupled through 0.2 to 0.5 pF and biased through 27 kohm feeds
       from a 370 kohm tap string, so vtune reached the varactors' gate-channel voltage with only
       0.53 to 0.77 of its swing between 1 and 2 MHz. The loop saw about 0.6 of the static gain,
       and the network added 24 to 31 nV/sqrt(Hz) at 1 MHz.
     - The varactor gates sit on the tank, with source and drain on vtune. No bias network lies
       between vtune and the frequency.
     - The loop bench prints tuning_flatness_pct, the change of frequency from 5 to 25 ns after a
       20 mV step to 130 to 150 ns after it, on the oscillator fed by the filter. The tuning bench's
       row tuning_flatness holds it within 10 % at five corners, over 200 ns after the step.
   * - R12
     - major
     - Kvco was assumed, and the filter was sized for half the measured 93 MHz/V.
     - Kvco is measured at the lock point, and R1 and C2 are the reference filter scaled by the
       measured Icp times Kvco.
     - The loop and model benches print kvco_lock_mhz_per_v and icp_kvco_ma_mhz_per_v at the lock
       point, and the model bench gives bandwidth and peaking at five corners.
   * - R13
     - major
     - The closed-loop run took 31 minutes at tt on one thread.
     - A 150 ps step and a run of 0.9 us after closing, with KLU. The error settles to the static
       offset within about 0.65 us of closing at tt and ff_cold (loop bench, signoff sim, runs of
       1.2 and 0.9 us), and the shorter run keeps loop_cpu_s under 900 s at every corner.
     - The loop bench prints loop_cpu_s. On one build of the loop deck at tt, KLU and the default
       solver gave the same largest error (244.45 ps) and mean error (-229.56 ps) over the last 20
       cycles, and KLU took 602 s against 662 s, so KLU is kept. The reference is now placed inside
       the closed-loop run, which removed the pre-run. The README records the time of each bench and
       of CI, which is above its 30-minute aim.
   * - R14
     - major
     - A band chosen at one temperature extreme misses 2.4 GHz at the other by up to 8.8 MHz.
     - The fine range must cover one band step plus the drift of a locked band. The varactor is
       twice as wide as in the first loop, the filter is scaled to the new gain, and the search
       ratio rises with temperature (a plain poly lower leg under a high_po upper leg).
     - The drift bench at five corners (row drift_margin), with the attempts in
       ``doc/design_failures.rst``, "Fixed search voltage misses the drift margin".
   * - R15
     - minor
     - The varactor taps were fractions of vdd, about 60 to 85 MHz/V of supply pushing.
     - The taps are gone with the gates on the tank. The tank's common mode still follows vdd.
     - The tuning bench prints the pushing at the lock point: -182 to -285 MHz/V over five corners,
       about three times the estimate for the old taps. A design run at tt traces a third of it
       to the tank's common mode and the rest to the amplitude (``doc/benches.rst``).
   * - R16
     - blocker
     - With the bulk on vss, inversion at high vtune needs a gate crest above 1.98 V to the bulk.
     - The gate never sees more than the tank crest, 1.73 V at ff_cold. The vtune window is 0.3 to
       1.1 V, where the varactor fades out, and the search voltage is about 0.31 of vdd, near the
       middle of the fine range in frequency.
     - The vco bench prints the varactor's gate against source and drain and against bulk at
       every corner: 1.28 and 1.73 V at ff_cold.
   * - R17
     - blocker
     - A varactor load of a few pF on vtune behind R3 cuts the margin.
     - The load is measured with the tank running, from the charge that a 20 mV step draws into
       vtune, and C1, R3 and C3 are sized with it. Most of the high-frequency capacitance sits on
       vtune, where it also holds the varactors' ripple at twice the oscillator frequency.
     - The staircase of the loop and model benches measures the load at each vtune level with the
       tank running (vtune_load_lock_pf), and the filter's .ac carries it at five corners.
   * - R18
     - major
     - A 500 ps step leaves 19 to 30 ps of the R1 C2 tail after 1.3 us, and a 0.6-step error after
       the search takes 3.1 to 4.0 us to settle.
     - A 150 ps step in the transistor run. The sequencer waits 0.6 us for the bias, 0.5 us for
       the oscillator and 0.1 us before each count, and reuses one count after the five bits.
     - The rows lock_tt and lock on the loop bench, and the model bench's lock_time_us at five
       corners, the worst over 16 divider phases at closing.
   * - R19
     - major
     - The corner spread and the Kvco spread over the lock points can together leave the bandwidth
       window.
     - One window of 0.7 to 1.3 times the design loop gain, over corners and the lock points that
       the search can leave.
     - The model bench gives bandwidth and peaking at the lock point and at both ends of the lock
       range at five corners, and the rows take the worst.
   * - R20
     - major
     - Halving Icp to fit the old filter doubles the charge offset in time and raises the noise.
     - Icp stays near 150 uA, and the filter impedances are scaled down (C2 is 368 pF).
     - The loop bench prints icp_ua and static_phase_offset_ps at each corner it runs.
   * - R21
     - major
     - The loop closed 60 ns after start, while the free-running frequency still fell 3.2 MHz in
       the first microsecond.
     - The tuning-path fix removes the slow bias network, and the bank drains settle in about
       20 ns. The loop bench closes the loop 250 ns after start. A trim run with the pump off
       corrects the preset vtune for the frequency that the whole deck shows, and measures the
       charge that the varactors give up as the oscillator starts, which the closed-loop run then
       places on C1 and C3 from the start.
     - The loop bench prints drift_at_close_mhz_per_us and frequency_error_at_close_mhz from the
       divider's edges before closing in the closed-loop run. The drift at closing is still above the 0.1 MHz/us aim at tt and ss_hot, because
       charge leaves the filter slowly while the pump is disabled. The tuning bench prints the drift
       70 to 150 ns and 331 to 351 ns after start at five corners, not over the whole microsecond.

Review of the loop over corners
-------------------------------

The design that met 23 of the 27 items of the sign-off at five corners, with the drawn bank
extracted into every bench, was read again with the lock transients at tt, ss_hot and ff_cold.
R25 was confirmed by an operating point of ``brusk_pll`` at tt, R27 and R28 by the crossings' vco,
startup and divider benches, R29 from the sign-off's own run records, and R30 by the loop bench
run once at sf_cold and fs_hot. R22, R23 and R24 are not built yet and R26 is built in part, and each stands on the
pending list as ``review_r22``, ``review_r23``, ``review_r24`` and ``review_r26``.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 25 32

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R22
     - major
     - The drift row takes only the band that the search returns at each temperature extreme. A band
       0.6 step on the wrong side at ss_hot (step 19.96 MHz, margin 6.98 MHz) leaves about -3 to
       -5 MHz after warm-up (hand estimate), and bandwidth, peaking and pump mismatch are never taken
       at the drifted lock points near the window's ends.
     - The fine range covers one step plus the drift on each side of the search voltage, or the
       search places the band with the drift in mind.
     - Not built yet (``review_r22`` on the pending list).
   * - R23
     - major
     - A reference that stops while locked leaves ``locked`` high, because the lock detector, the
       sequencer and APB all run on ``ref_clk``, while vtune falls to the bottom of the window.
     - A reference watchdog clocked by ``div_out`` clears ``locked``, sets a sticky status bit and
       holds the filter at the search voltage.
     - Not built yet (``review_r23`` on the pending list).
   * - R24
     - major
     - One error sample in LOCKED restarts the search, ``clk_out`` then sweeps the bands with only
       ``locked`` low, and the first count after a restart comes before C2 has left the old lock
       voltage.
     - A clock-valid output and an output gate, a programmable count of error samples, and the cold
       start's settling wait before the first count after a restart.
     - Not built yet (``review_r24`` on the pending list).
   * - R25
     - major
     - After reset (every enable low, hold high) ``brusk_pll`` drew 0.943 mA at tt, mostly the search
       divider, whose header was on whenever hold was high, and the bank's drain dividers.
     - The search divider runs only while hold and ``en_bias`` are both high, the bank's supply is
       switched by ``en_vco`` outside the drawn bank, the mid-supply divider and the buffer's duty
       sense switch off with their enables, the divide-by-2 has a supply of its own that ``en_vco``
       switches and clamps, the disabled detector holds its clocks high, and C2's precharge was made faster so that it settles
       within the sequencer's waits from ``en_bias``.
     - The power_down bench (operating point of ``brusk_pll`` at the reset values of the logic) at
       five corners, with the row ``power_down`` at tt, and the search bench's
       ``precharge_margin_us`` with the row ``precharge_margin`` at five corners. In the CI run of commit 6922a2e
       the power-down current is 0.018 uA at tt and the least precharge margin 0.315 us at ss_hot.
   * - R26
     - major
     - The tank is fed from vdd, so the supply pushes the oscillator by -271 to -383 MHz/V at the lock
       point, and the jitter and spur rows leave out the supply, the output buffer and the detector.
     - Pushing cut tenfold by a feed that does not follow vdd or a regulated oscillator supply, and
       the jitter and spur estimates take in every path to the ADC.
     - Partly covered. The pump bench's supply tone run (1 mV of 100 MHz through 1 nH and 0.5 ohm into
       ``brusk_decap``) gives ``supply_spur_dbc`` with the row ``supply_spur`` at five corners. The
       jitter estimate takes in the output buffer, the detector's timing noise and 100 nV/√Hz of
       supply noise through the pushing that the model bench measures, and the feed's noise through
       the oscillator's sensitivity to top (Noise estimate). The tuning bench gives the row
       ``pushing`` at five corners, which is missed. A PMOS current feed, a first regulator and
       the regulator ``brusk_ldo`` with its bandgap ``brusk_vref`` were tried. The last met the
       pushing, but with it placed the loop missed its model agreement at fs_hot, so it is built
       with its own benches and not placed (Design failures). Until it is met the row ``jitter``
       takes every source but the supply, and ``jitter_with_supply_ps`` gives the total with it
       (``review_r26`` and ``pushing`` on the pending list).
   * - R27
     - minor
     - The crossings were last run with the schematic bank and an older tank capacitor, so the
       pending row on the oscillator stopping at ss_cold described another design.
     - The crossings' configuration takes the drawn bank, the crossings are run again, and ss at
       -40 C is held in CI by rows of the vco and startup benches at ss_hot with the temperature set
       to -40 C.
     - ``make crossings`` on the drawn bank (``doc/crossings.rst``), and the rows
       ``bands_overlap_cold`` and ``startup_amplitude_cold``. On the drawn bank the oscillator runs in every band at ss_cold,
       and the band rows are met there (least overlap 80.83 %, start 291 ns after en_vco).
       There the buffer's pair took the tank's 0.66 V common mode and its duty loop broke into a
       limit cycle. The pair is now ac-coupled and biased at 0.6 vdd, held by
       ``duty_cycle_each_cold`` and ``chain_count_cold``.
   * - R28
     - major
     - The divide-by-3 and the detector were dynamic logic whose floating nodes were kicked 0.1 to
       0.3 V past the rails, up to 2.216 V against the 1.98 V rating.
     - Static CMOS flip-flops in the divide-by-3, the divide-by-4 and the detector. The TSPC
       divide-by-2 alone stays dynamic.
     - The divider bench prints ``stress_div2_v``, ``stress_div3_v`` and ``stress_div4_v``, and the
       pump bench ``stress_pfd_v``, against the rows ``divider_stress`` and ``detector_stress`` at
       five corners. In the CI run of commit 6922a2e the divide-by-4 and
       the detector hold 1.98 V (detector 1.976 V at ff_cold), while the divide-by-2 reaches 1.987 to
       2.191 V and the divide-by-3 2.065 V at ff_cold and 2.043 V at fs_hot. ``divider_stress`` is on
       the pending list with its attempts (``doc/design_failures.rst``).
   * - R29
     - major
     - A planted fault reruns its row at every corner on a share of the cores, and C2 at a tenth
       reran the model bench for 30 of CI's 78 minutes.
     - Each fault is aimed at the shortest bench whose row it fails. C2 at a tenth fails the filter
       bench's phase margin at the design gain, and the band sweep is a bench of its own (vco), apart
       from the tuning step (tuning), so the varactor fault reruns only the sweep.
     - The row ``filter_phase_margin`` and CI's fault stage, whose time the README records with every
       stage's and bench's. In the CI runs of a3e8334 and c23e480 the fault stage took 793 s and
       712 s with the three faults caught, under the 15-minute aim. The whole runs took 5724 s and
       5231 s, over the 75-minute aim, and neither was made on a quiet machine, so the whole-run
       aim is not yet shown.
   * - R30
     - major
     - The closed loop had run only at tt, ss_hot and ff_cold. At sf_cold the transient's initial
       operating point with the deck's initial conditions failed every stepping method.
     - The whole deck starts from a state that converges at every corner: its own
       operating point with no initial conditions, the filter's presets, the buffer's duty
       integrator and a damping across the tank held by 1 S and released by 5.5 ns, then a 100 ps
       current kick on the tank, and a 1e12 ohm shunt on every node for the dynamic nodes.
     - The loop bench run once at sf_cold and fs_hot. With the new start on the blocks as they stood before the
       static dividers and the power-down switches, the loop locked at sf_cold (residual 10.64 ps,
       agreement 12.27 %) and fs_hot (5.24 ps, 3.89 %). On the blocks of commit 6922a2e the loop locked at fs_hot
       (residual 1.05 ps, agreement 3.79 %, ``signoff sim``), and the same run at sf_cold stopped in
       the staircase deck's operating point, which the shunt later added to the band, push, staircase and noise decks mends. The lock rows stay at tt, ss_hot
       and ff_cold in CI.

Review of the loop at the skewed corners, and of the quadrature mode
--------------------------------------------------------------------

The design of commit 9f24fa4 was read again with its ``.ci/run`` repeated on a quiet machine, and
the loop and power-down benches were run once at the corners that CI had left out. The plan's
quadrature mode was read by hand calculation and small numerical models of two coupled tanks and
of the linear loop. R34 to R37 belong to the quadrature mode, which is not built yet, and each
stands on the pending list as ``review_r34`` to ``review_r37``. The gap that R38 found at ss_hot
is measured but its cause is not found, and it stands there as ``review_r38``.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 25 32

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R31
     - major
     - At sf_cold the closed loop settled 25.0 ps off (residual 25.27 ps against the lock rows'
       20 ps) and the model 22 ps apart from it (agreement 25.26 %), while the pump bench gave a
       static phase offset of -19.26 ps there and -6.66 to +3.19 ps at the other corners. CI ran
       the loop at tt, ss_hot and ff_cold only.
     - The detector's output drives are sized so that each pair of pump switches crosses where
       both of its switches conduct, and gate loads on the reference's path, whose delay grows at sf
       and shrinks at fs, centre the balance. The pump bench drives the detector's div input from the
       running divider chain. The event model takes the detector and pump as their measured charge
       a cycle against the input skew, offset included.
     - The rows ``lock_skewed`` and ``model_agreement_skewed`` at sf_cold and fs_hot, with
       ``lock`` and ``model_agreement`` at the other three corners, so CI runs the loop at five
       corners, and the row ``static_phase_offset`` on the pump bench at five corners. In the CI run
       of commit 62ced39 the loop's residual is 0.66 to 18.85 ps (3.52 ps at sf_cold), the agreement
       1.10 to 9.48 %, and the pump bench's offset -3.25 to +3.62 ps.
   * - R32
     - minor
     - The stage and bench times in the README came from runs that shared the machine with other
       simulations, three to five times longer than a quiet run of the same commit.
     - Stage and bench times are taken from a ``.ci/run`` with nothing else running.
     - The README's run-time table, from such a run (the CI run of commit 62ced39, with nothing else running).
   * - R33
     - minor
     - With every logic input at its reset value ``brusk_pll`` drew 10.154 uA at fs_hot, where the
       wide headers of the search divider, the bank and the divide-by-2 leak at 125 C, and the
       power-down bench ran at tt alone.
     - The divide-by-2's header is 100 um at l = 0.25, which cut its off leakage at fs_hot from
       2.29 uA to 1.5 nA. The search divider's and the bank's headers leaked 2 nA between them. What
       is left at fs_hot flows mostly through the pump's low-threshold up switch, which hold ties to
       the search divider's lower leg, and through the minimum-length logic.
     - The row ``power_down_corners`` (at most 10 uA at five corners). In the CI run of commit 62ced39 the power-down current is 0.012 uA at tt and at most 7.898 uA (fs_hot) over five corners.
   * - R34
     - blocker
     - In quadrature mode both tanks' varactors load one vtune, which gives 1.71 dB of peaking at
       ss_hot with the single mode's filter, and an idle Q tank near vdd still loads vtune in
       single mode.
     - The filter sized for both modes, the idle Q tank held at a defined common mode, and
       bandwidth and peaking rows in quadrature mode.
     - Not built yet (``review_r34`` on the pending list).
   * - R35
     - major
     - The quadrature benches as first planned add 7000 to 8500 s of processor time to a spec stage
       of 8900 s.
     - One forced wrong-rotation start a corner, the band sweeps of both tanks in one ngspice
       process, and the quadrature benches within 4000 s together.
     - Not built yet (``review_r35`` on the pending list).
   * - R36
     - major
     - Coil mismatch of 0.2 % and the spread of two buffers' duty add up to about 3 degrees of
       quadrature error against the 2 degree row.
     - The error taken between rising edges, a shared duty reference for the two buffers, coupling
       of at least 0.9 and the coil's mismatch in the mismatch run.
     - Not built yet (``review_r36`` on the pending list).
   * - R37
     - major
     - With coupling of zero phase both rotations are stable, and a start in the wrong one swaps I
       and Q and searches bands about 110 MHz off.
     - A coupling phase of fixed sign, a forced wrong-rotation start at every corner, and a rotation
       detector read before the search.
     - Not built yet (``review_r37`` on the pending list).
   * - R38
     - major
     - The pump bench's static phase offset did not predict the loop's settled offset (-3.36 against
       +10.25 ps at ss_hot), and its spread over the corners was wider than the lock window.
     - The pump bench drives the detector's div input from the running divider chain and sets
       the skew on the reference, the row ``static_phase_offset`` holds its offset within 5 ps, and
       the loop bench prints its settled offset with the R1·C2 tail removed
       (``settled_offset_ps``), which the README sets beside it.
     - ``static_phase_offset`` at five corners and the loop's ``settled_offset_ps``. In the CI
       run of commit 62ced39 the loop settles 1.5 to 3.6 ps below the bench at tt, sf_cold and fs_hot and 5.4 ps below it at ff_cold. At
       ss_hot the loop settles at +18.49 ps against +0.54 ps, from a steady charge of about
       2.5 fC a cycle that leaves vtune's network in the loop alone. Its path is not found, and it
       stands on the pending list as ``review_r38``.
