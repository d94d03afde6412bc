Benches
=======

Oscillator bench
----------------

The vco bench (``python3 benches/vco.py``, bench ``vco`` in the sign-off configuration) measures the
oscillator on the transistor schematics of the core, the band bank, the coil and the bias, with the
output buffer and the first divider loading the tank as they do in the loop. It makes two ngspice
runs a corner, both with trap integration and at least 50 steps a cycle of 2.4 GHz. The tank starts
from an initial condition, kick is released at 4 ns, and the logic inputs are driven through 1 kohm
from sources with 100 ps edges.

Band sweep
~~~~~~~~~~

One transient visits every code at four vtune levels: the two ends of the vtune window (0.3 and
1.1 V) and 50 mV either side of the search voltage (0.3 of vdd). vtune comes from an ideal source.
The first code is held 70 ns while the oscillator settles. The codes then follow a reflected Gray
order that ends at code 0, so each change toggles one bit. The drains of a heavier bit move the
frequency further while they settle, so the first window after a change waits 6 ns for bits 0 and 1,
10 ns for bit 2, 16 ns for bit 3 and 24 ns for bit 4. vtune visits the levels in alternate
directions from one code to the next and settles 0.5 ns after each step. The frequency at each level
is taken from the rising zero crossings of the differential tank voltage over a 2 ns window. Code 0
is held 20 ns before its windows, so that every drain of the bank has settled while the switch
stress is measured.

Each band's range is the interval between its frequencies at the two ends of the window, and a
higher code lowers the frequency. The overlap of two adjacent bands is the length that their ranges
share, divided by the narrower range. Bands that do not meet give a negative share.

The bench writes every measured point to ``tuning.csv`` in the run folder. ``make vco`` runs the
bench at tt (``CORNER=`` picks another corner) and plots that file into ``doc/tuning_tt.png``.

Tuning step and supply pushing
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The band is chosen from the sweep by the sequencer's search at the search voltage, and the lock
point is interpolated on that band's four levels, with the search and interpolation code of the loop
bench. A second run holds that band and vtune from start, steps vtune by 20 mV at 150 ns and steps
vdd by 20 mV at 351 ns. The gain comes from the frequency 5 to 25 ns after the vtune step against
the 40 ns before it. The flatness is the change of the frequency from 5 to 25 ns after the step to
160 to 200 ns after it, as a share of the change that the step made. A slow path from vtune to
frequency (bias networks, amplitude, rectification) shows as flatness of either sign. The step is
followed for 200 ns rather than 1 us, because 1 us would take about 200 s of processor time more
than the bench's budget of about 4 minutes a corner.

If 2.4 GHz lies outside the chosen band, the steps are taken at the search voltage and the bench
says so on its error output.

Pushing is the frequency change from the 10 ns before the supply step to 5 to 15 ns after it, less
the drift that the two 10 ns windows before the step show, divided by the 20 mV step.

Figures
~~~~~~~

.. list-table::
   :header-rows: 1

   * - figure
     - meaning
   * - ``f_low_ghz``
     - code 31 at vtune 0.3 V (row ``bands_low``)
   * - ``f_high_ghz``
     - code 0 at vtune 1.1 V (row ``bands_high``)
   * - ``overlap_min_pct``, ``overlap_min_pair``
     - least overlap of adjacent bands and the lower code of that pair (row ``bands_overlap``)
   * - ``f_bN_low_ghz``, ``f_bN_high_ghz``
     - code N at the two ends of the vtune window
   * - ``kvco_bN_mhz_per_v``, ``kvco_search_min_mhz_per_v``, ``kvco_search_max_mhz_per_v``
     - gain of code N at the search voltage, from the two levels 50 mV either side, and its least
       and largest value over the codes
   * - ``varactor_gate_sd_max_v``, ``varactor_gate_bulk_max_v``
     - largest magnitude of either varactor's gate against its source and drain (vtune) and against
       its bulk (vss) inside the sweep's measurement windows
   * - ``switch_drain_gate_max_v``, ``switch_drain_bulk_max_v``
     - largest magnitude of the drain (either side) of every bank switch against its gate and bulk
       inside the four measurement windows of code 0
   * - ``band``, ``vtune_step_v``, ``vtune_lock_v``, ``kvco_lock_mhz_per_v``
     - band kept by the search, vtune before the step, the lock point corrected with the measured
       gain, and that gain
   * - ``tuning_flatness_pct``, ``tuning_flatness_signed_pct``
     - flatness, as a magnitude (row ``tuning_flatness``, at most 10 % at every corner) and with its
       sign
   * - ``free_running_drift_mhz_per_us``
     - frequency change from 70 to 110 ns to 110 to 150 ns after start, with vtune held and no loop
   * - ``free_running_drift_late_mhz_per_us``
     - the same over the two 10 ns windows before the supply step (331 to 351 ns after start), which
       follow the vtune step
   * - ``pushing_mhz_per_v``
     - supply pushing at the lock point
   * - ``cpu_s``
     - processor time of the two ngspice runs, from the operating system's child times

