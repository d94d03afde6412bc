Benches
=======

Oscillator bench
----------------

The vco bench (``python3 benches/vco.py``, bench ``vco`` in the sign-off configuration) measures the
oscillator on the transistor schematics of the core, the band bank, the coil and the bias, with the
output buffer and the first divider loading the tank as they do in the loop. It makes one ngspice
run a corner, the band sweep, and the tuning bench below makes its others, all with trap integration and at least 50 steps a cycle of 2.4 GHz. The tank starts
from an initial condition, kick is released at 4 ns, and the logic inputs are driven through 1 kohm
from sources with 100 ps edges.

Band sweep
~~~~~~~~~~

One transient visits every code at four vtune levels: the two ends of the vtune window (0.3 and
1.1 V) and 50 mV either side of the search voltage, measured from brusk_lpf at the corner. vtune comes from an ideal source.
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

The tuning bench (``python3 benches/tuning.py``, bench ``tuning``) runs the sequencer's search on
the transistor oscillator at the search voltage, one short run a trial code, and measures the kept
band at the sweep's four levels, on which the lock point is interpolated. Both steps use the code in
``benches/plan.py``. The vco bench gives the band that the same search keeps on its sweep. The
tuning bench was split from the vco bench so that the planted varactor fault, which fails the band
rows, reruns only the sweep. A last run holds the band and vtune from start, steps vtune by 20 mV at 150 ns and steps
vdd by 20 mV at 351 ns. The gain comes from the frequency 5 to 25 ns after the vtune step against
the 40 ns before it. The flatness is the change of the frequency from 5 to 25 ns after the step to
160 to 200 ns after it, as a share of the change that the step made. A slow path from vtune to
frequency (bias networks, amplitude, rectification) shows as flatness of either sign. The step is
followed for 200 ns rather than 1 us, because 1 us would take about 200 s more processor time a
corner.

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
   * - ``band``
     - band kept by the sequencer's search on the sweep (vco bench) or on the short runs (tuning
       bench)
   * - ``vtune_step_v``, ``vtune_lock_v``, ``kvco_lock_mhz_per_v``
     - tuning bench: vtune before the step, the lock point corrected with the measured
       gain, and that gain
   * - ``tuning_flatness_pct``, ``tuning_flatness_signed_pct``
     - tuning bench: flatness, as a magnitude (row ``tuning_flatness``, at most 10 % at every corner) and with its
       sign
   * - ``free_running_drift_mhz_per_us``
     - tuning bench: frequency change from 70 to 110 ns to 110 to 150 ns after start, with vtune held and no loop
   * - ``free_running_drift_late_mhz_per_us``
     - the same over the two 10 ns windows before the supply step (331 to 351 ns after start), which
       follow the vtune step
   * - ``pushing_mhz_per_v``
     - tuning bench: supply pushing at the lock point (row ``pushing``, within ±30 MHz/V at every corner)
   * - ``search_cpu_s``
     - tuning bench: processor time of the search and the lock-point runs
   * - ``cpu_s``
     - processor time of the bench's ngspice runs, from the operating system's child times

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

These figures are from the design before the varactor was doubled and the filter scaled to the new
gain (commit 94b0357). The present design's figures at every corner are in the README, from the CI
run named there.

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
first cut. A design run of the bench's supply-step deck at tt with the tank's common mode saved
(commit 889fbc7, schematic) traces it. The 20 mV step raises the supply node of the core by
14.1 mV, the tank's common mode by 7.9 mV and its amplitude by 19.6 mV, and lowers the frequency
by 4.4 MHz. The varactors' gates sit on the tank and their channels on vtune, so the common mode acts
like vtune of the opposite sign and accounts for about 1.5 MHz at 185 MHz/V. The rest comes from the
larger swing, which keeps the varactors inverted for more of each cycle. A regulated supply for the
core would remove both.

Pump bench
----------

The pump bench (``benches/pump.py``) measures the reference spur with the oscillator gain of its own
corner, the pump currents and the static phase offset of the detector and pump. It uses brusk_pfd,
brusk_cp, brusk_lpf, brusk_bias, brusk_vco_core, brusk_capbank, brusk_coil, brusk_outbuf, the three
dividers and, in its supply run, brusk_decap. Each run covers one corner or one mismatch sample.

Band and gain
~~~~~~~~~~~~~

The oscillator runs behind the loop filter with its pump node held by a source, so vtune carries the
varactors' own ripple at twice the oscillator frequency, as in the loop and in the search. The
input pair of the output buffer loads the tank. One transient holds a band code or a pump-node level
in each segment. The first segment lasts 45 ns for start-up, a later band segment 14 ns and a level
segment 20 ns, and the frequency is taken over the last 8 ns of each.

Bands 8 and 24 at the search voltage give a law for the bank, with 1/f² linear in the
code. The sequencer's search (``binary_search`` in ``benches/plan.py``) run on that law gives a guess.
The guess and its two neighbours are then measured, and the search is run again on the measured
frequencies until it keeps a band that was measured. At the kept band, two pump-node levels 20 mV
apart about the expected lock point give Kvco and the lock vtune, and the charge that flows into
the varactors at the step between them gives their load on vtune.

Pump currents
~~~~~~~~~~~~~

Operating points of the pump alone, with up or dn held on, give both currents at vctrl from 0.3 to
1.5 V in 0.1 V steps, all in one ngspice process. The mismatch is the difference of the up and down
currents over their mean. ``icp_mismatch_pct`` is the value of largest magnitude over the sweep and
``icp_ua`` is the mean of the two currents at the lock vtune.

Static phase offset
~~~~~~~~~~~~~~~~~~~

The detector and pump then drive the loop filter, with the measured varactor load as a capacitor on
vtune in place of the oscillator. The detector's div input comes from the divider chain as in
brusk_pll: brusk_outbuf's clk_div drives the TSPC divide-by-2 on its switched rail, then the
divide-by-3 and the divide-by-4, with the ADC's 200 fF on clk_out and the logic's 20 fF on div. Two
sines at 2.4 GHz stand for the tank, each side through 166 ohm (half the tank's parallel resistance
of 332 ohm at resonance), at the peak differential amplitude and the common mode that the oscillator
has at the kept band and the lock vtune of the same corner. The running oscillator was not used,
because its frequency would follow the ripple on vtune and its start-up alone costs 45 ns of each
run. Without the band search (for example when the model bench calls the skew run), the drive comes
from a 45 ns start-up run at band 16 and the given vtune.

