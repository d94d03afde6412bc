Phase noise and jitter
======================

The phase noise of the oscillator and the jitter of the locked loop are estimates. ngspice has no
periodic noise analysis and its devices are silent in transient, so the oscillator's noise is built
from two simulated quantities by the method of Hajimiri and Lee (*A general theory of phase noise in
electrical oscillators*): the impulse sensitivity function
(ISF) of the running tank, measured with small charge kicks, and the noise current of every device
into the tank at points of the cycle, from ``.noise``. The loop then shapes this noise and the noise
of the pump, the filter resistors, the divider, the detector, the supply and the reference through
its closed-loop response, and the output buffer adds its own noise outside the loop. The jitter of a
noiseless transient is never used as random jitter.

The code is ``benches/noise.py`` (simulations and the oscillator) and ``model/noise.py`` (the loop).
The model bench calls ``benches.noise.estimate(corner, code, vtune, loop, pump_on_s, divider_delay_s)``
with the band and vtune of the lock point and a ``model.linear.Loop``. It returns a dict of figures and
writes ``phase_noise.csv`` (each source's spectrum at the output, 1 kHz to 100 MHz) in the run folder.

Oscillator
----------

Impulse sensitivity
~~~~~~~~~~~~~~~~~~~

One transient of the oscillator at the lock point (band and vtune held, bias, buffer and first
divider as load) carries 28 triangular current pulses of 10 fC and 20 ps base, injected between outn
and outp. The first comes at 65 ns, once amplitude and tail bias have settled, and the spacing is
9.618 cycles of 2.4 GHz, so the kicks land at phases spread over the whole cycle. A frequency a few
tenths of a percent off can bring that spacing to a simple ratio of the period (9.600 cycles at
2.3955 GHz, where the 28 kicks fall on five phases), so the bench checks the condition number of the
Fourier basis at the kick phases. Above 5 it runs the kicks once more (``noise_isf_again`` in the
run folder), spaced for the frequency of the settled cycles before the first kick, and fails if the
phases are still clustered. The step is 4 ps (104 a cycle) with trap.

Every zero crossing of the differential tank voltage from just before the first kick is fitted by a
fourth-order polynomial in the crossing count (the slow drift of the free-running frequency), an
offset between rising and falling crossings, and one step at each kick. Crossings within five cycles
after a kick carry its amplitude transient and are left out of the fit. A step of Δt in the crossing
times is a phase shift of −2πΔt/T, and the ISF at the kick's phase (counted from the preceding rising
crossing) is that shift times q_max/Δq. A five-harmonic Fourier series through the kicks gives the
ISF at any phase.

q_max is the tank capacitance times the peak differential amplitude. The capacitance is 1/(ω0²L)
with the coil's inductance at the corner, so it includes every device on the tank. q_max cancels in
the phase noise, because the ISF is measured per unit of q_max, and it is printed for reference.

The circuit is symmetric, so Γ(x + π) = −Γ(x) and the ISF has no mean for a differential kick. The
measured mean (``isf_mean``) is a check of the fit.

Device noise
~~~~~~~~~~~~

The settled cycle just before the first kick is sampled at 32 equal phases. At each phase the tank
nodes are held by voltage sources at the waveform's values, and the inner nodes of the core (top, the
tail gates tg1 and tg2, the tail sources src1 and src2) are held at theirs through 1 kH inductors,
which fix the operating point and leave those nodes' own impedance at the noise frequencies. The rest
of the circuit takes its DC operating point. The differential short-circuit noise current
(i(vp) − i(vn))/2 is the output of ``.noise`` at 10 kHz and 1 MHz and at the first five harmonics
of the oscillation frequency. The default solver is used, because KLU breaks ``.noise``.

