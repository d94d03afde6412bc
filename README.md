# Brusk

Brusk is a 2.4 GHz integer-N charge-pump PLL on SKY130 at 1.8 V that clocks a 2.4 GS/s
time-interleaved ADC. It multiplies a 100 MHz reference by 24 with a loop bandwidth near 2 MHz, over
1.71 to 1.89 V and -40 to 125 °C. The oscillator is a sinusoidal-switched class-C LC VCO: two NMOS
tail devices take their gates from the tank through MIM feedback capacitors and sit near threshold,
so the tail current flows in squared-sine pulses and is nearly zero at the tank's zero crossings,
where the impulse sensitivity function peaks (*Sinusoidal-switched serial-coupled CMOS LC quadrature
VCO*, sections 2 and 3). Coarse tuning is a 5-bit binary bank of MIM capacitors with NMOS switches,
and fine tuning is an NMOS varactor.

```
 ref_in 100 MHz ─► PFD ═up/dn═► CP ─► LPF ─ vtune ─► VCO core ══ tank: coil ∥ capbank ∥ varactors
                   ▲    │ up_mon/dn_mon  ▲ icp    ▲ vmid, hold          ║ outp/outn
                   │    ▼            BIAS ───────┴─ vb, ib_buf         ▼
 div_out ◄──────── ÷4 ◄── ÷3 ◄── TSPC ÷2 ◄── clk_div ── OUTBUF ── clk_out ──► ADC (200 fF)
                                                      ▲ band[4:0], en_vco, kick, hold, cp_en
```

## Results

Every figure below comes from the transistor schematics (no block is drawn yet) at the corner
named, in the `signoff run signoff/brusk.toml` of one `.ci/run` of commit 99fc946 on a fresh clone
with an empty HOME, which took 35 minutes of wall time on 8 cores. `make loop` runs the same loop
bench alone at tt. Rows that are not met yet, and parts not built yet, are listed in
`signoff/pending`. Noise, jitter and spur figures do not exist yet, because the model and the pump
bench are not built.

### Closed loop

The loop bench searches the band as the sequencer does, with vtune held at 0.3 of vdd, and sweeps
f against vtune at that band. It then steps the pump node of the filter by 20 mV on the running
oscillator, which gives the gain at the lock point, the flatness of the tuning path and the load on
vtune. A trim run of the whole deck with the pump off corrects the preset vtune for the frequency
that the deck itself shows, and measures the charge that the varactors give up to vtune as the
oscillator starts. The closed-loop run starts vtune that much below C2, enables the pump 250 ns
after start, places the first reference edge 150 ps ahead of the divider, and runs 1.2 us more,
with trap integration and at least 50 steps a cycle of the 2.4 GHz clock.

| figure | tt | ss_hot | ff_cold | limit |
|---|---|---|---|---|
| band chosen by the search | 17 | 10 | 23 |  |
| search voltage (V) | 0.540 | 0.513 | 0.567 |  |
| vtune preset at closing (V) | 0.5599 | 0.4933 | 0.5304 |  |
| Kvco at the lock point (MHz/V) | 178.79 | 222.21 | 181.00 |  |
| tuning flatness, 130 ns against 5 to 25 ns after a step (%) | 1.22 | 2.38 | 0.35 |  |
| varactor load on vtune, tank running (pF) | 1.290 | 1.820 | 1.182 |  |
| Icp (uA) | 147.85 | 117.01 | 184.54 |  |
| Icp up/down mismatch at the lock point (%) | -0.57 | -0.99 | -0.71 |  |
| Icp times Kvco (mA MHz/V) | 26.435 | 25.999 | 33.402 |  |
| start-up step of vtune against C2 (mV) | 17.37 | 12.93 | 31.16 |  |
| free-running frequency error at closing (MHz) | 0.137 | 0.127 | 0.103 |  |
| free-running drift at closing (MHz/us) | -0.638 | -1.866 | -0.581 |  |
| phase error at the first comparison (ps) | 158.5 | 152.5 | 159.7 |  |
| mean t_div - t_ref over the last 20 cycles (ps) | -16.50 | -7.46 | -10.54 |  |
| largest \|t_div - t_ref\| over the last 20 cycles (ps) | 17.10, met | 7.69, met | 11.09, met | 20 (`lock_tt` at tt, `lock`) |
| supply power over the same cycles (mW) | 13.767, met | 11.635 | 16.185 | 35 at tt (`power`) |
| processor time of the closed-loop run (s) | 853 | 841 | 873 |  |

![lock transient](doc/lock_tt.png)

The error first grows for about 100 ns after the pump is enabled, while the pump's amplifiers
come up, and then falls into the 20 ps band about 0.7 us after closing. It then stays near the
static phase offset of the detector and pump at this vtune, which takes most of the residual. The
free-running drift at closing misses the 0.1 MHz/us aim at all three corners, because charge still
leaves the filter slowly while the pump is disabled.

loop_cpu_s is the processor time of the closed-loop ngspice run alone, taken from the operating
system's child times, while the other benches of the same sign-off run shared the machine's 8
cores. At tt it was 853 s, within the 15-minute aim, but a design run of the same deck at tt took
1114 s on the same machine, so the figure varies by about a third from run to run. The whole loop
bench, with its block measurements, trim run and pre-run, takes about 35 minutes a corner. KLU is
used on the loop deck: on one build of the deck at tt it gave the same largest error (244.45 ps)
and mean error (-229.56 ps) over the last 20 cycles as the default solver, in 602 s against 662 s.