The reference reaches the detector through two kit inverters, which stand for the off-chip reference
behind its own input buffer. The deck pauses at 17 ns, once the chain runs, raises cp_en 0.5 ns
after the divider's last edge so far and places the first reference edge on the next divider edge
less the set skew, so the skew is set on the reference alone. The output buffer's duty integrator
settles with a time constant of about 14 ns, and the divider's edges drifted by 2 ps a cycle while it
did. The first run of a corner therefore runs 100 ns to settle it, and every run starts the
integrator, its sense filter and its start-up follower at the levels that the previous run ended
with. The pin skews of the cycles of one run then agree within 0.3 ps.

The skew is t_div − t_ref at mid-supply on the detector's pins, the same measure as the loop bench's
phase error. The charge of a cycle is the pump output current integrated over one reference period
that starts 3 ns ahead of a reference edge. A first run at equal source edges predicts the zero of
the charge from its charge and icp, and two runs 5 ps either side of that prediction follow. The
static phase offset is interpolated between the two runs of opposite charge. Further runs follow the
line through the nearest two until the charge has taken both signs. The row ``static_phase_offset``
holds it within ±5 ps at every corner.

The spur run below also gives the detector's paths at mid-supply, as medians over its last three
cycles: from each pin to its flip-flop's output (``ref_to_q_ps``, ``div_to_q_ps``), from each pin to
the gate of its output switch as that switch turns on (``ref_to_upb_ps``, ``div_to_dn_ps``), their
difference (``path_skew_ps``), and the width of the pulse on each output switch's gate
(``upb_low_ps``, ``dn_high_ps``).

Spur
~~~~

A run of seven reference cycles at the offset skew gives the spur. Its charge a cycle is printed
(``spur_cycle_charge_ps``, in ps of icp) to show that the run sits at zero charge. The 100 MHz
component of vtune (V_fref) is taken over the last three cycles, less a straight line through the
cycle means, and

.. math::

   \mathrm{spur\_dbc} = 20 \log_{10} \frac{K_{vco} V_{fref}}{2 f_{ref}}