The white noise near harmonic n reaches the phase through harmonic n of the effective ISF,
Γ(x)·√S(x, nf0), where S is the density at that phase. The coil's series resistance, the bank
switches and the varactor channels reach the tank through the coil or through capacitors, so their
noise at 1 MHz is not their noise near the carrier. Near DC the white density at 1 MHz is used. The
flicker part of every device (its ``1overf`` components) at 10 kHz reaches the phase through the mean
of its effective ISF and is taken to fall as 1/f. For each source

    L(Δf) = [c0² S_w(0) + Σ_n c_n²/2 · S(nf0) + c0,fl² S_fl(Δf)] / (2 q_max² (2πΔf)²)

with one-sided densities, and the sources add in power. For a stationary white source this is
Γ_rms² (i_n²/Δf) / (2 q_max² Δω²).

The sources are grouped as follows.

=========== ==========================================================================
group       devices
=========== ==========================================================================
varactors   XMvp, XMvn
tail        XMt1, XMt2, their gate feeds XRg1, XRg2, XRb and the pass device XMpass
pair        XMp1, XMp2, XMn1, XMn2
coil        series resistance and substrate resistors of brusk_coil
bank        every device of brusk_capbank
feed        supply feed resistors XRt0 to XRt2
bias        brusk_bias, whose noise reaches the tail gates through vb
regulator   every device of the oscillator's regulator (xldo in brusk_vco), once it is
            placed, and empty before
other       output buffer, first divider, enable and kick logic
=========== ==========================================================================

Common mode through top
~~~~~~~~~~~~~~~~~~~~~~~

The varactors' gates sit on the tank and their channels on vtune, and the tank's common mode follows
the node top that feeds the cross-coupled pair. Noise on top therefore tunes the oscillator, and
neither the differential short-circuit current above nor the differential kicks see it. This path is
taken as frequency noise K_top·v_n(f), where v_n is the noise density at top and K_top the
oscillator's sensitivity to top, so that

    L(Δf) = (K_top·v_n(Δf))² / (2Δf²)

free-running, through the loop's high-pass like the oscillator's other sources. The groups that act
through top alone, the feed and the regulator (``TOP_COUNTED``), are part of the free-running
oscillator, so ``pn_1mhz_dbc``, ``fom_db`` and ``jitter_ps`` include them. The other groups are
printed through top but not counted, for the reason given below.

K_top comes from the kicked oscillator run. After the supply step's window a 0.4 mA current step
(100 ps edge) is injected into top, and the frequency and top's mean voltage are taken over
``push_figures``' windows around it, each less the drift that the two windows ahead of it show.
K_top is the change of frequency over the change of top. A step of top under 3 mV, or a missing
trace, fails. The step adds 35 ns to the run.

v_n comes from ``.noise`` with top as the output at each of the 32 frozen points of the cycle, from
10 kHz to 20 MHz at 10 points a decade (which holds 1 MHz). The deck (``noise_top.sp``) is that of
the device noise, except that the tank is held at the waveform through 1 kH inductors, as the inner
nodes are, in place of voltage sources. Sources would short the tank's common mode at the noise
frequencies and keep the noise of the tail and of the bias away from top. Each device's density at
top is grouped as above and averaged over the points. Outside the sweep the density is held at its
end values. The regulator's devices are grouped once the regulator feeds top, and its part alone is
then printed.

K_top is exact for noise that reaches the oscillator through top alone, which is the feed's and the
regulator's. The core's own devices also move the tank's common mode and amplitude directly, so for
them the path through top is a rough estimate, and its error can have either sign (see the checks
below). The average of the density over the cycle is also an upper bound for a source that is slow
beside the cycle (the bias, the feed, every flicker component), because it adds the transfers of
the points in power where their mean would apply.

A 30 uA step into vb on the schematic at tt raised vb by about 26 mV and lowered top by about 3 mV,
which through K_top predicts 1.4 MHz, while the frequency moved by under 0.1 MHz. A 0.2 mA step out
of each tail source moved it 2.6 times as far as K_top predicts. The bias's and the core's own parts
through top are therefore printed (``pn_top_<group>_dbc``, and ``pn_top_uncounted_dbc`` for their sum)
and left out of the oscillator's figures, and each of them still needs a sensitivity of its own.
Counted through top, the bias alone would give −108.7 dBc/Hz at tt (commit af56827).

