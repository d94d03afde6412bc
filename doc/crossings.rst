Corner crossings
================

The five sign-off corners pair slow transistors with heat and fast transistors with cold, and move
the passives with the transistors. The specification's ranges allow other pairings as well, so
each block's shortest bench was run once more at the four corners below. These runs are not part of
CI and never count as a sign-off. Their rows and limits are copied unchanged from the locked limits
and the project's own rows. Every figure on this page comes from the transistor schematics, not
from an extracted layout. They were run before the bank was drawn, with the schematic bank and the
core's tank capacitor at 14.3 um, and have not been run again with the extracted bank.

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
every configuration at the top of that folder. Every figure below comes from that command at commit
ccdcda0, except the output buffer's. That bench held its tank amplitude in a table of the five
sign-off corners and stopped at every crossing with "no tank amplitude for corner". The table was
given 80 % of the amplitude that the startup bench measured at each crossing, rounded to 0.1 V as
for the other corners, and the buffer was run again with ``signoff sim
signoff/crossings/crossings.toml outbuf --corner ss_cold,ff_hot_low,ss_hot_fast_passives,ff_cold_slow_passives
--samples 0 -j 1 --out build/crossings_outbuf`` at commit b42889d. The machine was shared with
other simulations (load average 7 to 9 on 8 cores) while these ran.

The following were not run at the crossings: the mismatch rows (``ref_spur_mismatch`` and
``duty_cycle``), the closed loop, the model bench and its loop rows, the drift bench and the logic
benches.

Results
-------

A row is met where the figure lies inside its limit. At ss_cold the vco bench stopped, so its four
rows have no figure there (see below). Every other row is met at every crossing.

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
     - not measured
     - 2.25154, met
     - 2.27663, met
     - 2.03126, met
   * - ``bands_high`` (``vco.f_high_ghz``, GHz)
     - at least 2.46
     - not measured
     - 2.92118, met
     - 2.92998, met
     - 2.70546, met
   * - ``bands_overlap`` (``vco.overlap_min_pct``, %)
     - at least 30
     - not measured
     - 86.44, met
     - 84.57, met
     - 77.87, met
   * - ``tuning_flatness`` (``vco.tuning_flatness_pct``, %)
     - at most 10
     - not measured
     - 0.04, met
     - 0.01, met
     - 0.55, met
   * - ``ref_spur`` (``pump.spur_dbc``, dBc)
     - at most -42
     - -93.42, met
     - -92.38, met
     - -94.46, met
     - -91.67, met
   * - ``duty_cycle_corners`` (``outbuf.duty_pct``, %)
     - 47 to 53
     - 50.608, met
     - 49.782, met
     - 49.817, met
     - 50.047, met
   * - ``divider_top`` (``divider.divider_top_ghz``, GHz)
     - at least 3.19
     - 5.0783, met
     - 6.3668, met
     - 5.5838, met
     - 6.3666, met
   * - ``startup_bias`` (``startup.bias_settle_us``, us)
     - at most 1.0
     - 0.204, met
     - 0.091, met
     - 0.107, met
     - 0.157, met
   * - ``startup_amplitude`` (``startup.amplitude_v``, V)
     - at least 1.0
     - 1.297, met
     - 1.475, met
     - 1.441, met
     - 1.561, met

At ff_hot_low and ff_cold_slow_passives no divider stage miscounted to the end of the clock sweep,
so the top frequency there is a lower bound.

The other figures that the benches print are given below for the same runs.

.. list-table::
   :header-rows: 1

   * - figure
     - ss_cold
     - ff_hot_low
     - ss_hot_fast_passives
     - ff_cold_slow_passives
   * - band kept by the search (vco)
     - none
     - 23
     - 24
     - 10
   * - lock point (vco, V)
     - none
     - 0.5395
     - 0.4888
     - 0.5791
   * - Kvco at the lock point (vco, MHz/V)
     - none
     - 211.87
     - 213.84
     - 193.73
   * - Kvco at the search voltage, least and largest over the codes (vco, MHz/V)
     - none
     - 193.48, 337.31
     - 190.48, 331.04
     - 121.93, 254.47
   * - free-running drift, 70 to 150 ns after start (vco, MHz/us)
     - none
     - -0.955
     - -0.568
     - 18.484
   * - free-running drift, 331 to 351 ns after start (vco, MHz/us)
     - none
     - -0.643
     - -0.257
     - 0.022
   * - supply pushing at the lock point (vco, MHz/V)
     - none
     - -192.45
     - -202.62
     - -259.19
   * - varactor gate against source and drain, and against bulk (vco, V)
     - none
     - 1.216, 1.579
     - 1.195, 1.564
     - 1.268, 1.656
   * - bank switch drain against gate, and against bulk (vco, V)
     - none
     - 1.468, 1.473
     - 1.433, 1.443
     - 1.645, 1.675
   * - band, Kvco at the lock point (pump, MHz/V)
     - 13, 185.43
     - 23, 225.56
     - 25, 214.04
     - 10, 207.80
   * - Icp at the lock point (pump, uA)
     - 125.77
     - 154.74
     - 156.69
     - 139.18
   * - worst Icp mismatch over vtune, at 0.30 V (pump, %)
     - -3.37
     - -2.77
     - -3.09
     - -2.64
   * - static phase offset (pump, ps)
     - -12.84
     - 7.84
     - -1.19
     - 2.61
   * - vtune ripple (pump, uV)
     - 23.003
     - 21.313
     - 17.685
     - 25.111
   * - detector reset width (pump, ps)
     - 284.4
     - 225.5
     - 291.9
     - 180.5
   * - largest detector device voltage (pump, V)
     - 1.880
     - 1.807
     - 1.827
     - 2.004
   * - tank amplitude driving the buffer (outbuf, V)
     - 1.0
     - 1.2
     - 1.2
     - 1.2
   * - duty change after settling, buffer power (outbuf, %, mW)
     - 0.697, 3.385
     - -0.023, 4.522
     - 0.093, 4.356
     - -0.038, 4.513
   * - divider chain delay (divider, ps)
     - 576.08
     - 420.12
     - 597.21
     - 339.51
   * - largest divider device voltage (divider, V)
     - 1.9981
     - 1.9971
     - 1.9945
     - 2.2157
   * - oscillator start after en_vco (startup, ns)
     - 150.14
     - 21.03
     - 24.11
     - 22.09
   * - pump reference current at en_vco (startup, uA)
     - 129.91
     - 155.26
     - 156.53
     - 141.40
   * - largest bank switch voltage after en_vco, bit 4 (startup, V)
     - 1.970
     - 2.130
     - 2.097
     - 2.395

