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
named, in one run of `signoff run signoff/brusk.toml` as `.ci/run` makes it from a fresh clone
(RUN_NAME). `make loop` runs the same loop bench alone at tt. Rows that are not met yet, and parts
not built yet, are listed in `signoff/pending`. Noise, jitter and spur figures do not exist yet,
because the model and the pump bench are not built.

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
ROWS

![lock transient](doc/lock_tt.png)

From the 150 ps step the loop settles within about 0.9 us. At tt the error then stays near the
static phase offset of the pump and detector at this vtune, which takes most of the residual. The
free-running drift at closing misses the 0.1 MHz/us aim at tt and ss_hot, because charge still
leaves the filter slowly with the pump disabled. loop_cpu_s is the processor time of the closed-loop
ngspice run alone, taken from the operating system's child times, while the other benches of the
same sign-off run shared the machine's 8 cores. CPU_NOTE KLU is used on the loop deck: on one
build of the deck at tt it gave the same largest error (244.45 ps) and mean error (-229.56 ps) over
the last 20 cycles as the default solver, in 602 s against 662 s.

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
gain. These are model figures with the kit's nominal capacitor and resistor values.

### Start-up from power-off

The startup bench brings up the supply, then en_bias, then en_vco with kick 1 us later, and
releases kick after another 1 us. vtune is held at 0.3 of vdd. A 10 uA, 100 ps nudge on one side of
the tank stands in for the noise that starts a real oscillator.

| corner | pump reference settled after en_bias (us) | oscillator start after en_vco (ns) | amplitude 100 ns after kick release (V pk diff) |
|---|---|---|---|
STARTUP

The rows `startup_bias` (at most 1 us, the sequencer's bias wait) and `startup_amplitude` (at least
1.0 V) are the project's own and are met at every corner.

### Temperature drift

The drift bench chooses the band at -40 °C and tunes at 125 °C, and the reverse, at the corner's
process and supply. Its figure is the least margin of the reached range to 2.4 GHz with vtune held
within the window of 0.3 to 1.1 V. The project's own row `drift_margin` (at least 0 MHz) is not met
yet. With the gates of the varactors on the tank, the varactor's threshold moves the band by about
45 MHz over temperature at ss_hot, more than the fine range below the search voltage can take.

| corner | band at -40 °C | range at 125 °C (GHz) | band at 125 °C | range at -40 °C (GHz) | margin (MHz) |
|---|---|---|---|---|---|
DRIFT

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