The stress figures are judged at ff_cold against the 1.98 V rating of the 1.8 V devices and are
printed at every corner. They are taken inside the measurement windows only, because each 100 ps
step of vtune between windows couples through the varactors into the tank, which the loop never
does. Such a step raised the largest gate crest at ff_cold from 1.772 to 1.814 V.

Results
~~~~~~~

The figures below come from the transistor schematics, in ``signoff sim signoff/brusk.toml vco
--corner CORNER`` of commit e84c2e9 (``make vco`` at tt), two corners at a time on a machine shared
with other work (load average 7 to 9 on 8 cores). The stress figures stay below the 1.98 V rating at
every corner, ff_cold included.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_hot
     - ff_cold
     - sf_cold
     - fs_hot
   * - lowest frequency, code 31 at 0.3 V (GHz)
     - 2.15376
     - 2.03872
     - 2.25180
     - 2.19482
     - 2.11487
   * - highest frequency, code 0 at 1.1 V (GHz)
     - 2.81939
     - 2.70677
     - 2.91465
     - 2.88046
     - 2.75634
   * - least overlap of adjacent bands, codes 7 and 8 (%)
     - 80.70
     - 75.16
     - 86.72
     - 76.27
     - 83.26
   * - Kvco at the search voltage, least over the codes (MHz/V)
     - 148.44
     - 151.60
     - 165.65
     - 130.95
     - 155.88
   * - Kvco at the search voltage, largest over the codes (MHz/V)
     - 288.44
     - 289.52
     - 299.93
     - 303.57
     - 280.72
   * - band kept by the search
     - 17
     - 10
     - 23
     - 19
     - 14
   * - lock point (V)
     - 0.5751
     - 0.5023
     - 0.5610
     - 0.4769
     - 0.5970
   * - Kvco at the lock point (MHz/V)
     - 185.39
     - 221.17
     - 185.57
     - 191.01
     - 198.92
   * - tuning flatness, with its sign (%)
     - -0.07
     - -0.55
     - -0.21
     - -0.09
     - -0.27
   * - free-running drift, 70 to 150 ns after start (MHz/us)
     - 2.655
     - 1.544
     - 3.125
     - 4.946
     - -1.727
   * - free-running drift, 331 to 351 ns after start (MHz/us)
     - -0.315
     - 0.035
     - 0.110
     - 0.134
     - -0.804
   * - supply pushing at the lock point (MHz/V)
     - -219.76
     - -211.44
     - -246.84
     - -284.61
     - -181.51
   * - varactor gate against source and drain (V)
     - 1.232
     - 1.102
     - 1.378
     - 1.116
     - 1.327
   * - varactor gate against bulk (V)
     - 1.614
     - 1.462
     - 1.772
     - 1.506
     - 1.691
   * - bank switch drain against gate, code 0 (V)
     - 1.537
     - 1.390
     - 1.680
     - 1.458
     - 1.582
   * - bank switch drain against bulk, code 0 (V)
     - 1.555
     - 1.398
     - 1.713
     - 1.489
     - 1.587
   * - processor time of the two ngspice runs (s)
     - 274
     - 274
     - 289
     - 253
     - 258

.. image:: tuning_tt.png

The tuning curves at tt come from the same run at tt (``tuning.csv`` of the run, plotted by
``benches/plot_tuning.py``). Each band is measured at four levels only, so the lines between them
are straight. Between 0.6 and 1.1 V the gain averages less than half of its value at the search
voltage, as the varactor fades out.

