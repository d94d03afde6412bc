Loop model
==========

The loop model is a linear model of the locked loop, built at each corner from block parameters
measured on the transistor schematics. The model bench (``benches/model.py``, bench ``model`` in
``signoff/brusk.toml``) measures the blocks through the corner's kit header and netlist, writes the
parameters to ``parameters.json`` in its run folder, and computes the closed-loop bandwidth and
peaking. The event model reads the same file.

Measurements
------------

The band is chosen by the sequencer's search on the oscillator bench's band sweep, with vtune at
the filter's own search voltage measured at the corner. The kept band is then run once more with the oscillator fed through the loop filter,
whose pump node climbs a staircase of five levels 50 mV apart about the search voltage. The first
level is held for 150 ns so that the oscillator settles, and each later level for 30 ns. The
frequency and the mean vtune of each level are taken 5 to 25 ns after its step, and the load on
vtune from the charge that flows into it across the step. Gains are chords between adjacent levels
and are interpolated at their midpoints.

The search is meant to keep a band within 0.6 of a band step of 2.4 GHz. The band step is the mean
frequency difference between the kept band and its neighbours at the search voltage. The two ends
of the lock range are where the kept band reaches 2.4 GHz when it sits 0.6 step below or above the
target, clipped to the vtune window of 0.3 to 1.1 V. The gain, the pump current and the vtune load
are taken at the lock point and at both ends.

The filter's transimpedance from the pump node to vtune is an .ac sweep of ``brusk_lpf`` from
1 kHz to 1 GHz, with hold low and the measured varactor load on vtune as an ideal capacitor. The
pump node is held at the lock point through a 100 kH feed, so the off hold gates see the voltages
they see in lock. The loop uses the sweep itself. The five filter values are fitted to the pump
node's impedance and the transimpedance together from 30 kHz up, because the transimpedance alone
leaves C1, R3 and C3 free to trade against each other. A fit that misses either impedance by more
than 2 % fails the bench. Below about 10 kHz the hold gates' leakage at 125 °C shows in the sweep,
and the bench prints it as the dc current that the pump must supply in lock to hold the lock point
(``filter_leak_na``, negative where the pump must sink it) and as a conductance at 1 kHz
(``filter_leak_ns``).

The detector and pump are run together into the filter, with vtune at the lock point and the
measured varactor load on it, at nine skews of the divider's clock against the reference. Each run
lasts two reference periods and gives the charge of the second period against the skew at the
detector's pins (t_div - t_ref at half the supply). The skews run from -60 to +200 ps, the range
that a 150 ps phase step and its undershoot cover, and lie 10 to 15 ps apart from -35 to +15 ps,
where the static offsets of the corners fall. The runs are placed from the pin skew of the
reset-width run, which has equal source edges. The bench prints the skew of zero charge
(``curve_zero_skew_ps``), the slope between the two runs either side of it (``curve_slope_ua``), that
slope over the mean pump current at the lock point, and the curve itself on a comment line. At sf_cold
the operating point of the skew deck can miss its initial condition on the filter and leave vtune
near 0.25 V, so a run whose vtune does not start within 1 mV of the value asked for is repeated 1
and then 2 mV either side, and the bench fails if none of them holds.

.. list-table:: Parameters written to ``parameters.json``
   :header-rows: 1
   :widths: 25 75

   * - Key
     - Source
   * - ``band_lock``, ``vtune_search_v``
     - band search at the search voltage, 60 ns a code
   * - ``search_f_hz``
     - frequency of every code that the search measured, at the search voltage
   * - ``tuning``
     - the kept band on the vtune staircase
   * - ``vtune_lock_v``, ``kvco_hz_per_v``
     - staircase, interpolated at 2.4 GHz
   * - ``kvco_ends_hz_per_v``
     - staircase, at the two ends of the lock range
   * - ``icp_up_a``, ``icp_dn_a``, ``icp_vtune``
     - pump operating points at the lock point and at 0.3 to 1.5 V in steps of 0.2 V
   * - ``charge_skew``
     - charge of one reference period against the pin skew (``skew_s``, ``charge_c``), detector and
       pump at the lock point (``vtune_v``)
   * - ``filter``
     - fit to the .ac sweep with the load at the lock point (``c3_f`` excludes the load)
   * - ``filter_leak_a``, ``filter_leak_s``
     - dc current that the pump must supply to hold the lock point with hold low, and the leakage
       conductance at 1 kHz
   * - ``hold_resistance_ohm``
     - operating points with hold high and 1 uA into vtune
   * - ``bias_settle_s``
     - pump reference settling within 1 % after en_bias, with the oscillator disabled

The PFD reset width, the divider delay and top frequency, and the oscillator start-up time are not
measured by this bench yet, so ``pfd_reset_s``, ``divider_delay_s``, ``divider_top_hz`` and
``vco_start_s`` are absent from the file.

Equations
---------

