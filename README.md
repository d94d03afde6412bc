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

@RESULTS@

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