================================ ==============================================================
figure                           meaning
================================ ==============================================================
``top_sensitivity_mhz_per_v``    K_top at the lock point
``top_step_mv``                  step of top's mean voltage that K_top comes from
``top_noise_nv``                 noise density at top at 1 MHz, every group (nV/√Hz)
``top_noise_<group>_nv``         the same, one group
``pn_top_dbc``                   L(1 MHz) through top, free-running, the counted groups
``pn_top_<group>_dbc``           the same, one group
``pn_top_uncounted_dbc``         the same, the groups left out of the oscillator's figures
``jitter_top_ps``                jitter through top, closed loop, every group
``jitter_vco_top_<group>_ps``    the same, one group
``top_noise_cpu_s``              processor time of the ``.noise`` run at top
``points_cpu_s``                 processor time of the device noise run into the tank
``top_components_missing``       NaN channel components of bank switches left out at top
================================ ==============================================================

Power and figure of merit
~~~~~~~~~~~~~~~~~~~~~~~~~

The oscillator's power is vdd times the mean current of its own supply (core and bank) over the ten
settled cycles before the first kick. The figure of merit is
FoM = L(1 MHz) − 20 log(f0/1 MHz) + 10 log(P/1 mW).

Loop
----

Each source is taken to the output phase through the linear loop of ``model/linear.py``, with
H = G/(1 + G) and G(s) = Icp·Kvco·Z(s)/(N·s).

============ ============================================================ ==================
source       input                                                        transfer
============ ============================================================ ==================
oscillator   L(f) of each group above                                     \|1 − H\|²
pump         ``.noise`` of brusk_cp with both sources on at the lock      N²\|H\|² (2π/Icp)²
             vtune, gated by the PFD's reset overlap
R1, R3       4kTR, through their open-loop transfer to vtune              (Kvco/f)² \|1 − H\|²
divider      estimate from the divider's delay and edge rate              N²\|H\|²
reference    stated: −145 dBc/Hz at 10 kHz, −155 dBc/Hz from 100 kHz      N²\|H\|²
============ ============================================================ ==================

The pump's sources reach vtune only while both are on, for the reset overlap t_on of each reference
cycle (206 ps at tt by default). This gating, of duty d = t_on·f_ref, folds the on-state noise near
every harmonic k of f_ref down with weight (d·sinc(πkd))², so white noise is scaled by about d and
slow noise by d². The ``.noise`` sweep runs from 1 kHz to 100 GHz.

The divider's noise is an estimate, not a simulation. Each edge time along the chain's delay t_d
adds kT/C of noise at a node (C = 5 fF), turned into time by the slew vdd/t_edge (t_edge = 30 ps),
so σ² = (t_d/t_edge)(kT/C)/(vdd/t_edge)². With t_d = 400 ps at 1.8 V this is about 55 fs an edge,
white and sampled at f_ref.

Edge timing noise
~~~~~~~~~~~~~~~~~

The output buffer and the detector are driven circuits, so their noise is timing noise of their
edges. Each path is taken node by node. A transient gives every node's waveform, and at the moment
when one node of the path crosses mid-supply every node of the block is held at its waveform's value
through a 1 kH inductor, as the oscillator's inner nodes are, with the driving inputs held by
sources. ``.noise`` then gives the voltage density at that node from 1 kHz to 100 GHz, and the
waveform gives its slew there.

