Event model
===========

The event model (``model/event.py``) follows the loop in time from one event to the next. The
events are the reference edges, the divider's output transitions, the end of the PFD's reset, the
oscillator's start and the changes of the logic's outputs. Between two events the pump current is
constant, so the filter's state and the oscillator's phase are solved exactly rather than stepped.
All values come from one corner's ``parameters.json``, and a key that the model needs and does not
find, or finds garbled, stops it with an error.

Filter
------

The filter has three nodes: vcp on C1, the zero on C2 behind R1, and vtune on C3 plus the varactor
load (``vtune_load_f``) behind R3. With the node voltages x, the capacitance matrix C and the
conductance matrix G, the pump current i enters at vcp, and while hold is high C2 and vtune are
each tied to ``vtune_search_v`` through ``hold_resistance_ohm``:

.. math::

   C \dot{x} = -G x + e_{vcp}\, i + (e_{zero} + e_{vtune})\, \frac{v_{search}}{R_{hold}}

The matrix :math:`-C^{-1/2} G C^{-1/2}` is symmetric, so its modes are real, and over an interval
of length :math:`\tau` each mode moves by :math:`e^{\lambda\tau}` with the drive weighted by
:math:`(e^{\lambda\tau}-1)/\lambda`. The integral of vtune over the interval comes from the same
modes. This is the state space of the linear model's filter (``model/linear.py``), integrated with
its matrix exponential. In the circuit a third hold gate ties vcp too, and with R3 at a few
hundred ohms the model leaves it out.

Oscillator and divider
----------------------

The oscillator's frequency f(band, vtune) is linear between the points of the ``tuning`` grid and
continues the end segments beyond it. Within one segment the divider's count of input cycles is

.. math::

   \phi(\tau) = f_0\,\tau + k \int_0^\tau (v_{tune} - v_0)\, dt

where :math:`f_0` is the segment's frequency at its start :math:`v_0` and k its slope, and the
filter solution gives the integral exactly. An interval is split where vtune crosses a grid point. The
divider toggles every ``divide``/2 counted cycles, and div_out follows by ``divider_delay_s``.
Above ``divider_top_hz`` the first stage is taken to drop every other input cycle, so the count
runs at half the oscillator's frequency. The vtune at which the band crosses the top frequency is
one more segment boundary.

The oscillator starts ``vco_start_s`` after the latest of three events: en_vco rising, the bias
becoming ready ``bias_settle_s`` after en_bias, and kick being asserted while en_vco is high. No
divider edge comes before that. Dropping en_vco or en_bias stops the oscillator and its divider.

PFD and pump
------------

A rising reference edge sets up and a rising div_out edge sets dn. Once both are set, both clear
``pfd_reset_s`` later, and edges that arrive during the reset are lost. The PFD is enabled by
cp_en, as in ``brusk_pll``, so up_mon and dn_mon stay low while cp_en is low.

The PFD and the pump together are described by the charge that one comparison delivers to the
filter against the skew s = t_div - t_ref of its two edges. The curve :math:`Q_m(s)` is
``charge_skew`` in the parameters (``skew_s`` in s, ``charge_c`` in C), measured at the detector's
pins with vtune at ``charge_skew.vtune_v``. It includes the static phase offset, which is the skew of
zero charge. Between its points the charge is linear in s, and beyond its ends it follows the slope
of the end segment, because acquisition and a cold start reach skews of nanoseconds while the curve
covers about -60 to +200 ps. Away from the measured vtune the charge is scaled by the mean of the
up and down currents of ``icp_vtune``:

.. math::

   Q(s) = Q_m(s)\, \frac{\bar I(v_{cp})}{\bar I(v_m)}, \qquad
   \bar I(v) = \tfrac{1}{2}\left(I_{up}(v) + I_{dn}(v)\right)

where :math:`v_m` is ``charge_skew.vtune_v``. The timing of the charge follows the PFD. From the first edge to the second the pump gives
``icp_vtune.up_a`` while only up is set and ``icp_vtune.dn_a`` while only dn is set, read at vcp at
the start of each interval. During the reset, when both are set, it gives the rest of the
comparison's charge as a constant current:

.. math::

   i_{reset} = \frac{Q(s) - q_1}{t_{reset}}

