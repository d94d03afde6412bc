Benches
=======

Pump bench
----------

The pump bench (``benches/pump.py``) measures the reference spur with the oscillator gain of its own
corner, the pump currents and the static phase offset of the detector and pump. It uses brusk_pfd,
brusk_cp, brusk_lpf, brusk_bias, brusk_vco_core, brusk_capbank and brusk_coil, and each run covers one
corner or one mismatch sample.

Band and gain
~~~~~~~~~~~~~

The oscillator runs behind the loop filter with its pump node held by a source, so vtune carries the
varactors' own ripple at twice the oscillator frequency, as in the loop and in the search. The
input pair of the output buffer loads the tank. One transient holds a band code or a pump-node level
in each segment. The first segment lasts 45 ns for start-up, a later band segment 14 ns and a level
segment 20 ns, and the frequency is taken over the last 8 ns of each.

Bands 8 and 24 at the search voltage (0.3 of vdd) give a law for the bank, with 1/f² linear in the
code. The sequencer's search (``binary_search`` of the loop bench) run on that law gives a guess.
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
vtune in place of the oscillator, whose 2.4 GHz steps would cost several times the run. The
reference and divider clocks reach the detector through two kit inverters each. The divider's second
inverter is the size of the output stage of brusk_div4 and carries the 26 fF of div_out, which gives
the 67 ps edge (20 to 80 %, tt) that div_out shows in the closed loop. The reference edge is 17 ps.
cp_en rises 5 ns before the first reference edge, and the filter starts at the lock vtune.

The skew is t_div − t_ref at mid-supply on the detector's pins, the same measure as the loop bench's
phase error. The charge of a cycle is the pump output current integrated over one reference period
that starts 3 ns ahead of a reference edge. A first run at equal source edges predicts the zero of
the charge from its charge and icp, and two runs 5 ps either side of that prediction follow. The
static phase offset is interpolated between the two runs of opposite charge. Further runs follow the
line through the nearest two until the charge has taken both signs.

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
of any detector device (``pfd_stress_v``).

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
     - t_div − t_ref of zero pump charge a cycle at the lock vtune
   * - ``first_cycle_error_ps``
     - charge of the first cycle after cp_en less that of the last, in ps of icp
   * - ``vtune_ripple_uv``
     - V_fref
   * - ``pfd_reset_ps``, ``pfd_stress_v``
     - reset pulse width, worst terminal-pair voltage of the detector
   * - ``cpu_s``
     - processor time of the run's ngspice processes

Results
~~~~~~~

The figures below come from the transistor schematics, from ``signoff sim signoff/brusk.toml pump``
at each corner with ``--samples 0``, and at tt with ``--samples 10`` for the nominal run and the ten
mismatch samples. cpu_s was taken while other simulations shared the machine.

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