Each node counts the devices of its own stage: those reached from the node through drains, sources,
resistors and capacitors, short of the supplies and of the path's other nodes. The noise of an
upstream stage that is still switching also reaches the node through its gain, but that noise is
counted at its own node already. The buffer's slicer output s1 is the exception. It counts every
device of the buffer and of brusk_bias, because the noise of the CML stage, the coupling network and
the duty loop's integrator reaches the edge through the slicer's input, which is not a switching
node. ngspice gives NaN for the channel noise of a device that is on with no drain-source voltage in
the ff models at −40 °C (the buffer's output nfet while clk_out is low). Such a component is left out
and counted (``buffer_components_missing``, ``detector_components_missing``) when its device has no
terminal on the frozen node, and any other NaN fails.

A frozen node would integrate its noise current over its own time constant, which is far longer
than its edge. A switching node integrates only over its transition, t_e = vdd/slew, so the density
is held below f_e = 1/(π²t_e) at no more than its level at f_e. For a node that is a capacitance
charged by a white current S_i this gives exactly S_i·t_e/(2C²), the variance that the current
builds over the transition. The white part of the held density, integrated, over the slew squared is
the node's timing variance σ². Its flicker part (the ``1overf`` components at 10 kHz, scaled by the
same hold at f_e) over the slew squared gives a timing density that falls as 1/f. The nodes of a path
add in power.

Each edge's white timing noise is independent of the next, so a path sampled at rate f_s gives
L = (2πf_s)²σ²/f_s over its Nyquist band, and the flicker gives L = (2πf_s)²S_t(f)/2.

============ =========================================== =========================================
path         transient                                   nodes, each at its crossing
============ =========================================== =========================================
buffer       the kicked oscillator run above, at the     s1 rising, s2 falling, clk_out rising
             last rising clk_out edge before the first   (the tank held by sources, 200 fF and the
             kick, f_s = f0                              wire on clk_out, the divide-by-2 on
                                                         clk_div)
