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
sign-off does. Every figure below comes from that command at commit a326941, except the divider's.
The divider bench was run again at commit 6922a2e, once its deck had a start that converges at
every corner and its judgement began after the output buffer's start (``signoff sim
signoff/crossings/crossings.toml divider --corner ss_cold,ff_hot_low,ss_hot_fast_passives,ff_cold_slow_passives
--samples 0 -j 1 --out build/crossings_divider2``). The machine was shared with other simulations
while these ran.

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
     - 2.1027, met
     - 2.1607, met
     - 2.1939, met
     - 2.0071, met
   * - ``bands_high`` (``vco.f_high_ghz``, GHz)
     - at least 2.46
     - 2.8166, met
     - 2.9155, met
     - 2.9339, met
     - 2.7585, met
   * - ``bands_overlap`` (``vco.overlap_min_pct``, %)
     - at least 30
     - 80.83, met
     - 93.83, met
     - 93.05, met
     - 89.19, met
   * - ``startup_bias`` (``startup.bias_settle_us``, us)
     - at most 1
     - 0.219, met
     - 0.155, met
     - 0.145, met
     - 0.232, met
   * - ``startup_amplitude`` (``startup.amplitude_v``, V)
     - at least 1
     - 1.24, met
     - 1.428, met
     - 1.387, met
     - 1.52, met
   * - ``duty_cycle_corners`` (``outbuf.duty_pct``, %)
     - 47 to 53
     - 50.591, met
     - 49.734, met
     - 49.76, met
     - 50.027, met
   * - ``ref_spur`` (``pump.spur_dbc``, dBc)
     - at most -42
     - not measured
     - -104.10, met
     - not measured
     - not measured
   * - ``divider_top`` (``divider.divider_top_ghz``, GHz)
     - at least 3.19
     - 2.6473 or more, missed
     - 6.1062, met
     - 5.0701, met
     - 6.3869 or more, met
   * - ``divider_stress`` (``divider.divider_stress_v``, V)
     - at most 1.98
     - 2.0858, missed
     - 1.9852, missed
     - 2.0124, missed
     - 2.1971, missed
   * - ``detector_stress`` (``pump.stress_pfd_v``, V)
     - at most 1.98
     - not measured
     - 1.7903, met
     - not measured
     - not measured

Other figures of the same runs:

.. list-table::
   :header-rows: 1

   * - figure (bench)
     - ss_cold
     - ff_hot_low
     - ss_hot_fast_passives
     - ff_cold_slow_passives
   * - oscillator start after en_vco (startup, ns)
     - 291.26
     - 22.48
     - 25.23
     - 21.21
   * - largest bank switch voltage after en_vco, bit 4 (startup, V)
     - 1.733
     - 1.738
     - 1.738
     - 1.931
   * - tank amplitude driving the buffer (outbuf, V)
     - 1.0
     - 1.2
     - 1.2
     - 1.2
   * - buffer power (outbuf, mW)
     - 3.385
     - 4.521
     - 4.355
     - 4.513
   * - static phase offset (pump, ps)
     - not measured
     - 0.43
     - not measured
     - not measured
   * - divider chain delay (divider, ps)
     - 1795.2
     - 959.8
     - 1425.1
     - 961.85
   * - largest voltage in the divide-by-2, divide-by-3 and divide-by-4 (divider, V)
     - 2.086, 1.898, 1.772
     - 1.985, 1.845, 1.766
     - 2.012, 1.852, 1.769
     - 2.197, 2.063, 1.946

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
     - 222
     - 257
     - 174
     - 218
   * - startup
     - 395
     - 438
     - 347
     - 361
   * - pump
     - stopped
     - 179.5
     - stopped
     - stopped
   * - outbuf
     - 79.5
     - 73.8
     - 76.3
     - 80.1
   * - divider
     - 114.1
     - 104.2
     - 82.5
     - 89.3

Findings
--------

The oscillator at ss_cold
~~~~~~~~~~~~~~~~~~~~~~~~~

With the drawn bank and the current tank, the oscillator runs in every band at ss_cold and the band
rows are met there (least overlap 80.83 %, pair 23). The earlier finding that the oscillator stopped
when bit 3 of the bank turned on described the schematic bank and the older tank capacitor, and it
no longer holds. The oscillator still takes 291 ns to start after en_vco at ss_cold, against about
22 ns at the other crossings, within the sequencer's 0.5 us wait. The same corner is held in CI by
the rows ``bands_overlap_cold`` and ``startup_amplitude_cold``, which run the vco and startup
benches at ss_hot with the temperature set to -40 C.

The pump bench stops at three crossings
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The pump bench gave no figure at three of the four crossings. At ss_hot_fast_passives and
ff_cold_slow_passives its own band search, which runs the oscillator at a few codes and corrects a
bank law from them, did not settle on one code within its three runs. At ss_cold the skew run found
no edge of the divide-by-4 within half a reference period of the reference edge at 10.1 ns, so the
divide-by-4 that now drives the detector in this bench had not started by then. These are stops of
the bench rather than measured failures of the blocks. They stand on the pending list as
``crossing_pump_bench_stops``.

The divider at ss_cold
~~~~~~~~~~~~~~~~~~~~~~

At ss_cold the output buffer, driven at the 1.0 V of tank swing that the startup bench's amplitude
gives there, stops following the tank above 2.65 GHz, and no divider stage miscounts before that.
The bench therefore gives 2.6473 GHz as a lower bound, below the row's 3.19 GHz. The highest band
reaches 2.8166 GHz at ss_cold, so the search's counts of the top codes would come from a buffer that
misses edges at this corner. The closed loop and the search were not run here to show it. The chain
delay also grows to 1.8 ns. This stands on the pending list as ``crossing_divider_top_ss_cold``.

Device voltage
~~~~~~~~~~~~~~

The bank switches hold the 1.98 V rating at every crossing (1.931 V at ff_cold_slow_passives), and
the detector holds it where the pump bench ran. The divide-by-2 and the divide-by-3 exceed it as
they do at the sign-off corners (row ``divider_stress``, on the pending list with its attempts).