The open-loop gain is G(s) = Icp Kvco Z(s) / (N s), with Kvco in Hz/V, N = 24, Icp the mean of the
up and down currents and Z(s) the measured transimpedance. The closed loop is H(s) = G / (1 + G).
The bandwidth is the frequency at which \|H\| falls 3 dB below its low-frequency value, and peaking
is the largest \|H\| in dB. The fitted filter, whose values go to the event model, has the
transimpedance ::

   Z(s) = Zcp(s) / (1 + s R3 C3), Zcp(s) = 1 / (s C1 + 1 / (R1 + 1 / (s C2)) + 1 / (R3 + 1 / (s C3)))

with C3 including the varactor load. The model computes the loop at the lock point and at both ends
of the lock range. The row ``bandwidth`` takes the one of the three bandwidths with the smallest
margin as a ratio (bandwidth over 1.5 MHz, or 3 MHz over bandwidth, whichever is less), and the row
``peaking`` takes the largest peaking.

The pump gain Icp is the mean of the dc up and down currents, and not the slope of the charge
curve near its zero, which the event model uses. Between the two runs either side of its zero the
curve's slope is 185.6 uA against a dc current of 148.4 uA at tt, and 196.4 uA against 144.6 uA at
sf_cold, while from 50 to 200 ps it lies within 6 % of the dc current. With the slope near zero the
bandwidth at the lock point would be 2.76 MHz at tt and 2.36 MHz at sf_cold in place of 2.26 and
1.74 MHz, with 57.0 and 61.6 degrees of margin in place of 60.7 and 65.8 (linear model on the
parameters and transimpedance of ``signoff sim signoff/brusk.toml loop --corner sf_cold,tt`` on
commit 87a481c, schematic). At fs_hot, where the dc current gives 2.55 MHz, that gain would
probably take the bandwidth past its 3 MHz limit. The slope is measured at the lock point only, and
the change concerns the filter and the pump current as much as the model, so it is left open here.

Results
-------

These figures are from the design before the varactor was doubled and the filter scaled to the new
gain (commit 94b0357). The present design's figures at every corner are in the README, from the CI
run named there.

Every figure below is a model figure, computed from block parameters measured on the transistor
schematics (no block is drawn yet). Each corner is one run of
``signoff sim signoff/brusk.toml model --corner CORNER`` on commit 3090b9c. The rows ``bandwidth``
(1.5 to 3 MHz) and ``peaking`` (at most 1.5 dB) are met at every corner, at the lock point and at
both ends of the lock range. The processor time is that of the whole bench, ngspice included, on
one thread while the machine was shared. The band search, from the benches' frequency plan (``benches/plan.py``), takes most
of it. A second run at tt on commit 4f8bad7, through ``make gain-sweep``, gave the same figures in
286 s.

.. list-table::
   :header-rows: 1

   * - Model figure
     - tt
     - ss_hot
     - ff_cold
     - sf_cold
     - fs_hot
   * - band chosen by the search
     - 17
     - 10
     - 23
     - 19
     - 14
   * - search voltage (V)
     - 0.540
     - 0.513
     - 0.567
     - 0.513
     - 0.567
   * - band step at the search voltage (MHz)
     - 16.27
     - 19.36
     - 13.91
     - 16.76
     - 16.28
   * - lock point (V)
     - 0.547
     - 0.483
     - 0.518
     - 0.449
     - 0.572
   * - ends of the lock range (V)
     - 0.490 to 0.593
     - 0.462 to 0.568
     - 0.522 to 0.614
     - 0.458 to 0.577
     - 0.520 to 0.616
   * - Kvco at the lock point (MHz/V)
     - 188.5
     - 229.9
     - 186.9
     - 195.4
     - 203.6
   * - Kvco at the ends (MHz/V)
     - 202.4, 175.1
     - 235.4, 199.6
     - 186.4, 173.3
     - 192.1, 146.0
     - 211.6, 194.9
   * - Icp at the lock point (uA)
     - 147.9
     - 117.0
     - 184.6
     - 142.7
     - 146.6
   * - Icp up/down mismatch at the lock point (%)
     - -0.56
     - -0.98
     - -0.71
     - -0.83
     - -1.16
   * - largest mismatch over 0.3 to 1.5 V (%)
     - -3.81
     - -4.46
     - -3.47
     - -6.02
     - -192.12
   * - vtune load at the lock point (pF)
     - 1.315
     - 1.759
     - 1.300
     - 1.111
     - 1.886
   * - C1 (pF)
     - 1.011
     - 1.136
     - 0.892
     - 1.011
     - 1.011
   * - R1 (kohm)
     - 8.440
     - 10.102
     - 7.054
     - 8.206
     - 8.941
   * - C2 (pF)
     - 196.0
     - 219.5
     - 173.7
     - 196.0
     - 196.3
   * - R3 (ohm)
     - 403.8
     - 475.1
     - 342.1
     - 395.4
     - 421.8
   * - C3 without the load (pF)
     - 3.909
     - 4.377
     - 3.465
     - 3.909
     - 3.910
   * - hold resistance (kohm)
     - 9.38
     - 11.53
     - 7.69
     - 9.00
     - 10.05
   * - bias settling after en_bias (us)
     - 0.119
     - 0.138
     - 0.099
     - 0.166
     - 0.091
   * - Icp R1 / vdd
     - 0.6933
     - 0.6913
     - 0.6888
     - 0.6847
     - 0.6937
   * - Icp Kvco at the lock point (mA MHz/V)
     - 27.88
     - 26.91
     - 34.49
     - 27.89
     - 29.86
   * - bandwidth at the lock point (MHz)
     - 2.210
     - 2.376
     - 2.294
     - 2.158
     - 2.431
   * - bandwidth at the ends (MHz)
     - 2.340, 2.069
     - 2.402, 2.158
     - 2.289, 2.139
     - 2.125, 1.624
     - 2.478, 2.361
   * - peaking at lock, low end, high end (dB)
     - 0.56, 0.59, 0.57
     - 1.13, 1.24, 0.78
     - 0.64, 0.64, 0.66
     - 0.56, 0.56, 0.65
     - 0.77, 0.89, 0.68
   * - least phase margin (degrees)
     - 59.6
     - 52.3
     - 64.5
     - 62.7
     - 55.4
   * - ``bandwidth_mhz``, row ``bandwidth`` (MHz)
     - 2.340
     - 2.402
     - 2.294
     - 1.624
     - 2.478
   * - ``peaking_db``, row ``peaking`` (dB)
     - 0.591
     - 1.235
     - 0.661
     - 0.651
     - 0.891
   * - current the pump supplies against the hold leak (nA)
     - -0.11
     - -4.07
     - -0.01
     - -0.00
     - -73.36
   * - processor time (s)
     - 270
     - 382
     - 363
     - 326
     - 240