with f_ref = 100 MHz. The same run gives the reset pulse width (``pfd_reset_ps``, the shorter of the
up and dn pulses at mid-supply on the pump's gates) and the largest voltage between any two terminals
of any detector device over the whole run (``stress_pfd_v``, held to 1.98 V by the row
``detector_stress``). ``pfd_stress_v`` gives the same figure from the bench's own older code.

Supply tone
~~~~~~~~~~~

The supply run (``benches/decks/pump_supply.sp``) feeds the IP's vdd from a board supply at the
corner's level plus 1 mV peak at 100 MHz, through a package model of 1 nH in series with 0.5 ohm. On the IP's side of the package sit brusk_decap and the blocks of the
oscillator runs: the core, the bank and its supply switch, the bias, the loop filter and the output
buffer's input pair. The band and the pump-node level are those of the lock point found above, and
the pump node is held by a quiet source as in those runs. The logic inputs come through 1 kohm from
a quiet bench supply. The run lasts 101 ns, and the measurement takes the four tone cycles from
60 ns, 15 ns after the start-up time that the oscillator runs allow.

The frequency modulation is read from the tank's rising zero crossings of v(outp) − v(outn). The
carrier's phase advances by one turn from crossing to crossing, and a least-squares fit of a
quadratic in time and the 100 MHz tone to that phase gives the peak phase deviation β. The quadratic
takes out the carrier, its offset from 2.4 GHz and a slow drift. In the runs below the package's DC
drop was about 2.5 mV and the carrier sat 1.6 to 1.9 MHz above 2.4 GHz. Amplitude modulation leaves the crossings in place, so it does not count. The sideband
at 2.4 GHz ± 100 MHz is

.. math::

   \mathrm{supply\_spur\_dbc} = 20 \log_{10} \frac{J_1(\beta)}{J_0(\beta)}

which is 20·log(β/2) for a small tone. The tone reached on the IP's vdd is its 100 MHz component over
the same cycles, less a straight line through the cycle means, and a run where less than a tenth of
the board's tone arrives fails. The row ``supply_spur`` holds the sideband to −42 dBc at every
corner. A mismatch sample, which the bench knows from the kit's mismatch switch in its header, makes
no supply run, which keeps the ten samples' processor time as it was, and the row is judged at the
five corners.

brusk_decap is 396 pF between vdd and vss in 20 units, each an NMOS in inversion (15.8 pF) with a MIM
plate stacked over it (4.1 pF), behind its own 24.8 ohm poly resistor. The 1.24 ohm of the array
and the package's 0.5 ohm hold the resonance of 1 nH with 396 pF near 253 MHz to a Q of about 0.9,
so the ripple at 100 MHz rises by only 1.10 times and its peak near 184 MHz by 1.24 times (.ac of
the package and brusk_decap alone at tt). A tone at 100 MHz would fall only with more than about
5 nF (hand estimate), which does not fit, so the sideband is set by the oscillator's pushing. The kit's MOS models
leave out gate tunnelling, so the power-down bench does not see the array's gate leakage, and the
drawn array's channel resistance, about 13 ohm a unit by hand estimate, will add to the damping.
The NMOS footprints come to about 45,300 um² with the MIM stacked above them, before taps. The
area estimate of ``layout/area.py``, which counts every MOS device four times over for wells and
guard rings and the MIM beside it, gives 229,758 um² for the cell.

The run holds the oscillator alone. The divider chain, the detector and the output buffer draw their
own currents at 100 MHz and 2.4 GHz through the same package, and neither that ripple nor the pump's
own supply rejection is measured here.

The figures below come from the transistor schematics, from ``signoff sim signoff/brusk.toml pump
--corner tt,ss_hot -j 2`` at commit fd9a178, and from the same command with ``--corner
ff_cold,sf_cold -j 2 --samples 0`` and ``--corner fs_hot --samples 0`` at commit 0d5173f, whose bench
and cells are the same, on a machine shared with other simulations. The oscillator is the one whose
tank is fed from vdd through 87 ohm. The pushing at 100 MHz is the magnitude of the deviation per
volt of tone on the IP's vdd, and its sign is not taken. The sideband meets the row at every corner
and misses the target of −60 dBc in the budgets of *Brusk architecture* at all five.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 14 14

   * - Figure
     - tt
     - ss_hot
     - ff_cold
     - sf_cold
     - fs_hot
   * - ``supply_ripple_uv``
     - 1100.3
     - 1082.0
     - 1111.6
     - 1103.2
     - 1093.9
   * - ``supply_vtune_ripple_uv``
     - 109.24
     - 85.13
     - 111.85
     - 102.84
     - 101.02
   * - ``supply_fm_khz``
     - 293.68
     - 257.77
     - 361.25
     - 410.18
     - 205.98
   * - ``supply_pushing_mhz_per_v``
     - 266.9
     - 238.2
     - 325.0
     - 371.8
     - 188.3
   * - ``supply_spur_dbc``
     - −56.66
     - −57.80
     - −54.86
     - −53.76
     - −59.74
   * - ``supply_cpu_s``
     - 31.1
     - 33.2
     - 29.0
     - 27.8
     - 28.8

Figures
~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Figure
     - Meaning
   * - ``spur_dbc``
     - reference spur, held by the rows ``ref_spur`` (every corner) and ``ref_spur_mismatch``
       (10 samples at tt), at most −42 dBc
   * - ``kvco_mhz_per_v``, ``vtune_lock_v``, ``band``
     - gain and lock point at the kept band
   * - ``vtune_load_pf``
     - varactor load on vtune with the tank running
   * - ``icp_ua``, ``icp_up_ua``, ``icp_dn_ua``
     - pump currents at the lock vtune
   * - ``icp_up_NNNmv_ua``, ``icp_dn_NNNmv_ua``
     - pump currents at vctrl NNN mV
   * - ``icp_mismatch_pct``, ``icp_mismatch_worst_v``
     - largest up-down mismatch over 0.3 to 1.5 V and the vctrl where it falls
   * - ``static_phase_offset_ps``
     - t_div − t_ref of zero pump charge a cycle at the lock vtune, held by the row
       ``static_phase_offset`` (every corner) within ±5 ps
   * - ``tank_amplitude_v``, ``tank_common_v``
     - peak differential amplitude and common mode of the tank that drive the divider chain
   * - ``ref_to_q_ps``, ``div_to_q_ps``, ``ref_to_upb_ps``, ``div_to_dn_ps``, ``path_skew_ps``
     - detector paths from the pins at mid-supply, in the spur run
   * - ``upb_low_ps``, ``dn_high_ps``
     - pulse widths on the output switches' gates at mid-supply
   * - ``first_cycle_error_ps``
     - charge of the first cycle after cp_en less that of the last, in ps of icp
   * - ``vtune_ripple_uv``
     - V_fref
   * - ``pfd_reset_ps``, ``stress_pfd_v``
     - reset pulse width, worst terminal-pair voltage of the detector
   * - ``supply_spur_dbc``
     - sideband at 2.4 GHz ± 100 MHz from 1 mV of 100 MHz on the board supply, held by the row
       ``supply_spur`` (every corner) at most −42 dBc
   * - ``supply_ripple_uv``, ``supply_vtune_ripple_uv``
     - 100 MHz tone reached on the IP's vdd and on vtune in the supply run
   * - ``supply_fm_khz``, ``supply_pushing_mhz_per_v``
     - peak frequency deviation at 100 MHz, and its magnitude per volt of tone on the IP's vdd
   * - ``supply_cpu_s``
     - processor time of the supply run
   * - ``cpu_s``
     - processor time of the run's ngspice processes

Results
~~~~~~~

The figures below come from the transistor schematics, from ``signoff sim signoff/brusk.toml pump``
at each corner with ``--samples 0``, and at tt with ``--samples 10`` for the nominal run and the ten
mismatch samples. cpu_s was taken while other simulations shared the machine.

These figures are from the design before the varactor was doubled and the filter scaled to the new
gain (commit 94b0357). The present design's figures at every corner are in the README, from the CI
run named there.

.. list-table::
   :header-rows: 1
   :widths: 34 11 11 11 11 11 11

   * - Figure
     - tt
     - ss_hot
     - ff_cold
     - sf_cold
     - fs_hot
     - samples (min to max)
   * - band
     - 17
     - 10
     - 24
     - 20
     - 14
     - 17
   * - vtune_lock_v
     - 0.544
     - 0.479
     - 0.593
     - 0.540
     - 0.569
     - 0.540 to 0.548
   * - kvco_mhz_per_v
     - 197.0
     - 227.1
     - 187.9
     - 173.2
     - 205.1
     - 195.4 to 198.9
   * - vtune_load_pf
     - 1.40
     - 2.07
     - 1.14
     - 0.98
     - 2.10
     - 1.40 to 1.43
   * - icp_ua
     - 148.0
     - 117.2
     - 186.3
     - 144.6
     - 147.0
     - 142.5 to 151.9
   * - mismatch at the lock vtune (%)
     - −0.33
     - −0.58
     - −0.08
     - 0.23
     - −0.58
     - −5.22 to 1.71
   * - icp_mismatch_pct (at vctrl, V)
     - −2.80 (0.3)
     - −2.47 (0.9)
     - −2.84 (0.3)
     - −8.50 (1.5)
     - −31.65 (0.3)
     - −9.68 to 2.16
   * - static_phase_offset_ps
     - −0.46
     - 2.58
     - 2.30
     - −5.81
     - 7.67
     - −13.86 to 4.25
   * - first_cycle_error_ps
     - −0.34
     - −0.48
     - 0.18
     - −0.11
     - −0.35
     - −0.52 to −0.28
   * - vtune_ripple_uv
     - 22.6
     - 22.3
     - 27.3
     - 26.0
     - 19.3
     - 12.6 to 28.9
   * - spur_dbc
     - −93.06
     - −91.91
     - −91.83
     - −92.96
     - −94.08
     - −98.02 to −91.00
   * - pfd_reset_ps
     - 226.1
     - 289.9
     - 180.5
     - 254.1
     - 221.1
     - 218.6 to 236.8
   * - pfd_stress_v
     - 1.929
     - 1.827
     - 2.004
     - 1.882
     - 1.999
     - 1.92 to 1.93
   * - cpu_s
     - 110.9
     - 123.9
     - 135.9
     - 135.6
     - 110.9
     - 69.3 to 120.9

The spur is more than 30 dB below the −42 dBc of the specification at every corner and sample. The
pump mismatch misses its 3 % target below a vctrl of about 0.4 V at fs_hot and above about 1.3 V at
sf_cold, because the idle buffer and the matching amplifier have NMOS input pairs whose tails leave
the saturation region there. At the lock vtune it is within 0.6 % at every corner. The search in
this bench reads the oscillator behind the filter, with the varactors' ripple on vtune, and finds
frequencies 4 to 6 MHz above those of the loop bench's sweep with vtune held by a source, so at
ff_cold it keeps band 24 where the loop bench keeps band 23.

Offset with the divider chain
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The figures below come from the transistor schematics, from ``signoff sim signoff/brusk.toml pump
--samples 0`` on the tree of commit c4e89ca, while other simulations shared the machine. The paths
are measured from each pin at mid-supply: from ref to upb falling (the PMOS output switch turning on)
and from div to dn rising.

.. list-table::
   :header-rows: 1
   :widths: 34 13 13 13 13 13

   * - Figure
     - tt
     - ss_hot
     - ff_cold
     - sf_cold
     - fs_hot
   * - static_phase_offset_ps
     - 3.33
     - 0.15
     - 3.66
     - 0.63
     - −3.18
   * - charge_slope_ua
     - 182.0
     - 148.5
     - 224.3
     - 179.3
     - 185.4
   * - ref_to_q_ps, div_to_q_ps
     - 402.4, 366.8
     - 538.5, 491.7
     - 308.6, 280.0
     - 468.5, 433.2
     - 378.4, 340.9
   * - ref_to_upb_ps, div_to_dn_ps
     - 479.2, 476.4
     - 638.4, 641.5
     - 363.8, 361.7
     - 562.0, 542.6
     - 448.1, 455.9
   * - upb_low_ps, dn_high_ps
     - 319.3, 301.2
     - 423.0, 392.4
     - 251.0, 238.1
     - 356.1, 353.4
     - 311.4, 294.1
   * - spur_dbc
     - −91.71
     - −92.87
     - −92.93
     - −95.05
     - −102.00
   * - stress_pfd_v
     - 1.8808
     - 1.7870
     - 1.9755
     - 1.7910
     - 1.9723
   * - cpu_s
     - 129.3
     - 116.4
     - 138.7
     - 150.6
     - 151.2

The detector's paths do not match: the reference reaches its flip-flop's output 29 to 47 ps after the
divider at every corner, by design, because the gates on ref_b and ref_i hold it back. What the
offset needs is the skew at which the pump's charge is zero, and that depends on the switch pairs.
At zero charge the gate pulse on dn is 3 to 31 ps shorter than that on upb, as the NMOS output
switch passes a higher current early in its pulse, and the two come closest at sf_cold, where the
path from div to dn is 19.4 ps the faster.

Offset in the closed loop
~~~~~~~~~~~~~~~~~~~~~~~~~

The loop bench reads its offset as the mean phase error over the last 20 reference cycles. With the
detector of commit c4e89ca, ``signoff sim signoff/brusk.toml loop`` gives −0.35 (tt), +18.48
(ss_hot), −2.08 (ff_cold), −3.35 (sf_cold) and −4.78 ps (fs_hot), so at four corners the loop sits
1.6 to 5.7 ps below the pump bench and at ss_hot 18.3 ps above it. Over the last 20 cycles C2 moves by −0.05 mV/us at
ss_hot, which is 19 nA through R1, or 1.1 ps of the mean, so the R1·C2 tail does not account for the
difference there. A one-off copy of the skew deck with the running oscillator on vtune in place of
the capacitor, at the loop's band 10 and vtune 0.533 V, balances at +1.5 ps, so the oscillator's
coupling into the detector and pump is worth 1.4 ps (that deck is not kept). The loop at ss_hot therefore supplies a steady net charge of about
2.5 fC a cycle, some 250 nA, that leaves vtune's network, and it does not at sf_cold. The filter's own
leakage at the lock point is 0.3 nA (``filter_leak_a`` of the same loop run). The varactors are the
remaining load on vtune. With vtune held by a source and the tank running at the lock band, the pump
bench of commit e02eb70 read 197 nA at ss_hot, but the same measurement gives 308 nA at sf_cold and 445 nA at tt, which the
loop does not show there, so a held vtune is no stand-in for the loop and the bench does not print
that current. The path of the 250 nA at ss_hot is still open, and the pump bench's offset predicts
the loop's within 4 ps at sf_cold but not at ss_hot.

Output buffer bench
-------------------

The outbuf bench (``benches/outbuf.py``) runs brusk_outbuf with the bias block for ib_buf, its
clk_out into 200 fF and its clk_div into the divider chain (brusk_div2, brusk_div3 and brusk_div4,
with 20 fF on div_out). The tank is stood in for by two 2.4 GHz sine sources about the tank's own
common mode, each behind 166 ohm, which is half the tank's differential parallel resistance at
resonance. The amplitude is about 80 % of the one that the startup bench measures 100 ns after kick
release at the same corner, and the common mode is the pump bench's ``tank_common_v`` near 2.4 GHz.
Both are kept in ``benches/tank.py``, which the divider bench also reads. A row that runs ss_hot at
-40 C takes the drive of the ss_cold crossing.

========================  ======================================  =====================
corner                    tank amplitude (V pk differential)      common mode (V)
========================  ======================================  =====================
tt                        1.2                                     0.761
ss_hot                    1.0                                     0.748
ff_cold                   1.4                                     0.792
sf_cold                   1.1                                     0.661
fs_hot                    1.2                                     0.854
ss_cold                   1.0                                     0.660
ff_hot_low                1.2                                     0.791
ss_hot_fast_passives      1.2                                     0.776
ff_cold_slow_passives     1.2                                     0.749
========================  ======================================  =====================

At ss_hot_fast_passives and ff_cold_slow_passives the pump bench stops in its band search, so the
common mode there is the mean over the last 10 ns of its band runs near 2.4 GHz.

The transient starts from the operating point, so the bias and the duty loop start near their
final state. It runs with trap integration at 200 steps a cycle for 150 ns. Every cycle of clk_out
from 50 ns on is judged from its vdd/2 crossings, and the chain's count over the same 240 cycles:
each period of clk_out and clk_div must hold one tank cycle, and each period of the divide-by-2,
divide-by-3 and divide-by-4 outputs two, three and four periods of its input, with a clean edge
being one that goes from 30 % to 70 % of vdd. duty_pct is the mean over the last 96 cycles, and
every period in those must lie within 5 % of 1/(2.4 GHz), so a missing, flat or glitching clock
fails the bench.

The bench prints the following figures.

==================  ===========================================================================
figure              meaning
==================  ===========================================================================
duty_pct            high time over period of clk_out, mean over the last 96 cycles
duty_low_pct        the lowest high time over period of any single cycle from 50 ns
duty_high_pct       the highest of the same
duty_worst_pct      the single cycle furthest from 50 %
duty_cycles         the number of cycles judged
miscounts_NODE      periods of clk_out, clk_div, div2_out, div6_out and div_out that do not
                    hold exactly one tank cycle or 2, 3 and 4 periods of their input; a stretch
                    without output edges counts a period for each ratio of input edges in it
count_errors        the sum of the five
duty_settle_pct     duty_pct over the 48 cycles before 50 ns, less duty_pct
buffer_power_mw     mean power from the buffer's own supply from 50 ns
amplitude_v         the tank amplitude used
common_v            the tank common mode used
cpu_s               processor time of the ngspice run
==================  ===========================================================================

The rows duty_cycle (10 mismatch samples at tt) and duty_cycle_corners (every corner) hold
duty_pct to 47 to 53 %, duty_cycle_each and duty_cycle_each_cold hold duty_worst_pct there at the
five corners and at ss_cold, and chain_count and chain_count_cold hold count_errors to 0. The design
target is 50 +- 1.5 % with no trim. The results below are from ``signoff sim signoff/brusk.toml
outbuf -j 8`` on the schematic at commit 5786fc0, with ss_cold as ss_hot at -40 C, and the samples
are seeds 1 to 10 at tt.

========  ==========  ===================  =============  ===========  ========
corner    duty (%)    single cycles (%)    count errors   buffer (mW)  cpu (s)
========  ==========  ===================  =============  ===========  ========
tt        49.947      49.931 to 50.299     0              4.480        56.2
ss_hot    49.932      49.908 to 50.291     0              4.122        56.1
ff_cold   50.029      50.028 to 50.042     0              4.917        57.7
sf_cold   50.253      50.232 to 50.253     0              3.573        141.6
fs_hot    49.956      49.908 to 50.515     0              5.440        56.4
ss_cold   50.048      49.950 to 50.310     0              3.456        57.8
========  ==========  ===================  =============  ===========  ========

The ten samples at tt give 49.147 to 51.314 % (sigma 0.81 %), and no sample miscounts. The run
shared the machine's eight cores among its sixteen runs.

Divider bench
-------------

The divider bench (``benches/divider.py``) drives the chain brusk_div2, brusk_div3 and brusk_div4
from brusk_outbuf, whose clk_div tap drives the divide-by-2 as in brusk_pll. The buffer is fed with
the bias block, its clk_out carries 200 fF, and its input is a tank stand-in of two sine sources
about the tank's common mode, each behind 166 ohm, at the outbuf bench's amplitude and common mode
for the corner. div_out is loaded
with the PFD (disabled) and 20 fF for the logic. The tank's phase is a piecewise-linear source in
cycles, held at 2.4 GHz for 120 cycles and then swept up geometrically to 6.4 GHz over 480 cycles
in the same transient, with trap integration and a largest step of 1/50 of a 2.4 GHz cycle.
``divider_timing(corner)`` gives the figures to the loop model.

==========================  ======================================================================
figure                      meaning
==========================  ======================================================================
divider_delay_ps            clk_div rising edge to div_out rising edge at 2.4 GHz, through the
                            rising edge of each stage that triggered the next
divider_top_ghz             tank frequency at the start of the first output period of any stage
                            that does not hold exactly 2, 3 or 4 input edges
divider_top_found           0 where every stage divided exactly to the end of the sweep, or until
                            clk_div stopped following the tank, so divider_top_ghz is only a
                            lower bound
stress_div2_v               largest voltage between any two terminals of any transistor of
                            brusk_div2, up to a clock of 3.19 GHz
stress_div3_v               the same for brusk_div3
stress_div4_v               the same for brusk_div4
divider_stress_v            the largest of the three, held to 1.98 V by the row divider_stress
cpu_s                       processor time of the ngspice run
==========================  ======================================================================

Each stage is counted against its own input, because the chain's delay is longer than one clock
period and a count of clock edges between div_out edges would change by one during the sweep. The
project row divider_top holds divider_top_ghz to at least 3.19 GHz, 1.2 times the highest band.
The buffer has a top frequency of its own, near 5.5 GHz at tt. A clk_div period that is not one
tank cycle long within 25 % (after the buffer's first 12 edges) ends the count, and a stage that
miscounts after it does not set the top frequency.

The results below are from ``signoff sim signoff/brusk.toml divider -j 5`` on the schematic at
commit 5786fc0. A top frequency marked as a bound is where the sweep ended or clk_div stopped
following the tank, with every stage still dividing exactly.

========  ===========  ============  ========  ========  ========  ==========
corner    delay (ps)   top (GHz)     div2 (V)  div3 (V)  div4 (V)  cpu (s)
========  ===========  ============  ========  ========  ========  ==========
tt        1156.9       5.42          2.085     1.963     1.859     38.3
ss_hot    1677.0       4.35          1.993     1.852     1.760     35.9
ff_cold   814.2        6.39          2.191     2.064     1.957     42.6
sf_cold   1376.4       3.84 or more  1.984     1.881     1.771     38.0
fs_hot    1089.4       6.39 or more  2.179     2.043     1.947     38.3
========  ===========  ============  ========  ========  ========  ==========

At sf_cold clk_div stops following the tank first, near 3.84 GHz, and at fs_hot the sweep ends
with every stage dividing. The divide-by-2's dynamic nodes are kicked up to about 0.3 V past the
rails, and the static divide-by-3's small latch nodes and NOR output about 0.15 V at ff_cold and
fs_hot, so the row divider_stress is not met (see the design failures page, section "Overstress in
the static divider and detector flip-flops").

Search voltage and drift benches
--------------------------------

While hold is high, brusk_lpf ties C1, C2 and vtune to its search voltage, about 0.31 of vdd from a
divider that is switched off in lock. The divider's lower leg is plain poly, so the ratio rises from
0.308 at -40 °C to 0.324 at 125 °C at tt. The search bench (``python3 benches/search.py``) runs the
filter with the bias block, raises en_bias through 1 kohm at 1 ns with hold already high, as after
reset, and with C2, C1 and vtune starting at 0 or 1.1 V. It reads the search voltage and the
filter's own supply current as the mean over the last 100 ns of a 3 us run. The search divider runs
only while hold and en_bias are both high, so the precharge of C2 starts with en_bias. The settling
time runs from en_bias rising until C2 stays within 5 mV of the search voltage, and
``precharge_margin_us`` is what is left of the 1.18 us from en_bias to the start of the first count
(the reset waits of 60, 50 and 10 reference cycles, less the two cycles of the counter's
synchroniser) after the slower of the two starts. The project's row ``precharge_margin`` holds it
at zero or more at every corner. The search voltage is read at -40, 27 and 125 °C, and the settling at the corner's own
temperature. A last run keeps hold low for 200 ns from 1.1 V and reads the filter's current and
vsearch in lock. The other benches search the band at the search voltage measured in the same way
(``search_voltage`` in ``benches/spice.py``).

The drift bench (``python3 benches/drift.py``) measures the search voltage at -40 and 125 °C, runs
the sequencer's band search at each on the transistor oscillator, and tunes the chosen band to both
ends of the 0.3 to 1.1 V window at the other temperature. Its figure ``drift_margin_mhz`` is the
least of the four margins by which the high ends clear 2.4 GHz from above and the low ends from
below. The figures of both benches at each corner are in the README, from the run named there.

Filter bench
------------

The filter bench (``python3 benches/filter.py``) takes the .ac of ``brusk_lpf`` alone at the corner,
from a test current into the pump node to vtune, with hold low and the nodes at the search voltage.
The varactors are a fixed 2.6 pF on vtune, and the loop gain is the one the filter was sized for,
Icp of 148 uA times Kvco of 350 MHz/V over the divide ratio of 24, as the filter's netlist states.
The measured gain and load at each corner belong to the model bench, so this bench moves only with
the filter's own resistors, capacitors and hold switches. It prints the open loop's crossover
(``filter_crossover_mhz``) and phase margin there (``filter_phase_margin_deg``), which the project's
row ``filter_phase_margin`` holds at 50 degrees or more at every corner. The run takes a few
seconds a corner, so the planted fault with C2 at a tenth of its value is aimed at this row rather
than at the model's peaking.

Power-down bench
----------------

The power_down bench (``python3 benches/power_down.py``) takes an operating point of ``brusk_pll``
with every logic input at the sequencer's reset value (en_bias, en_vco, kick and cp_en low, hold
high, band 16) and the reference input held low, and prints the current into the IP's vdd pin as
``power_down_ua``. The logic inputs come from sources of their own through 1 kohm, so their current
is not counted. The row ``power_down`` holds it at 10 uA or less at tt, which the specification
names, and the project's row ``power_down_corners`` holds the same limit at every corner, because
the leakage of the low-threshold and minimum-length devices peaks at fs_hot. An operating point
leaves the dynamic nodes of the TSPC divide-by-2 wherever the solver puts them, so its share of the
figure is an estimate of what a parked clock leaves on them. The static flip-flops of the
divide-by-3 and the divide-by-4 start the solver from zero on their outputs, since an operating
point can otherwise settle a latch at its unstable middle, where it draws a crossover current that
no parked latch draws.

Reference bench
---------------

``brusk_vref`` is a bandgap reference for the oscillator's regulator. A low-threshold PMOS device
feeds vref, and vref feeds two branches, each a resistor above a tap, a resistor below it and the
kit's vertical PNP (W3p40L3p40), one emitter in the first branch and 24 in the second with 8.4 kohm
in series. An NMOS-input amplifier holds the two taps equal, so both branches carry the same
current, set by the difference of the two base-emitter voltages over the 8.4 kohm resistor, about
10 uA at tt. vref is then one base-emitter voltage plus that current times the 51.6 kohm of the
first branch, about 1.23 V, the level at which the two temperature coefficients cancel. The taps
keep the amplifier's inputs between 0.85 V (125 °C) and 1.01 V (−40 °C), which a regular NMOS pair
can take, at the cost of a gain of about 13 from the amplifier's input to vref. Because the
amplifier drives vref's own device, vref's output resistance is that of the closed loop, and the
regulator's filter can draw its charging current from it. A start-up device pulls the amplifier's
output down while vref is below an NMOS threshold. With en low the output device's gate is pulled
to vdd and the amplifier's tail is cut.

The vref bench (``python3 benches/vref.py``, bench ``vref``) loads vref with the regulator's filter
as the regulator is expected to place it (1 Mohm of res_xhigh_po, 4 pF of MIM capacitor and an NMOS
gate). en comes from a source through 1 kohm with a 100 ps edge. One ngspice run at the corner takes
the operating point with en low and with en high, a DC sweep of vdd over ±5 %, the .ac and the
.noise from vdd, and a 600 ns transient from en low, in which en rises at 10 ns and the filter
starts discharged. The same run is made at −40 °C and at 125 °C where the corner's own temperature
differs, and only vref is taken from those runs. The bench has no row and its figures serve the
regulator.

.. list-table::
   :header-rows: 1

   * - figure
     - meaning
   * - ``vref_v``
     - vref at the corner's vdd and temperature, from the operating point
   * - ``vref_v_cold``, ``vref_v_hot``
     - the same at −40 °C and 125 °C
   * - ``vref_line_mv_per_v``
     - slope of vref from 0.95 to 1.05 times the corner's vdd, signed
   * - ``vref_rejection_1mhz_db``
     - −20 log10 of vref over vdd at 1 MHz, from the .ac
   * - ``vref_settle_ns``
     - time from en crossing half of vdd until vref stays within 1 % of ``vref_v``
   * - ``vref_supply_ua``, ``vref_off_ua``
     - current into vdd with en high and with en low
   * - ``vref_noise_1mhz_nv``
     - noise density at vref at 1 MHz in nV/√Hz, an estimate from the .noise

The figures below come from ``signoff sim signoff/brusk.toml vref --corner CORNER`` on commit
bdccee7, on the schematic.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_hot
     - ff_cold
     - sf_cold
     - fs_hot
   * - ``vref_v`` (V)
     - 1.2386
     - 1.2346
     - 1.2325
     - 1.2318
     - 1.2289
   * - ``vref_v_cold`` (V)
     - 1.2341
     - 1.2359
     - 1.2325
     - 1.2318
     - 1.2351
   * - ``vref_v_hot`` (V)
     - 1.2325
     - 1.2346
     - 1.2289
     - 1.2315
     - 1.2289
   * - ``vref_line_mv_per_v``
     - 0.19
     - 3.44
     - 0.032
     - −2.78
     - 2.783
   * - ``vref_rejection_1mhz_db``
     - 46.98
     - 34.64
     - 52.33
     - 47.37
     - 41.31
   * - ``vref_settle_ns``
     - 95.5
     - 115.5
     - 81.5
     - 128.2
     - 79.6
   * - ``vref_supply_ua``
     - 48.8
     - 48.51
     - 47.62
     - 42.5
     - 52.45
   * - ``vref_off_ua``
     - 0.0004
     - 0.0081
     - 0.0001
     - 0
     - 0.2109
   * - ``vref_noise_1mhz_nv``
     - 477.6
     - 612.1
     - 395.6
     - 410
     - 602.6

Over the five corners and −40 to 125 °C vref stays within 1.2289 to 1.2386 V. Device mismatch
spreads it further. In operating points of the same cell at tt with the kit's mismatch switched on
and seeds 1 to 30, vref had a mean of 1.2295 V and a standard deviation of 22.2 mV, most of it the
amplifier's offset (1.5 mV standard deviation) times the gain from its input to vref, and the bench
run on seeds 1 to 10 gave a standard deviation of 27.3 mV with every settling time within 98 ns. These
runs were made on copies of the deck outside the sign-off configuration, and an untrimmed vref must
be expected to spread by about ±2 % on its own.

At 1 MHz and tt the noise comes from the amplifier's input pair (about 360 nV/√Hz, two thirds of it
thermal), the thermal noise of the five branch resistors (about 280 nV/√Hz) and the amplifier's PMOS
loads (about 130 nV/√Hz). The PNPs add about 40 nV/√Hz. This breakdown comes from the .noise
contributions of the same deck at tt. The regulator's filter must bring the noise down, so a
first-order filter needs its pole near 5 kHz or lower to leave under 2.5 nV/√Hz at 1 MHz. At the hot
corners the amplifier's gain is lower, which gives the larger line slopes and the lower rejection at
ss_hot.

Regulator bench
---------------

``brusk_ldo`` is a regulated supply for the oscillator core, built to sit inside ``brusk_vco``
beside its reference ``brusk_vref``, both enabled by the oscillator's en, with its output vreg
driving the core's top node through twelve feed resistors (about 15 ohm) in place of the three from
vdd. It is not placed yet: placed, it met the pushing row but the loop bench's model agreement
failed at fs_hot ("Regulated oscillator supply from brusk_vref" in the design failures), so the
core is still fed from vdd and the two cells are measured alone.

A low-threshold PMOS pass device of 5000/0.35 um (five devices) carries the core's current and the
divider's 2.4 mA. It is that wide so that the loop keeps its gain with about 0.1 V across it at
1.71 V. The error amplifier is a five-transistor stage with a low-threshold NMOS pair of
2700/0.25 um at about 0.8 mA, which works in weak inversion, and low-threshold PMOS loads of
450/2 um. It compares the divider's tap with the reference filter and drives the pass gate
directly, and 60 pF of MIM capacitor from the pass gate to vreg, with 37 ohm in series, sets the
crossover near 5 to 20 MHz. The divider (153 and 516 ohm of generic poly) gives vreg = 1.30 vref,
about 1.60 V, and is kept at low resistance so that its thermal noise stays near the amplifier's.
The level is set by the tank at ss and −40 °C, which stopped with top below about 1.46 V (vreg
1.45 V and 1.58 V both failed there), while 1.60 V still leaves the loop its gain at 1.71 V. vref
reaches the amplifier through 10 Mohm of res_xhigh_po and 20 pF, a pole near 800 Hz, because
brusk_vref brings 400 to 610 nV/√Hz at 1 MHz. The tail's bias from vb passes through 2 Mohm and
5 pF.

While en is low the pass device is off, the loads and the tail are cut and the divider's foot is
open. For about 250 ns after the edge of en the pass device is held fully on, so top rises near
vdd as it did with the resistor feed, the kick's current is met and the tank starts within the
kick. The amplifier is then enabled and pulls vreg down to its level. Until about 400 ns after en
a small follower (a 20/1 um pair at about 250 uA) drives the filter's capacitor to vref and the
tail filter is bypassed. vref cannot drive the 20 pF itself, because brusk_vref then rings.

The ldo bench (``python3 benches/ldo.py``, bench ``ldo``) runs ``brusk_ldo`` with ``brusk_vref`` and
``brusk_bias``, loaded by the core's twelve feed resistors, its top capacitor and a res_high_po
resistor that draws the core's mean current (about 4 mA at top). The enables are driven through
1 kohm. One ngspice run at the corner takes the operating point, the loop gain, the supply
rejection, the output noise at vreg and at top, and a dc sweep of vdd. The loop is broken at the
divider's tap: the bench copies ``brusk_ldo`` from the run's netlist with a zero-volt source
between the tap and the amplifier's gates, and a voltage and then a current injection there give
the loop gain by Middlebrook's formula. It prints the following.

.. list-table::
   :header-rows: 1

   * - figure
     - meaning
   * - ``vreg_v``, ``top_v``
     - operating point of vreg and of the top node
   * - ``supply_ma``
     - current into vdd, the bias, the reference and the load included
   * - ``loop_gain_1khz_db``, ``loop_gain_1mhz_db``
     - loop gain at 1 kHz and 1 MHz
   * - ``crossover_mhz``, ``phase_margin_deg``
     - frequency where the loop gain first falls through unity, and 180° plus its phase there
   * - ``rejection_1mhz_db``, ``rejection_100mhz_db``
     - −20 log10 of vreg over vdd from an .ac of vdd; ``rejection_top_...`` the same for top
   * - ``noise_vreg_1mhz_nv``, ``noise_top_1mhz_nv``
     - noise density at 1 MHz of every device of ``brusk_ldo`` and ``brusk_vref`` together, at
       vreg and at top, from .noise; the five largest devices are printed on the line after it
   * - ``dropout_v``, ``dropout_supply_v``
     - vdd − vreg, and vdd, where vreg has fallen 1 % below its value at the corner's supply in
       the dc sweep going down from it
   * - ``supply_margin_v``
     - the corner's supply less ``dropout_supply_v``

The noise figures are estimates from the kit's device noise models, and the load resistor stands in
for the core, whose own noise is not counted here.

The figures below come from the schematic, with ``signoff sim signoff/brusk.toml ldo --corner
CORNER`` on commit bdccee7.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_hot
     - ff_cold
     - sf_cold
     - fs_hot
   * - ``vreg_v``
     - 1.6146
     - 1.6099
     - 1.6094
     - 1.605
     - 1.6457
   * - ``top_v``
     - 1.5494
     - 1.5447
     - 1.5445
     - 1.5401
     - 1.5793
   * - ``supply_ma``
     - 8.238
     - 7.022
     - 9.636
     - 8.196
     - 8.232
   * - ``loop_gain_1khz_db``
     - 36.2
     - 24.22
     - 39.67
     - 29.99
     - 17.69
   * - ``loop_gain_1mhz_db``
     - 22.63
     - 15.24
     - 25.9
     - 20.07
     - 14.88
   * - ``crossover_mhz``
     - 13.72
     - 6.22
     - 19.79
     - 10.76
     - 8.24
   * - ``phase_margin_deg``
     - 85.1
     - 90.6
     - 82.7
     - 89.1
     - 93.7
   * - ``rejection_1mhz_db``
     - 22.66
     - 16.05
     - 25.09
     - 20.63
     - 16.89
   * - ``rejection_top_1mhz_db``
     - 23.01
     - 16.41
     - 25.45
     - 20.99
     - 17.25
   * - ``rejection_100mhz_db``
     - 0.58
     - 0.72
     - 0.34
     - 0.41
     - 1.19
   * - ``rejection_top_100mhz_db``
     - 0.94
     - 1.07
     - 0.69
     - 0.77
     - 1.55
   * - ``noise_vreg_1mhz_nv``
     - 3.46
     - 4.27
     - 2.75
     - 2.99
     - 4.09
   * - ``noise_top_1mhz_nv``
     - 3.32
     - 4.1
     - 2.64
     - 2.87
     - 3.93
   * - ``dropout_v``
     - 0.0182
     - 0.0198
     - 0.0189
     - 0.0209
     - 0.1332
   * - ``dropout_supply_v``
     - 1.6166
     - 1.6135
     - 1.6122
     - 1.6098
     - 1.7624
   * - ``supply_margin_v``
     - 0.1834
     - 0.0965
     - 0.2778
     - 0.1002
     - 0.1276

At every corner the largest noise sources at 1 MHz are the amplifier's four pair devices (0.9 to
1.6 nV/√Hz each at vreg) and the divider's upper resistor (1.0 to 1.6 nV/√Hz). Above the loop's
crossover vreg follows vdd, so the rejection at 100 MHz is near 0 dB, against the 0.68 that top
followed with the resistor feed. The loop gain at 1 kHz is lowest at fs_hot, where the pass gate
sits within 0.25 V of vdd and the amplifier's output device leaves saturation.

Placed in ``brusk_vco`` (commit 099fecd on the branch regulator-placed, not merged), the tuning
bench (``signoff sim signoff/brusk.toml tuning --corner CORNER``) gave the pushing 100 ns after the
supply step, and 5 ns after it in brackets: −11.81 (−184.29) MHz/V at tt, −14.10 (−147.12) at
ff_cold and −16.45 (−263.00) at sf_cold with six pass devices, and −24.93 (−258.75) at ss_hot and
−27.06 (−200.48) at fs_hot with the five kept. A CI run of commit 099fecd, stopped once the loop,
model, pump, vco, startup, drift, outbuf and power_down benches had run, gave from the model bench
−118.97 dBc/Hz at 1 MHz, a figure of merit of −175.05 dB and 0.359 ps of jitter with 100 nV/√Hz on
vdd at tt (0.346 ps with an ideal supply), and −117.85 dBc/Hz and 0.524 ps at ss_hot. These are
estimates. Its loop bench gave a model agreement of 29.41 % at fs_hot against the 20 % row, and 1.64
to 5.91 % at the other corners.
