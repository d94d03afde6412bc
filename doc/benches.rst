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

Output buffer bench
-------------------

The outbuf bench (``benches/outbuf.py``) runs brusk_outbuf with the bias block for ib_buf, its
clk_out into 200 fF and its clk_div into the TSPC divide-by-2, which is itself loaded by the
divide-by-3. The tank is stood in for by two 2.4 GHz sine sources about vdd/2, each behind 166 ohm,
which is half the tank's differential parallel resistance at resonance. The amplitude is about
80 % of the one that the startup bench measures 100 ns after kick release at the same corner.

========  ======================================
corner    tank amplitude (V pk differential)
========  ======================================
tt        1.2
ss_hot    1.0
ff_cold   1.4
sf_cold   1.1
fs_hot    1.2
========  ======================================

The transient starts from the operating point, so the bias and the duty loop start near their
final state. It runs with trap integration at 200 steps a cycle for 50 ns, and the duty cycle is
then read over the next 96 cycles from the vdd/2 crossings of clk_out. Every period in that window
must lie within 5 % of 1/(2.4 GHz), so a missing, flat or glitching clock fails the bench.

The bench prints the following figures.

==================  ===========================================================================
figure              meaning
==================  ===========================================================================
duty_pct            high time over period of clk_out, mean over the 96 cycles
duty_settle_pct     the same over the 48 cycles before the window, less duty_pct
buffer_power_mw     mean power from the buffer's own supply over the window
amplitude_v         the tank amplitude used
cpu_s               processor time of the ngspice run
==================  ===========================================================================

The rows duty_cycle (10 mismatch samples at tt) and duty_cycle_corners (every corner) hold
duty_pct to 47 to 53 %. The design target is 50 +- 1.5 % with no trim. The results below are from
``signoff sim signoff/brusk.toml outbuf`` on the schematic, one corner a run, and the samples are
seeds 1 to 10 at tt.

========  ==========  ===============  ==========
corner    duty (%)    buffer (mW)      cpu (s)
========  ==========  ===============  ==========
tt        49.957      4.428            50.9
ss_hot    49.890      3.986            43.8
ff_cold   50.059      4.891            36.6
sf_cold   50.301      3.542            36.7
fs_hot    49.866      5.344            34.3
========  ==========  ===============  ==========

The ten samples at tt give 48.972 to 50.936 % (sigma 0.59 %). The processor times were taken
while other simulations shared the machine.

Divider bench
-------------

The divider bench (``benches/divider.py``) drives the chain brusk_div2, brusk_div3 and brusk_div4
from two kit inverters sized like the buffer's divider tap, and loads div_out with the PFD (disabled)
and 20 fF for the logic. The clock is held at 2.4 GHz for 120 cycles and then swept up geometrically
to 6.4 GHz over 480 cycles in the same transient, with trap integration and a largest step of
1/50 of a 2.4 GHz cycle. ``divider_timing(corner)`` gives the figures to
the loop model.

==========================  ======================================================================
figure                      meaning
==========================  ======================================================================
divider_delay_ps            clk_div rising edge to div_out rising edge at 2.4 GHz, through the
                            rising edge of each stage that triggered the next
divider_top_ghz             clock frequency at the start of the first output period of any stage
                            that does not hold exactly 2, 3 or 4 input edges
divider_top_found           0 where every stage divided exactly to the end of the sweep, so
                            divider_top_ghz is only a lower bound
divider_stress_v            largest voltage between any two terminals of any divider transistor,
                            up to a clock of 3.19 GHz
cpu_s                       processor time of the ngspice run
==========================  ======================================================================

Each stage is counted against its own input, because the chain's delay is longer than one clock
period and a count of clock edges between div_out edges would change by one during the sweep. The
project row divider_top holds divider_top_ghz to at least 3.19 GHz, 1.2 times the highest band.

The results below are from ``signoff sim signoff/brusk.toml divider`` on the schematic. A top
frequency marked as a bound is the end of the sweep, where every stage still divided exactly.

========  ===========  ===================  ===========  ==========
corner    delay (ps)   top (GHz)            stress (V)   cpu (s)
========  ===========  ===================  ===========  ==========
tt        428.91       6.37 or more         2.105        49.9
ss_hot    580.69       5.58                 1.995        49.9
ff_cold   327.68       6.37 or more         2.216        47.3
sf_cold   470.28       5.67                 1.999        43.3
fs_hot    434.07       6.37 or more         2.196        60.0
========  ===========  ===================  ===========  ==========

Clock coupling drives the dynamic nodes of the TSPC stages up to about 0.3 V past the rails, so
the stress figure is above the 1.98 V that every device must hold at ff_cold.