detector up  ``noise_detector``: brusk_pfd with          ref_b, ref_i, s_ref, qs_ref, qb_ref,
             brusk_cp at the lock vtune, ref and div     q_ref, up_pass, upb (the up switch's gate)
             from 50 ps edges through two kit
             inverters each, together, f_s = f_ref
detector dn  the same run                                div_b, div_i, s_div, qs_div, qb_div,
                                                         q_div, dn_mid, dn (the down switch's gate)
============ =========================================== =========================================

The detector counts its own devices alone. The pump's noise is the pump's source above and the
reference's buffer is in the stated reference. The two detector paths add in power. The reset path
moves both pulses' ends alike and leaves no net charge, so it is left out.

Supply
~~~~~~

The kicked oscillator run ends with a 20 mV step on vdd (oscillator, bias, buffer and first divider
together) 25 ns after the kicks' stretch, and ``push_figures`` of the tuning bench gives the pushing
from the frequency either side of it, less the drift ahead of it. The kick fit and the frozen points
use the run up to the kicks' end only. White noise of SUPPLY_NOISE_V = 100 nV/√Hz on vdd is then
frequency noise of K_push·100 nV/√Hz, L = (K_push·v_n)²/(2f²) free-running, through the loop's
high-pass. ``jitter_per_100nv_ps`` is the supply's part alone at 100 nV/√Hz.

While the tank is fed from vdd the pushing is about −320 MHz/V, and the supply's part alone is over
2.6 ps. The row's figure ``jitter_ps`` then takes every source but the supply, and
``jitter_with_supply_ps`` gives the total with it.

The jitter is √(2∫L(f)df)/(2πf0) over 10 kHz to 20 MHz, by source and in total.

Results
-------

These figures are from the design before the varactor was doubled and the filter scaled to the new
gain (commit 94b0357). The present design's figures at every corner are in the README, from the CI
run named there.

Every figure below is an estimate on the transistor schematics (no block is drawn). They come from
the command bench ``noise`` of ``signoff/brusk.toml`` at commit 07f0046, run two corners at a time as
``signoff sim signoff/brusk.toml noise --corner tt,ss_hot -j 2 --out build/signoff/noise_final1``,
then with ``--corner ff_cold,sf_cold`` into ``noise_final2`` and ``--corner fs_hot`` into
``noise_final3``. The bench searches the band and finds vtune at lock from a static sweep, measures
Icp, and calls ``estimate`` with the filter of brusk_lpf (C1 1.0 pF, R1 8.44 kΩ, C2 196 pF, R3 404 Ω,
C3 3.9 pF plus 1.3 pF of varactor load), 206 ps of pump on-time and 400 ps of divider delay at every
corner. Its lock point and gain therefore differ slightly from the loop bench's, which measures the
gain with a vtune step. The processor time is that of the estimate alone (ngspice and Python) on one
thread, while other runs shared the machine.

================================ ======== ======== ======== ======== ========
figure                                 tt   ss_hot  ff_cold  sf_cold   fs_hot
================================ ======== ======== ======== ======== ========
band code                              17       10       23       19       14
vtune at lock (V)                   0.573    0.495    0.557    0.475    0.589
Kvco, static sweep (MHz/V)            176      243      182      211      196
Icp (uA)                              148      117      185      143      147
oscillator frequency (GHz)          2.402    2.400    2.401    2.401    2.401
amplitude, peak differential (V)    1.487    1.281    1.677    1.357    1.544
q_max (pC)                           3.27     2.73     3.80     2.98     3.39
kick, share of q_max (%)             0.31     0.37     0.26     0.34     0.29
ISF rms                              0.82     0.80     1.00     0.92     0.79
ISF mean                            0.009    0.002    0.010    0.002    0.002
oscillator power (mW)                7.87     6.63     9.46     6.17     9.41
L(1 MHz), total (dBc/Hz)           -124.9   -123.0   -120.5   -122.1   -124.1
L(1 MHz), tail                     -128.7   -126.9   -121.9   -125.3   -127.2
L(1 MHz), pair                     -129.2   -127.1   -128.6   -126.0   -128.9
L(1 MHz), coil                     -133.9   -131.2   -135.7   -133.6   -133.4
L(1 MHz), feed                     -137.9   -137.6   -138.1   -139.3   -137.9
L(1 MHz), bank                     -143.2   -140.6   -147.0   -142.2   -142.9
L(1 MHz), varactors                -146.6   -145.5   -142.2   -143.9   -147.5
L(1 MHz), bias                     -146.3   -157.1   -131.8   -153.8   -170.3
L(1 MHz), other                    -160.0   -160.9   -157.9   -159.4   -161.1
FoM (dB)                           -183.6   -182.3   -178.3   -181.8   -182.0
jitter, total (ps)                  0.237    0.322    0.228    0.248    0.272
jitter, oscillator                  0.068    0.083    0.103    0.090    0.073
jitter, pump                        0.159    0.205    0.148    0.167    0.178
jitter, R1                          0.144    0.218    0.115    0.141    0.175
jitter, R3                          0.032    0.048    0.025    0.031    0.039
jitter, divider                     0.012    0.015    0.012    0.012    0.014
jitter, reference                   0.064    0.067    0.072    0.069    0.067
processor time of estimate (s)        105      102      132      101      104
================================ ======== ======== ======== ======== ========

The oscillator meets the design targets of −123 dBc/Hz at tt and −118 dBc/Hz at every corner,
with 12 dB or more of margin to the −108 dBc/Hz limit. The tail and the cross-coupled pair give most
of its noise, followed by the coil. At ff_cold the tail's share grows, and the bias reaches
−131.8 dBc/Hz, mostly flicker noise of its beta multiplier that reaches the tail gates through vb.
The figure of merit at tt meets the −182 dB design target.

The jitter at tt is 0.237 ps against the 0.4 ps budget, and each source is within its share of it
(the filter's R1 and R3 together give 0.147 ps against 0.15 ps). The pump and R1 give most of it. At
ss_hot the lower Icp and higher Kvco raise both.

.. image:: phase_noise_tt.png

The plot comes from the model bench at tt of commit af56827 and includes the buffer, the detector,
the supply and the noise at top (``make noise`` makes it again from a fresh run).

Buffer, detector and supply
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The figures below are estimates on the schematics with the extracted bank, from
``signoff sim signoff/brusk.toml model --corner tt,ss_hot -j 2`` at commit f8148b4, on the
oscillator whose tank is fed from vdd. The other figures of those runs (lock point, bandwidth,
peaking, lock time, oscillator phase noise) equal the README's.

================================== ========= =========
figure                                    tt    ss_hot
================================== ========= =========
pushing at lock (MHz/V)               -320.5    -310.2
supply alone at 100 nV/√Hz (ps)        2.643     2.629
buffer edge, white (fs)                145.5     148.8
buffer flicker (fs²)                    3.48      2.85
detector edge, both paths (fs)         329.2     512.0
detector flicker (fs²)                  1448      4151
jitter, buffer (ps)                    0.019     0.020
jitter, detector (ps)                  0.119     0.201
jitter, pump (ps)                      0.173     0.247
jitter, R1 (ps)                        0.206     0.289
jitter, oscillator (ps)                0.089     0.102
jitter, reference (ps)                 0.067     0.070
jitter, total (ps)                     2.663     2.668
jitter, total less supply (ps)         0.323     0.457
processor time, detector runs (s)       14.0      16.7
processor time, buffer run (s)           0.8       1.2
processor time, kicked run (s)          64.3      76.4
================================== ========= =========

The supply dominates. White noise of 100 nV/√Hz through −320 MHz/V gives 2.64 ps at tt, so the
``jitter`` row (1.5 ps at tt) is missed until the pushing is within about ±178 MHz/V, and the
supply's 0.15 ps share in the architecture's noise and jitter budget needs ±18 MHz/V. At ±30 MHz/V
the supply gives about 0.25 ps. The loop's \|1 − H\|² at tt is 0.5 at 1 MHz and peaks near 1.7 at
3 MHz, so the supply gives about twice the 1.4 ps of a hand estimate that takes the loop as a sharp
cut at 2 MHz.

The detector's two paths of eight nodes give 329 fs an edge at tt, and their flicker, mostly from the
flip-flops' slave nodes s_ref and s_div and from dn_mid, rises above the white part below about
100 kHz. Together with the pump they give 0.21 ps against the budget's 0.25 ps for the detector
and pump. The buffer's edge is 146 fs at tt, nearly all at the slicer's output, where the input
stage's and the duty loop's noise comes in, and it gives 0.02 ps, well within the 0.1 ps share.

The same functions of commit f8148b4, run outside signoff with the header of each corner and the
lock point of the README's loop table (band 20 at 0.5541 V, band 20 at 0.5348 V, band 12 at
0.6075 V), give the following. At ff_cold one NaN component (the buffer's output nfet while s1
crosses) is left out.

================================== ========= ========= =========
figure                               ff_cold   sf_cold    fs_hot
================================== ========= ========= =========
pushing at lock (MHz/V)               -349.2    -398.8    -269.4
buffer edge, white (fs)                100.3     247.2     107.5
detector edge, both paths (fs)         329.9     254.4     354.5
================================== ========= ========= =========

Common mode through top, results
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The figures below are estimates on the schematics with the extracted bank, from
``signoff sim signoff/brusk.toml model --corner tt,ss_hot -j 2`` at commit af56827, on the
oscillator whose top is fed from vdd through its feed resistors. The lock point, bandwidth, peaking
and lock time equal the README's, and the pushing and the jitter of the pump, R1, the reference, the
buffer and the detector equal the table above. The density is at 1 MHz and L is free-running at
1 MHz.

================================== ========= =========
figure                                    tt    ss_hot
================================== ========= =========
K_top (MHz/V)                         -465.5    -458.2
step of top (mV)                       15.63     17.88
noise at top, total (nV/√Hz)           11.75     11.81
noise at top, bias                     11.19     11.18
noise at top, tail                     3.334     3.464
noise at top, pair                     1.229     1.346
noise at top, feed                     0.570     0.755
noise at top, coil                     0.071     0.069
L through top, total (dBc/Hz)         -108.2    -108.3
L through top, bias                   -108.7    -108.8
L through top, tail                   -119.2    -119.0
L through top, pair                   -127.9    -127.2
L through top, feed                   -134.5    -132.2
L(1 MHz), whole oscillator            -108.08   -108.14
FoM (dB)                              -166.54   -167.45
jitter through top (ps)                0.429     0.423
jitter through top, bias (ps)          0.408     0.400
jitter through top, tail (ps)          0.121     0.126
jitter, oscillator (ps)                0.438     0.435
jitter, total (ps)                     2.697     2.702
processor time, noise at top (s)        12.6      12.8
processor time, kicked run (s)          70.2      68.2
================================== ========= =========

The bank, the varactors and the other devices give under 0.01 nV/√Hz at top, and no component was
left out. Through top the bias dominates, at 30 nV/√Hz on vb and about 0.37 V/V from vb to top in
power over the cycle. With it the oscillator is at −108.1 dBc/Hz against the −108 dBc/Hz row, and
the figure of merit misses the −172 dB row at tt. Without the bias's part the oscillator would be
about −117.0 dBc/Hz at tt and −116.5 dBc/Hz at ss_hot.

Two design runs of the kicked deck at tt (commit af56827, schematic, band 16 at 0.5647 V, no kicks)
checked K_top against steps inside the core. A 30 µA step into vb raised vb by about 26 mV and
lowered top by about 3 mV, which at K_top would be +1.4 MHz, but the frequency moved by under
0.1 MHz. A 0.2 mA step out of each tail source lowered top by about 4.0 mV and raised the frequency
by 4.75 MHz, 2.6 times what K_top gives. The bias's part through top is therefore far above what vb
does to the frequency, and the tail's may be below it. The drift of the settling tail bias limits
both runs to about 0.5 mV and 0.05 MHz.

Checks and limits
-----------------

The ISF was measured at tt with kicks of 10 fC (0.31 % of q_max) and 20 fC (0.61 %) in a design run
with the same deck, at band 17 and vtune 0.5457 V. The two fits differ by 0.024 rms (the ISF's own rms is 0.82), and the phase noise
by 0.02 dB, so the kicks are small enough. The single kicks scatter by 0.09 rms around the fit, because
the tail bias recovers from each kick over about 15 ns, longer than the spacing. Refitting the tt run
with three or seven cycles left out after each kick, or with a sixth-order drift, moves the ISF's rms
by under 1 %.

Taking the density at 1 MHz for every harmonic, in place of the density near each harmonic, gives
−106.7 dBc/Hz at tt from the same run. The coil then reaches −113.1 dBc/Hz, because at 1 MHz its series
resistance is shorted by the coil's own low impedance, and the tail reaches −115.9 dBc/Hz, because its
source capacitor no longer shunts its noise. Neither is the noise that the tank sees near the carrier.

At ff_cold ngspice gives NaN for the channel noise of a bank switch that is on, with no voltage
across it, in these models at −40 °C (a single device at 1.89 V of gate drive shows it at exactly
0 V and not at 10 mV). That component alone is left out and counted in
``bank_switch_components_missing``; any other NaN fails the run. The switches' other noise stays in,
and the bank is 17 dB or more below the total at the other corners.

The estimate leaves out these effects:

- the common-mode response of the tank to noise that does not reach top, such as the tail's
  low-frequency noise at the tail sources (top is the only common-mode path counted),
- the sign of each device's transfer to the tank, which is taken as constant over the cycle,
- noise on vtune from anything but the pump and the filter resistors (vtune is held by a source in
  the oscillator's runs),
- the bias's noise outside the pump and the buffer,
- supply noise on any path but the oscillator's pushing (the buffer's and the detector's delays
  also follow vdd).