where :math:`q_1` is the charge given since the first edge, :math:`t_{reset}` is ``pfd_reset_s``,
and vcp is read as the second edge arrives. Every comparison therefore delivers exactly Q(s). With a
curve equal to Icp·s and equal up and down currents, the reset current is zero and the pump is the
plain pulse-width pump. While a pulse lasts, intervals are cut to 1 ns so that the current follows
vcp. A current that would raise vcp stops above vdd, and one that would lower it stops below 0 V.
The pump is off unless cp_en is high and the bias is ready.

A curve with fewer than three points, skews that do not increase, or a charge that does not rise
with the skew is refused with a ``ParameterError``, as is a file without the curve.

Interface
---------

``EventLoop(parameters, time, reference_start, closing_phase, pump_start)`` starts cold, with every capacitor at
0 V and the bias and oscillator off. Reference edges fall at reference_start + k / ``f_ref_hz``.
``advance(stop, inputs)`` applies the logic's outputs at the present time, holds them until
``stop`` and returns the transitions of div_out, up_mon and dn_mon on the way.

.. list-table::
   :header-rows: 1
   :widths: 15 10 55

   * - Signal
     - Direction
     - Use in the model
   * - en_bias
     - input
     - bias ready ``bias_settle_s`` after it rises, pump and oscillator off while low
   * - en_vco, kick
     - input
     - oscillator start as above
   * - band[4:0]
     - input
     - row of the tuning table, switched at once
   * - hold
     - input
     - vtune tied to the search voltage through ``hold_resistance_ohm``
   * - cp_en
     - input
     - PFD and pump enable
   * - div_out
     - output
     - divider output, high for ``divide``/2 counted cycles
   * - up_mon, dn_mon
     - output
     - PFD outputs, including the reset overlap

The phase error at each reference edge is t_div - t_ref against the one divider edge within half a
reference period. A reference edge with no such divider edge, or with two, has no phase error and
counts as outside any tolerance.

Co-simulation with the logic
----------------------------

``model/cosim.py`` is a cocotb test that runs ``brusk_ctrl`` on Icarus with the event model on its
analog side. cocotb drives ref_clk at 100 MHz. At each falling edge of ref_clk the driver reads
en_bias, en_vco, kick, band, hold and cp_en, advances the model by one period and drives div_out,
up_mon and dn_mon at the model's transition times, rounded to 1 ps. The logic's outputs therefore
reach the model half a period (5 ns) after they change, which is short against every analog time
constant of the loop.

The search can visit any band, so the tuning table must hold all 32 codes for a cold start. A
cold start holds rst_n low for four cycles, releases it, and writes 1 (enable) to CTRL. TIMING
and SEARCH keep their reset values. The run for one closing phase ends when locked has been high,
and the phase error within 50 ps, for 5 us, or after 80 us, when it counts as no lock.

Lock time
---------

The lock time is counted from the release of rst_n. It is the later of two times: the rising of
``locked`` (when it stays high to the end of the run) and the reference edge from which the
magnitude of the phase error stays within 50 ps. The figure is the worst over 16 phases of the
divider at closing, from -1/2 to +7/16 of a reference period in steps of 1/16. At the rising of
cp_en the model moves the divider so that its next rising edge falls that fraction of a period
after the next reference edge. The divider's output stays continuous and no extra rising edge is
produced, because a high output is first brought low halfway. The sweep then covers the whole
cycle exactly, instead of depending on where the search happened to leave the divider. The model
sees cp_en half a period ahead of a reference edge, so at -1/2 the divider's edge is placed half a
period after that reference edge instead, which is the same phase.

``python3 model/lock_time.py PARAMETERS`` (``make lock`` at tt) runs the sweep in one Icarus
process and prints ``lock_time_us``, the closing phase that gave it, and the processor time.

At tt the figures below are model figures from ``make lock`` at commit 367357d, with
``tests/cases/parameters_tt.json``. That file was typed from the closed-loop bench's figures of the
schematic at tt and states its sources, including the two values that are estimates rather than
measurements (``divider_delay_s`` and ``divider_top_hz``). The sweep took 82 s of processor time.
That file describes the design before the varactor was doubled. The model bench's lock times of
the present design are in the README.
The model bench runs the same sweep at every corner with the parameters that it measures, and the
README gives those figures.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20

   * - Closing phase (periods)
     - locked rises (us)
     - within 50 ps from (us)
     - lock time (us)
   * - -0.5000
     - 22.565
     - 22.705
     - 22.705
   * - -0.4375
     - 22.505
     - 23.725
     - 23.725
   * - -0.2500
     - 22.505
     - 23.355
     - 23.355
   * - 0.0000
     - 22.505
     - 22.615
     - 22.615
   * - +0.2500
     - 22.505
     - 20.265
     - 22.505
   * - +0.4375
     - 22.505
     - 22.015
     - 22.505

