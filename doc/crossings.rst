Corner crossings
================

The five sign-off corners pair slow transistors with heat and fast transistors with cold, and move
the passives with the transistors. The specification's ranges allow other pairings as well, so
each block's shortest bench was run once more at the four corners below. These runs are not part of
CI and never count as a sign-off. Their rows and limits are copied unchanged from the locked limits
and the project's own rows. Every figure on this page comes from the transistor schematics of every
block with the drawn bank's extracted layout (capacitance only) in its place, as in the sign-off.

.. list-table::
   :header-rows: 1

   * - corner
     - process
     - temperature (C)
     - vdd (V)
     - resistors and capacitors
     - coil Q
     - coil inductance
   * - ss_cold
     - ss
     - -40
     - 1.71
     - high
     - 10
     - +3 %
   * - ff_hot_low
     - ff
     - 125
     - 1.71
     - low
     - 12
     - -3 %
   * - ss_hot_fast_passives
     - ss
     - 125
     - 1.71
     - low
     - 12
     - -3 %
   * - ff_cold_slow_passives
     - ff
     - -40
     - 1.89
     - high
     - 10
     - +3 %

Running
-------

``make crossings`` runs ``signoff sim signoff/crossings/crossings.toml vco startup pump outbuf
divider --corner ss_cold,ff_hot_low,ss_hot_fast_passives,ff_cold_slow_passives --samples 0 -j 2
--out build/crossings``. The configuration sits in a subfolder of ``signoff/`` because CI runs
every configuration at the top of that folder, and it takes the drawn bank's layout exactly as the
sign-off does. Every figure below comes from that command with ``-j 8`` at commit ffbef15, with
nothing else running on the machine.

The following were not run at the crossings: the mismatch rows (``ref_spur_mismatch`` and
``duty_cycle``), the tuning bench and its row ``tuning_flatness``, the closed loop, the model bench
and its loop rows, the drift, filter, search and power-down benches and the logic benches.

Results
-------

A row is met where the figure lies inside its limit.

.. list-table::
   :header-rows: 1

   * - row (bench figure)
     - limit
     - ss_cold
     - ff_hot_low
     - ss_hot_fast_passives
     - ff_cold_slow_passives
   * - ``bands_low`` (``vco.f_low_ghz``, GHz)
     - at most 2.34
     - 2.1029, met
     - 2.1606, met
     - 2.1938, met
     - 2.0072, met
   * - ``bands_high`` (``vco.f_high_ghz``, GHz)
     - at least 2.46
     - 2.8164, met
     - 2.9155, met
     - 2.9338, met
     - 2.7584, met
   * - ``bands_overlap`` (``vco.overlap_min_pct``, %)
     - at least 30
     - 80.87, met
     - 93.82, met
     - 93.04, met
     - 89.18, met
   * - ``startup_bias`` (``startup.bias_settle_us``, us)
     - at most 1
     - 0.219, met
     - 0.155, met
     - 0.145, met
     - 0.232, met
   * - ``startup_amplitude`` (``startup.amplitude_v``, V)
     - at least 1
     - 1.239, met
     - 1.427, met
     - 1.385, met
     - 1.519, met
   * - ``duty_cycle_corners`` (``outbuf.duty_pct``, %)
     - 47 to 53
     - 50.048, met
     - 49.809, met
     - 49.765, met
     - 50.029, met
   * - ``duty_cycle_each`` (``outbuf.duty_worst_pct``, %)
     - 47 to 53
     - 50.31, met
     - 50.219, met
     - 49.686, met
     - 50.221, met
   * - ``chain_count`` (``outbuf.count_errors``)
     - at most 0
     - 0, met
     - 0, met
     - 0, met
     - 0, met
   * - ``ref_spur`` (``pump.spur_dbc``, dBc)
     - at most -42
     - -96.97, met
     - -99.44, met
     - not measured
     - not measured
   * - ``divider_top`` (``divider.divider_top_ghz``, GHz)
     - at least 3.19
     - 2.9743, missed
     - 6.1062, met
     - 5.0701, met
     - 6.3609, met
   * - ``divider_stress`` (``divider.divider_stress_v``, V)
     - at most 1.98
     - 2.0894, missed
     - 1.9853, missed
     - 2.0116, missed
     - 2.1971, missed
   * - ``detector_stress`` (``pump.stress_pfd_v``, V)
     - at most 1.98
     - 1.8023, met
     - 1.7847, met
     - not measured
     - not measured
   * - ``static_phase_offset`` (``pump.static_phase_offset_ps``, ps)
     - -5 to 5
     - -9.47, missed
     - -3.69, met
     - not measured
     - not measured
   * - ``supply_spur`` (``pump.supply_spur_dbc``, dBc)
     - at most -42
     - -52.89, met
     - -59.03, met
     - not measured
     - not measured

The last three rows are judged by hand from the pump bench's figures, as the crossings'
configuration carries only ``ref_spur`` of that bench's rows.