Processor time
--------------

The vco, pump, outbuf and divider benches print their own processor time (``cpu_s``). The startup
bench prints none, so its figure is the ngspice process time read every 2 s while it ran. The vco
bench at ss_cold stopped after its sweep, which ran for 148 s on its own core.

.. list-table::
   :header-rows: 1

   * - bench (s)
     - ss_cold
     - ff_hot_low
     - ss_hot_fast_passives
     - ff_cold_slow_passives
   * - vco
     - about 148
     - 277
     - 264
     - 284
   * - pump
     - 116.0
     - 89.9
     - 104.4
     - 126.0
   * - outbuf
     - 62.1
     - 62.8
     - 52.5
     - 62.1
   * - divider
     - 61.2
     - 54.5
     - 60.9
     - 65.7
   * - startup
     - about 491
     - about 464
     - about 524
     - about 541

The whole ``make crossings`` took 3754 s of processor time (user and system, every child) and
32 minutes on two cores.

Findings
--------

Oscillator stops at ss_cold
~~~~~~~~~~~~~~~~~~~~~~~~~~~

At ss_cold the running oscillator stops when bit 3 of the bank turns on. The vco bench's sweep ran
codes 16, 17, 19, 18, 22, 23, 21 and 20 at 1.15 to 1.31 V peak differential. When the sweep turned
bit 3 on (code 20 to 28), the tank fell from 1.20 V to 0.007 V within 16 ns. It never restarted in
any later code, since kick is released at 4 ns, and the bench stopped on "code 28 at vtune 0.300 V:
tank amplitude 0.007 V, no oscillation". No band, overlap or flatness figure was measured at this
corner.

Three shorter runs of the same sweep deck at ss_cold with other code orders, not part of any bench,
show that the bands themselves hold oscillation and that turning bit 3 on kills it:

* Started in code 28 with kick, codes 28, 30 and 31 ran at 1.07 to 1.19 V.
* Started in code 16, the first step of the sequencer's search at this corner (code 16 to 8, bit 4
  off and bit 3 on) took the tank from 1.30 V to 0.034 V within 24 ns.
* Started in code 0 with kick, turning bit 4 on (code 0 to 16) left the tank at 1.22 to 1.27 V, and
  then turning bit 3 on (code 16 to 24) left 0.005 V.

Band 16 runs below 2.4 GHz at ss_cold (about 2.31 to 2.37 GHz), so the search must take that step and
would lose the oscillator on its first decision, as the blocks stand. The closed loop was not run at
this corner to show it. The startup bench holds band 16, and the pump bench's code order (8 and 24,
then 12, 14 and 13) never turns bit 3 on, so neither is affected. The oscillator start after en_vco
also grows to 150 ns at ss_cold, against 42 ns at sf_cold. No circuit was changed here, and the
failure is listed in the pending list as ``crossing_ss_cold_vco_stops``.

Device voltage
~~~~~~~~~~~~~~

Several stress figures exceed the 1.98 V rating of the 1.8 V devices at the crossings. These are the
overstress faults already listed for ff_cold, which also reach the crossings:

* divider 1.9981 V (ss_cold), 1.9971 V (ff_hot_low), 1.9945 V (ss_hot_fast_passives) and 2.2157 V
  (ff_cold_slow_passives)
* detector 2.004 V (ff_cold_slow_passives)
* bank switch bit 4 after en_vco 2.130 V (ff_hot_low), 2.097 V (ss_hot_fast_passives) and 2.395 V
  (ff_cold_slow_passives), the last above the 2.34 V listed for ff_cold

The divider and detector figures are listed as ``crossing_device_stress``. They are not rows of the
specification. The bank figures are mended by the clamps on the on drains of the bank
(``doc/design_failures.rst``, "Bank switch overstress during start-up"): the startup bench at the
three crossings again, with the clamps, gave 1.942 V (ff_cold_slow_passives), 1.744 V (ff_hot_low)
and 1.743 V (ss_hot_fast_passives) (``signoff sim signoff/crossings/crossings.toml startup``, schematic,
commit 3af2955 with the clamps merged). The vco and startup benches of the crossings configuration
now also carry brusk_lpf, whose search voltage they read; the earlier runs above predate that.

Drift at ff_cold_slow_passives
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The free-running drift 70 to 150 ns after start is 18.5 MHz/us at ff_cold_slow_passives, against
-1.7 to 4.9 MHz/us at the sign-off corners. By 331 to 351 ns it has fallen to 0.022 MHz/us, and the
flatness row is met. No row bounds this drift.
