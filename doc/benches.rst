Benches
=======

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