Other figures of the same runs:

.. list-table::
   :header-rows: 1

   * - figure (bench)
     - ss_cold
     - ff_hot_low
     - ss_hot_fast_passives
     - ff_cold_slow_passives
   * - oscillator start after en_vco (startup, ns)
     - 342.94
     - 22.47
     - 25.23
     - 21.13
   * - largest bank switch voltage after en_vco, bit 4 (startup, V)
     - 1.733
     - 1.738
     - 1.738
     - 1.931
   * - tank drive of the buffer, peak differential and common mode (outbuf, V)
     - 1.0 about 0.660
     - 1.2 about 0.791
     - 1.2 about 0.776
     - 1.2 about 0.749
   * - single clk_out cycles from 50 ns (outbuf, %)
     - 49.95 to 50.31
     - 49.781 to 50.219
     - 49.686 to 49.769
     - 50.02 to 50.221
   * - buffer power (outbuf, mW)
     - 3.456
     - 4.635
     - 4.58
     - 4.53
   * - band, tank amplitude and common mode near 2.4 GHz (pump, V)
     - 15, 1.232, 0.660
     - 20, 1.389, 0.791
     - not measured
     - not measured
   * - divider chain delay (divider, ps)
     - 1797.5
     - 959.76
     - 1425.1
     - 961.91
   * - largest voltage in the divide-by-2, divide-by-3 and divide-by-4 (divider, V)
     - 2.089, 1.898, 1.772
     - 1.985, 1.845, 1.766
     - 2.012, 1.852, 1.769
     - 2.197, 2.063, 1.947

Processor time
--------------

Each bench prints its own processor time (``cpu_s``).

.. list-table::
   :header-rows: 1

   * - bench (s)
     - ss_cold
     - ff_hot_low
     - ss_hot_fast_passives
     - ff_cold_slow_passives
   * - vco
     - 79
     - 79
     - 78
     - 86
   * - startup
     - 131
     - 146
     - 146
     - 151
   * - pump
     - 145.4
     - 148.1
     - stopped
     - stopped
   * - outbuf
     - 60
     - 59.8
     - 60.6
     - 63
   * - divider
     - 36.8
     - 38.9
     - 42.9
     - 48

Findings
--------

The oscillator at ss_cold
~~~~~~~~~~~~~~~~~~~~~~~~~

With the drawn bank and the current tank, the oscillator runs in every band at ss_cold and the band
rows are met there (least overlap 80.87 %, pair 23). The oscillator takes 343 ns to start after
en_vco at ss_cold, against about 22 ns at the other crossings, within the sequencer's 0.5 us wait.
The same corner is held in CI by the rows ``bands_overlap_cold`` and ``startup_amplitude_cold``,
which run the vco and startup benches at ss_hot with the temperature set to -40 C.

The output buffer and the divider at ss_cold
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At ss_cold the tank sits at a common mode of 0.66 V with 1.23 V of swing near 2.4 GHz. The buffer's
input pair is ac-coupled and biased at 0.6 vdd of its own, so that level does not reach it. Driven
at 1.0 V about 0.66 V, every clk_out cycle lies within 49.95 to 50.31 % and the chain divides
exactly at 2.4 GHz. The rows ``duty_cycle_each_cold`` and ``chain_count_cold`` hold this in CI.

In the divider bench's sweep the divide-by-2 first miscounts at 2.9743 GHz, above the 2.8164 GHz of
the highest band at ss_cold, so the search's counts hold over every band there, but below the
3.19 GHz (1.2 times the highest band at tt) that the row ``divider_top`` asks. The chain delay grows
to 1.8 ns. This stands on the pending list as ``crossing_divider_top_ss_cold``.

The pump bench
~~~~~~~~~~~~~~

At ss_cold and ff_hot_low the pump bench runs to the end. At ss_cold the detector and pump balance at
a skew of -9.47 ps, outside the ±5 ps that ``static_phase_offset`` asks at the sign-off corners.
The closed loop was not run at the crossings, so its settled offset there is not known. This stands
on the pending list as ``crossing_static_phase_offset_ss_cold``.

At ss_hot_fast_passives and ff_cold_slow_passives the bench gave no figure. Its own band search,
which runs the oscillator at a few codes and corrects a bank law from them, did not settle on one
code within its three runs. The last 10 ns of its three band runs gave 2.3957, 2.4103 and
2.3957 GHz at ss_hot_fast_passives, and 2.3985, 2.4146 and 2.3985 GHz at ff_cold_slow_passives.
These are stops of the bench rather than measured failures of the blocks. They stand on the
pending list as ``crossing_pump_bench_stops``.

Device voltage
~~~~~~~~~~~~~~

The bank switches hold the 1.98 V rating at every crossing (1.931 V at ff_cold_slow_passives), and
the detector holds it where the pump bench ran. The divide-by-2 and the divide-by-3 exceed it as
they do at the sign-off corners (row ``divider_stress``, on the pending list with its attempts).