The staircase gives a gain about 4 % above the loop bench's 20 mV step at tt (188.5 against
178.8 MHz/V at the same lock point), because the two measure over different spans of vtune and at
different times after start-up. At ff_cold the kept band sits 0.66 step above 2.4 GHz at the
search voltage by the staircase's frequencies, so the lock point lies just below the low end. The
row takes the worst of all three points, so it covers that case too.

The pump's up current falls to 2.9 uA at vtune 0.3 V at fs_hot, against 142.4 uA down, and the up
and down currents differ by 3.8 % at tt (0.3 V) and by 6.0 % at sf_cold (1.5 V). Every lock point
and end lies between 0.44 and 0.62 V, where the sweep's points at 0.5 and 0.7 V show at most 2.1 %
of mismatch, so the model's figures do not depend on the ends of the sweep.

The hold gates leak most at fs_hot, where about 73 nA flows into the pump node from the hold path
and must be sunk by the pump in lock. At 146.6 uA that is a static phase offset of about 5 ps.

Gain sweep
----------

The loop gain Icp Kvco of the tt lock point is scaled from 0.7 to 1.3 with the measured
transimpedance. These are model figures.

.. gain sweep table begin

The table is generated by ``model/gain_sweep.py`` (``make gain-sweep``) from ``signoff run signoff/brusk.toml`` in the CI run of commit 4a45b5b (model bench at tt).

=========  ===================  ===============  ============  ===============  ==================
loop gain  Icp Kvco (mA MHz/V)  bandwidth (MHz)  peaking (dB)  crossover (MHz)  phase margin (deg)
=========  ===================  ===============  ============  ===============  ==================
x0.7       36.82                1.553            0.674         1.011            65.8
x0.8       42.08                1.783            0.619         1.139            64.2
x0.9       47.34                2.006            0.581         1.262            62.6
x1.0       52.60                2.218            0.562         1.382            61.1
x1.1       57.87                2.420            0.582         1.497            59.6
x1.2       63.13                2.613            0.648         1.608            58.1
x1.3       68.39                2.797            0.747         1.715            56.8
=========  ===================  ===============  ============  ===============  ==================

.. gain sweep table end

Planted fault
-------------

The planted fault ``c2_tenth`` (``tests/faults/c2_tenth.patch``) keeps 5 of the 49 unit capacitors
of C2, which moves the filter zero up by about ten. It must fail the row ``peaking`` at every
corner. The figures below come from the fault stage of ``signoff run signoff/brusk.toml`` in the CI
run of commit 4a45b5b, which simulates a copy of the project with the patch applied. These are
model figures. The fit reads the smaller C2 from the schematic, and peaking exceeds 1.5 dB at
every corner.

.. list-table::
   :header-rows: 1

   * - Model figure, C2 at a tenth
     - tt
     - ss_hot
     - ff_cold
     - sf_cold
     - fs_hot
   * - C2 from the fit (pF)
     - 37.62
     - 42.07
     - 33.37
     - 37.62
     - 37.62
   * - least phase margin (degrees)
     - 35.4
     - 36.4
     - 33.5
     - 34.0
     - 35.0
   * - ``bandwidth_mhz`` (MHz)
     - 2.380
     - 2.318
     - 2.612
     - 1.898
     - 2.523
   * - ``peaking_db``, row ``peaking`` (dB)
     - 5.111
     - 4.634
     - 5.608
     - 5.530
     - 5.025