### Loop filter

R1 and C2 are the reference filter (1 pF, 33 kohm, 50 pF at Icp times Kvco of 7 mA MHz/V) scaled
by the measured 26.4 mA MHz/V at tt. The varactors draw a current of a few mA at twice the
oscillator frequency into vtune, so most of the high-frequency capacitance sits on vtune as C3.

| part | value |
|---|---|
| C1 | 1.0 pF |
| R1 | 8.44 kohm |
| C2 | 196 pF (49 units of 4 pF) |
| R3 | 404 ohm |
| C3 | 3.9 pF, plus the varactor load |

With the loop bench's tt figures (147.85 uA, 178.79 MHz/V, 1.29 pF of varactor load), the linear
model (`model/linear.py`) gives a crossover of 1.32 MHz, 62 degrees of margin, a closed-loop
bandwidth of 2.10 MHz and 0.56 dB of peaking, and 1.46 and 2.67 MHz at 0.7 and 1.3 times that loop
gain. These are model figures, computed outside CI with the kit's nominal capacitor and resistor
values.

### Start-up from power-off

The startup bench brings up the supply, then en_bias, then en_vco with kick 1 us later, and
releases kick after another 1 us. vtune is held at 0.3 of vdd. A 10 uA, 100 ps nudge on one side of
the tank stands in for the noise that starts a real oscillator.

| corner | pump reference settled after en_bias (us) | oscillator start after en_vco (ns) | amplitude 100 ns after kick release (V pk diff) |
|---|---|---|---|
| tt | 0.119 | 23.91 | 1.512 |
| ss_hot | 0.138 | 35.67 | 1.251 |
| ff_cold | 0.100 | 15.06 | 1.735 |
| sf_cold | 0.165 | 41.66 | 1.407 |
| fs_hot | 0.090 | 21.97 | 1.551 |

The rows `startup_bias` (at most 1 us, the sequencer's bias wait) and `startup_amplitude` (at least
1.0 V) are the project's own and are met at every corner.

### Temperature drift

The drift bench chooses the band at -40 °C and tunes at 125 °C, and the reverse, at the corner's
process and supply. Its figure is the least margin of the reached range to 2.4 GHz with vtune held
within the window of 0.3 to 1.1 V. The project's own row `drift_margin` (at least 0 MHz) is not met
yet. With the gates of the varactors on the tank, the varactor's threshold moves the band by about
45 MHz over temperature at ss_hot (estimated from these ranges and the loop bench's sweep), more
than the fine range below the search voltage can take.

| corner | band at -40 °C | range at 125 °C (GHz) | band at 125 °C | range at -40 °C (GHz) | margin (MHz) |
|---|---|---|---|---|---|
| tt | 18 | 2.2981 to 2.4137 | 15 | 2.3947 to 2.4951 | 5.33 |
| ss_hot | 13 | 2.2994 to 2.4008 | 10 | 2.4159 to 2.4914 | -15.89 |
| ff_cold | 23 | 2.3208 to 2.4509 | 21 | 2.3768 to 2.4975 | 23.21 |
| sf_cold | 19 | 2.3037 to 2.4157 | 16 | 2.4120 to 2.5011 | -11.95 |
| fs_hot | 16 | 2.3090 to 2.4298 | 14 | 2.3829 to 2.4899 | 17.14 |

## Using it

The project needs ngspice 45, the SKY130 PDK under `$PDK_ROOT` and the `signoff` command, which is
the project's sign-off. Only a run whose last line reads SIGNOFF PASS is signed off. Until every row
is met, a run ends in SIGNOFF OPEN, and the rows and parts still open are listed in `signoff/pending`.

| command | what it does |
|---|---|
| `make loop` | installs the Python packages and runs the closed loop at tt on transistors (`CORNER=` picks another corner), then plots the lock transient into `doc/lock_tt.png` |
| `make vco` | runs the oscillator bench at tt on transistors (`CORNER=` picks another corner) and plots the tuning curves into `doc/tuning_tt.png` |
| `make gain-sweep` | runs the model bench at tt and writes the loop-gain sweep table into `doc/loop_model.rst` |
| `make crossings` | runs the vco, startup, pump, outbuf and divider benches once at the four corner crossings of `signoff/crossings/crossings.toml`, outside CI and never as a sign-off (results in `doc/crossings.rst`) |
| `make test` | installs the Python packages and runs the unit tests of the measurement code and the loop model |
| `.ci/run` | `make test`, then `signoff run` on each configuration in `signoff/`, then prints `signoff/pending` |

## Layout of the project

| folder | contents |
|---|---|
| `blocks/` | one SPICE subcircuit a leaf cell, and the two levels above (`brusk_vco`, `brusk_pll`) |
| `benches/` | the command benches, their ngspice decks and the waveform measurement code |
| `model/` | the linear loop model, the filter fit and sizing, and the loop-gain sweep |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | the design review table, the design failures met, and plots |
| `tests/` | unit tests, and their inputs under `tests/cases/` |