The drift 70 to 150 ns after start is the tail of the oscillator's own settling, which raises the
frequency by about 17 MHz between 15 and 65 ns after start at tt. The supply pushing is about three
times the 60 to 85 MHz/V that the design review (finding R15) estimated for the varactor taps of the
first cut. Its cause has not been traced.

Search voltage and drift benches
--------------------------------

While hold is high, brusk_lpf ties C1, C2 and vtune to a search voltage proportional to absolute
temperature. The search bench (``python3 benches/search.py``) runs the filter with the bias block,
raises hold through 1 kohm at 20 ns with C2, C1 and vtune starting at 0 or 1.1 V, and reads the
search voltage and the filter's own supply current as the mean over the last 100 ns of a 3 us run.
The settling time runs from hold rising until C2 stays within 5 mV of that value. The search voltage
is read at -40, 27 and 125 °C, and the settling at the corner's own temperature. A last run keeps
hold low for 200 ns from 1.1 V and reads the filter's current and vsearch in lock.

The drift bench (``python3 benches/drift.py``) measures the search voltage in the same way at -40 and
125 °C, runs the sequencer's band search at each on the transistor oscillator, and tunes the chosen
band to both ends of the 0.3 to 1.1 V window at the other temperature. Its figure
``drift_margin_mhz`` is the least of the four margins by which the high ends clear 2.4 GHz from above
and the low ends from below.

The figures below come from the schematics, from ``signoff sim signoff/brusk.toml search --corner C``
and ``signoff sim signoff/brusk.toml drift --corner C`` at each corner, with the filter netlist of
commit 2b73849. At fs_hot the current in lock is mostly subthreshold leakage of the hold input
inverters, and some of the output follower, whose gate is held at vss.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_hot
     - ff_cold
     - sf_cold
     - fs_hot
   * - search voltage at -40 °C (V)
     - 0.4218
     - 0.4164
     - 0.4292
     - 0.4195
     - 0.4235
   * - search voltage at 27 °C (V)
     - 0.5335
     - 0.5293
     - 0.5394
     - 0.5306
     - 0.5358
   * - search voltage at 125 °C (V)
     - 0.7158
     - 0.7140
     - 0.7115
     - 0.7140
     - 0.7115
   * - filter supply current with hold high, at -40 / 27 / 125 °C (uA)
     - 326 / 401 / 508
     - 284 / 350 / 446
     - 388 / 474 / 591
     - 324 / 399 / 506
     - 328 / 403 / 505
   * - settling within 5 mV from 0 V, corner temperature (us)
     - 0.282
     - 0.976
     - 0.262
     - 0.305
     - 0.450
   * - settling within 5 mV from 1.1 V, corner temperature (us)
     - 0.534
     - 1.308
     - 0.307
     - 0.462
     - 0.639
   * - filter supply current with hold low, corner temperature (nA)
     - 0.59
     - 28.56
     - 0.07
     - 0.03
     - 104.27
   * - vsearch with hold low, corner temperature (mV)
     - 0.000
     - 0.031
     - 0.000
     - 0.000
     - 0.023
   * - band chosen at -40 °C
     - 16
     - 12
     - 21
     - 18
     - 15
   * - its range at 125 °C (GHz)
     - 2.3285 to 2.4493
     - 2.3174 to 2.4215
     - 2.3473 to 2.4820
     - 2.3195 to 2.4340
     - 2.3245 to 2.4479
   * - band chosen at 125 °C
     - 17
     - 12
     - 23
     - 18
     - 15
   * - its range at -40 °C (GHz)
     - 2.3636 to 2.4593
     - 2.3784 to 2.4486
     - 2.3511 to 2.4673
     - 2.3799 to 2.4641
     - 2.3680 to 2.4726
   * - drift margin (MHz)
     - 36.45
     - 21.47
     - 48.86
     - 20.11
     - 31.96
   * - processor time of the drift bench (s)
     - 256
     - 206
     - 279
     - 320
     - 225

At ss_hot C2 settles slowest, because at 0.71 V and 1.71 V the PMOS half of C2's hold gate is off
and the NMOS half has little overdrive. In the same run from 0 V, vtune itself is within 25 mV of
the search voltage 0.1 us after hold rises.