The worst lock time is 23.725 us, at a closing phase of -7/16 of a period, within the
specification's 30 us and the design target of 24 us. The other ten phases lie between these rows.
The search keeps band 17 in every run and the loop closes about 20 us after reset. From -1/2 to
-1/16 the settling of the phase after closing sets the figure, and from +1/16 on the locked flag.

While hold is high, C2 settles at the search voltage through its own hold gate with a time constant
near 0.3 us, so the first count, 1.2 us after reset, already sees vtune within a few millivolts of
the search voltage.

Step response
-------------

``step_response(parameters, band, vtune_start, zero_start, phase_step_s, duration_s,
pump_start_s=0)`` starts the model as the closed-loop transistor run starts at closing: the band
fixed, hold low, cp_en high, vcp and vtune at ``vtune_start``, C2 at ``zero_start``, and the first
reference edge ``phase_step_s`` ahead of the divider's edge. It returns the phase error at each
reference edge, the first being ``phase_step_s``.

``pump_start_s`` holds the model's pump current at zero for that long after the start, for a pump
that needs time after cp_en. The present pump stays biased while disabled and acts from the first
comparison, so the loop bench passes none. The loop bench starts the model from the transistor
run's vtune and C2 averaged over the 20 ns before closing, after the charge that the varactors give
up at start-up has landed.

``agreement_pct(model_errors, transistor_errors, phase_step_s, start=0)`` pairs the two traces by
reference edge index from ``start``, over the length of the shorter one, and returns the largest
difference as a percentage of the step. A trace with an unpaired edge, a zero step or fewer than two
common edges is an error.

At tt, from band 17 with vtune and C2 both at 0.5695 V and a 150 ps step, the model's error falls
below 20 ps within 0.2 us, swings to -13 ps and ends at -5 ps after 1.2 us. These figures come
from the model alone.

Against the whole transistor deck, with the charge curve measured at the same corner, the model
gives the figures below (``signoff sim signoff/brusk.toml loop`` at each corner on commit 87a481c,
schematic). The transistor figures come from the same runs. The earlier model of commit 73b71c8,
which took the pump as its currents times the pulse widths, was run outside the bench on the same
traces from the closing state that the bench prints (rounded to 0.1 mV).

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 12 12

   * - Figure
     - tt
     - ss_hot
     - ff_cold
     - sf_cold
     - fs_hot
   * - zero of the charge curve (ps)
     - -6.59
     - -3.77
     - -3.30
     - -20.17
     - 3.51
   * - transistors, mean of the last 20 errors (ps)
     - -8.88
     - 10.25
     - -10.22
     - -25.03
     - 0.59
   * - model, mean of the last 20 errors (ps)
     - -10.78
     - -0.97
     - -9.65
     - -22.49
     - 1.79
   * - agreement (% of the 150 ps step)
     - 1.54
     - 7.83
     - 3.30
     - 7.44
     - 2.17
   * - earlier model, agreement (%)
     - 9.35
     - 5.75
     - 8.98
     - 25.09
     - 3.99

At ss_hot the transistors settle 14 ps above the curve's zero, and the earlier model's pulse-width
mismatch happened to come closer there. The curve's testbench drives the detector's div input from
a divide-by-4 on a clean clock rather than from the running divider chain, and whether that accounts
for the gap has not been checked.

Functions for the benches
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 45 45

   * - Function
     - Returns
   * - ``model.lock_time.lock_time(parameters, phases=None, folder=None)``
     - ``lock_time_us`` (worst), ``closing_phase``, ``cpu_s`` and each run, from a parameters
       object; raises ``LockTimeError`` when a run does not lock, the model stops or the tuning
       table lacks a band
   * - ``model.event.step_response(parameters, band, vtune_start, zero_start, phase_step_s,
       duration_s, pump_start_s=0)``
     - phase error at each reference edge, in seconds
   * - ``model.event.agreement_pct(model_errors, transistor_errors, phase_step_s, start=0)``
     - largest difference of the two traces, in percent of the step
   * - ``model.event.load_parameters(path)``
     - the parameters object of a ``parameters.json``; raises ``ParameterError``
