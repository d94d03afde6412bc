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
named, in one run of `signoff run signoff/brusk.toml` as `.ci/run` makes it, from a fresh clone.
`make loop` runs the same loop bench alone at tt. Rows that are not met yet, and parts not built
yet, are listed in `signoff/pending`. Noise, jitter and spur figures do not exist yet, because the
model and the pump bench are not built.

### Closed loop at tt

The loop bench first measures the blocks at the corner, then runs the whole PLL on transistors. The
oscillator starts at the preset band and vtune with the pump disabled, the pump is enabled after
60 ns, and the first reference edge then leads the divider by 500 ps. The run lasts 2 us after the
pump is enabled, with trap integration and at least 50 steps a cycle of the 2.4 GHz clock.

| figure | value | limit | run |
|---|---|---|---|
| largest \|t_div - t_ref\| over the last 20 reference cycles | 48.6 ps, not met | 20 ps (`lock_tt`) | loop bench, tt, schematic |
| supply power, same 20 cycles | 13.6 mW, met | 35 mW (`power`) | loop bench, tt, schematic |
| preset band and vtune at lock | 16, 0.966 V | | loop bench, tt, schematic |
| Kvco at the preset band, near lock | 92.8 MHz/V | | loop bench, tt, schematic |
| Icp, and up/down mismatch at the lock vtune | 151.4 uA, -0.12 % | | loop bench, tt, schematic |
| phase error at the first comparison | 500 ps | | loop bench, tt, schematic |

![lock transient](doc/lock_tt.png)

The loop pulls in but does not settle within 2 us. At lock the oscillator's gain is 93 MHz/V, about
twice the 47 MHz/V that the filter (1 pF, 33 kohm, 50 pF, 10 kohm, 0.3 pF) was sized for, and the
varactors add about 2 pF on vtune behind R3. The loop therefore rings with a period near 1 us, and
`lock_tt` stays on the pending list until the filter or the pump current is sized again for the
measured gain. The history of this row is in `doc/design_failures.rst`.

The closed-loop deck at tt took 31 minutes of wall time on one thread (loop_cpu_s, timed around the ngspice call), while the other benches of the same sign-off run shared the machine's 8 cores. It misses the 15-minute aim: the deck has about 240 kit transistors, and 2.06 us at an 8.3 ps step is about 250,000 time points. The block measurements before it take about 8 minutes more.

### Start-up from power-off

The startup bench brings up the supply, then en_bias, then en_vco with kick 1 us later, and
releases kick after another 1 us, as the sequencer does. A 10 uA, 100 ps nudge on one side of the
tank stands in for the noise that starts a real oscillator.

| corner | pump reference settled after en_bias (us) | oscillator start after en_vco (ns) | amplitude 100 ns after kick release (V pk diff) |
|---|---|---|---|
| tt | 0.33 | 22.9 | 1.52 |
| ss_hot | 0.45 | 33.7 | 1.26 |
| ff_cold | 0.17 | 14.5 | 1.75 |
| sf_cold | 0.25 | 42.1 | 1.42 |
| fs_hot | 0.37 | 20.6 | 1.57 |

The rows `startup_bias` (at most 1 us, the sequencer's bias wait) and `startup_amplitude` (at least
1.0 V) are the project's own and are met at every corner.

### Temperature drift

The drift bench chooses the band at -40 °C and tunes at 125 °C, and the reverse, at the corner's
process and supply. Its figure is the least margin of the reached range to 2.4 GHz with vtune held
within 0.3 to 1.5 V. The project's own row `drift_margin` (at least 0 MHz) is not met yet.

| corner | band at -40 °C | range at 125 °C (GHz) | band at 125 °C | range at -40 °C (GHz) | margin (MHz) |
|---|---|---|---|---|---|
| tt | 16 | 2.3449 to 2.4062 | 14 | 2.4027 to 2.4669 | -2.7 |
| ss_hot | 10 | 2.3349 to 2.4042 | 8 | 2.4008 to 2.4716 | -0.8 |
| ff_cold | 24 | 2.3569 to 2.4101 | 23 | 2.3774 to 2.4333 | 10.2 |
| sf_cold | 18 | 2.3317 to 2.3912 | 16 | 2.3936 to 2.4551 | -8.8 |
| fs_hot | 15 | 2.3440 to 2.4054 | 13 | 2.3963 to 2.4608 | 3.6 |

## Using it

The project needs ngspice 45, the SKY130 PDK under `$PDK_ROOT` and the `signoff` command, which is
the project's sign-off. Only a run whose last line reads SIGNOFF PASS is signed off. Until every row
is met, a run ends in SIGNOFF OPEN, and the rows and parts still open are listed in `signoff/pending`.

| command | what it does |
|---|---|
| `make loop` | installs the Python packages and runs the closed loop at tt on transistors (`CORNER=` picks another corner), then plots the lock transient into `doc/lock_tt.png` |
| `make test` | installs the Python packages and runs the unit tests of the measurement code and the loop model |
| `.ci/run` | `make test`, then `signoff run` on each configuration in `signoff/`, then prints `signoff/pending` |

## Layout of the project

| folder | contents |
|---|---|
| `blocks/` | one SPICE subcircuit a leaf cell, and the two levels above (`brusk_vco`, `brusk_pll`) |
| `benches/` | the command benches, their ngspice decks and the waveform measurement code |
| `model/` | the linear loop model used to size the filter |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | the design review table, the design failures met, and plots |
| `tests/` | unit tests, and their inputs under `tests/cases/` |
