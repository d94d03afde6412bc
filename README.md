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

Every figure below comes from one `.ci/run` of commit 367357d on a fresh clone with an empty HOME,
in its `signoff run signoff/brusk.toml`, which took 71 minutes (4257 s) of wall time on 8 cores. Its spec stage
ended OPEN, with every row met except those on the pending list, but the run ended SIGNOFF FAIL:
the patch of `fault_varactor_to_vss` no longer applied after a comment line in
`blocks/brusk_vco_core.spice` had changed. The other two faults, `fault_c2_tenth` and
`fault_search_sign`, were caught in that run. The patch was mended in commit 56def24, and in
`signoff run signoff/brusk.toml --only faults` on a fresh clone of that commit the varactor fault
failed `bands_overlap` at all five corners (-38739 to -340042 %). No block is
drawn yet, so the transistor figures come from the schematics. The rows `lock_time`, `bandwidth`,
`peaking`, `jitter`, `vco_phase_noise` and `vco_fom` come from the loop model with block parameters
measured on the schematics at the same corner, and the noise and jitter figures are estimates from
simulated sensitivities and device noise. The tables were written from that run's
`spec` folder by `benches/results_table.py`. Rows that are not met yet, and parts not built yet,
are listed in `signoff/pending`.

### Rows

| row | limit | tt | ss_hot | ff_cold | sf_cold | fs_hot | mismatch samples | status |
|---|---|---|---|---|---|---|---|---|
| `bands_low` (GHz) | at most 2.34 | 2.15601 | 2.04062 | 2.2543 | 2.19723 | 2.117 |  | met on the schematic |
| `bands_high` (GHz) | at least 2.46 | 2.82448 | 2.71126 | 2.92015 | 2.88584 | 2.76105 |  | met on the schematic |
| `bands_overlap` (%) | at least 30 | 80.71 | 75.17 | 86.73 | 76.28 | 83.27 |  | met on the schematic |
| `lock_time` (us) | at most 30 | 23.655 | 25.225 | 23.455 | 24.975 | 23.315 |  | met on the schematic |
| `bandwidth` (MHz) | at least 1.5, at most 3 | 2.336 | 2.395 | 2.284 | 1.618 | 2.479 |  | met on the schematic |
| `peaking` (dB) | at most 1.5 | 0.589 | 1.214 | 0.663 | 0.653 | 0.884 |  | met on the schematic |
| `jitter` (ps) | at most 1.5 | 0.2464 |  |  |  |  |  | met on the schematic |
| `vco_phase_noise` (dBc/Hz) | at most -108 | -124.15 | -122.99 | -120.86 | -123.13 | -124.03 |  | met on the schematic |
| `vco_fom` (dB) | at most -172 | -182.79 |  |  |  |  |  | met on the schematic (stretch) |
| `ref_spur` (dBc) | at most -42 | -93.06 | -91.93 | -91.83 | -92.95 | -94.19 |  | met on the schematic |
| `ref_spur_mismatch` (dBc) | at most -42 |  |  |  |  |  | -98.21 to -90.9 (10) | met on the schematic |
| `duty_cycle` (%) | at least 47, at most 53 |  |  |  |  |  | 48.972 to 50.936 (10) | met on the schematic |
| `duty_cycle_corners` (%) | at least 47, at most 53 | 49.957 | 49.89 | 50.059 | 50.301 | 49.866 |  | met on the schematic |
| `power` (mW) | at most 35 | 14.024 |  |  |  |  |  | met on the schematic |
| `lock_tt` (ps) | at most 20 | 5.5 |  |  |  |  |  | met on the schematic |
| `lock` (ps) | at most 20 | 5.5 | 2.5 | 3.58 |  |  |  | met on the schematic |
| `model_agreement` (%) | at most 20 | 4.56 | 2.81 | 3.12 |  |  |  | met on the schematic |
| `logic_bench` | at most 0 | 0 |  |  |  |  |  | met |
| `logic_reset` | at most 0 | 0 |  |  |  |  |  | met |
| `startup_bias` (us) | at most 1 | 0.119 | 0.134 | 0.1 | 0.165 | 0.09 |  | met on the schematic |
| `startup_amplitude` (V) | at least 1 | 1.512 | 1.251 | 1.735 | 1.407 | 1.552 |  | met on the schematic |
| `drift_margin` (MHz) | at least 0 | 4.52 | -16.64 | 22.37 | -12.73 | 16.31 |  | missed on the schematic |
| `tuning_flatness` (%) | at most 10 | 0.06 | 0.55 | 0.25 | 0.07 | 0.25 |  | met on the schematic |
| `divider_top` (GHz) | at least 3.19 | 6.3665 | 5.5838 | 6.3666 | 5.6662 | 6.3672 |  | met on the schematic |

The rows `bringup`, `flow_setup`, `flow_hold` and `flow_violations` have no bench yet and are on
the pending list, with the bank's own row `bank_dnl` in `signoff/capbank.toml`, which waits for the
drawn bank.

### Closed loop on transistors

The loop bench first makes the model bench's block measurements at the corner: the band search on
the oscillator's band sweep with vtune at the filter's own search voltage, a staircase of vtune
levels on the kept band fed through the loop filter (gain, varactor load, lock point), the pump over
vtune, the filter's transimpedance by .ac, the start-up, detector and divider times. A trim run of
the whole deck with the pump off then corrects the preset vtune for the frequency that the deck
shows and measures the charge that the varactors give up as the oscillator starts, which the
closed-loop run places on C1 and C3 from the start. In the closed-loop run the pump is enabled
250 ns after start; the deck pauses 5 ns before, places the reference 150 ps ahead of the first
divider edge after closing from the edges so far, and resumes for 1.2 us more, with trap
integration, at least 50 steps a cycle of 2.4 GHz, and KLU. The event model then runs from the same
band, vtune, C2 voltage and phase step, and `agreement_pct` is the largest difference of the two
phase-error traces as a share of the step.

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| `band` | 17 | 10 | 23 |
| `vtune_search_v` | 0.54 | 0.514 | 0.567 |
| `vtune_lock_v` | 0.5602 | 0.4936 | 0.5308 |
| `kvco_lock_mhz_per_v` | 184.34 | 225.87 | 184.46 |
| `vtune_load_lock_pf` | 1.294 | 1.708 | 1.248 |
| `icp_lock_ua` | 148.25 | 117.41 | 185.16 |
| `icp_kvco_ma_mhz_per_v` | 27.328 | 26.52 | 34.154 |
| `vtune_preset_v` | 0.5596 | 0.4931 | 0.5307 |
| `start_kick_mv` | 16.59 | 12.93 | 32.62 |
| `trim_frequency_error_mhz` | 0.246 | 0.226 | 0.245 |
| `frequency_error_at_close_mhz` | 0.032 | -0.006 | 0.035 |
| `drift_at_close_mhz_per_us` | -0.436 | -2.019 | -0.043 |
| `first_phase_error_ps` | 149.7 | 150.7 | 149.5 |
| `static_phase_offset_ps` | -5.27 | 2.13 | -3.36 |
| `model_static_phase_offset_ps` | -2.54 | 0.06 | -5.21 |
| `residual_phase_ps` | 5.5 | 2.5 | 3.58 |
| `agreement_pct` | 4.56 | 2.81 | 3.12 |
| `power_mw` | 14.024 | 11.898 | 16.483 |
| `loop_cpu_s` | 903 | 899 | 987 |

![lock transient](doc/lock_tt.png)

`loop_cpu_s` is the processor time of the closed-loop ngspice run alone, from the operating
system's child times, while the other benches of the same sign-off run shared the machine.

### Loop model

The model bench makes the same block measurements, then gives the closed-loop bandwidth and peaking
at the lock point and at the two ends of the lock range that a search error of 0.6 band step can
leave (the row takes the worst), the phase-noise and jitter estimates (`doc/noise.rst`), and the
lock time from a cold start with the event model closed around the logic in Icarus
(`doc/event_model.rst`), the worst over 16 divider phases at closing. The reference noise is a
stated input: -145 dBc/Hz at 10 kHz and -155 dBc/Hz from 100 kHz. `doc/loop_model.rst` has the
equations and the loop-gain sweep at tt.

| figure | tt | ss_hot | ff_cold | sf_cold | fs_hot |
|---|---|---|---|---|---|
| `band` | 17 | 10 | 23 | 19 | 14 |
| `vtune_lock_v` | 0.5602 | 0.4936 | 0.5308 | 0.461 | 0.5844 |
| `kvco_lock_mhz_per_v` | 184.34 | 225.87 | 184.46 | 190.45 | 200.89 |
| `kvco_low_end_mhz_per_v` | 201.57 | 233.46 | 185.69 | 192.21 | 210.31 |
| `kvco_high_end_mhz_per_v` | 174.91 | 200.28 | 172.51 | 145.29 | 194.75 |
| `bandwidth_lock_mhz` | 2.17 | 2.354 | 2.27 | 2.114 | 2.417 |
| `bandwidth_low_end_mhz` | 2.336 | 2.395 | 2.284 | 2.132 | 2.479 |
| `bandwidth_high_end_mhz` | 2.069 | 2.165 | 2.131 | 1.618 | 2.365 |
| `bandwidth_mhz` | 2.336 | 2.395 | 2.284 | 1.618 | 2.479 |
| `peaking_db` | 0.589 | 1.214 | 0.663 | 0.653 | 0.884 |
| `phase_margin_deg` | 59.7 | 52.5 | 64.6 | 63 | 55.5 |
| `icp_r1_over_vdd` | 0.6951 | 0.6936 | 0.691 | 0.688 | 0.6971 |
| `c2_pf` | 196 | 219.46 | 173.7 | 196 | 196 |
| `hold_resistance_kohm` | 1.903 | 2.543 | 1.464 | 1.752 | 2.117 |
| `bias_settle_us` | 0.119 | 0.135 | 0.1 | 0.165 | 0.09 |
| `vco_start_ns` | 22.69 | 33.25 | 14.48 | 40.35 | 21.03 |
| `pfd_reset_ps` | 210.8 | 271.7 | 170.4 | 238.5 | 210.5 |
| `divider_delay_ps` | 443 | 597.2 | 339.5 | 488.3 | 446.4 |
| `pn_1mhz_dbc` | -124.15 | -122.99 | -120.86 | -123.13 | -124.03 |
| `fom_db` | -182.79 | -182.38 | -178.69 | -182.82 | -181.89 |
| `jitter_ps` | 0.2464 | 0.3495 | 0.2114 | 0.2437 | 0.2805 |
| `lock_time_us` | 23.655 | 25.225 | 23.455 | 24.975 | 23.315 |
| `cpu_s` | 574 | 553 | 633 | 730 | 640 |

![phase noise by source](doc/phase_noise_tt.png)

### Oscillator

The vco bench sweeps every band at the window's ends and about the search voltage in one transient,
then steps vtune by 20 mV and vdd by 20 mV on the band that the search keeps
(`doc/benches.rst`). Band edges are corrected for the trapezoidal rule's phase lag at the deck's
step (`doc/design_failures.rst`, "Oscillator bench and closed loop 2.5 MHz apart").

| figure | tt | ss_hot | ff_cold | sf_cold | fs_hot |
|---|---|---|---|---|---|
| `f_low_ghz` | 2.15601 | 2.04062 | 2.2543 | 2.19723 | 2.117 |
| `f_high_ghz` | 2.82448 | 2.71126 | 2.92015 | 2.88584 | 2.76105 |
| `overlap_min_pct` | 80.71 | 75.17 | 86.73 | 76.28 | 83.27 |
| `kvco_search_min_mhz_per_v` | 148.5 | 151.31 | 164.84 | 131.21 | 155.35 |
| `kvco_search_max_mhz_per_v` | 288.45 | 289.33 | 298.58 | 303.68 | 281.07 |
| `band` | 17 | 10 | 23 | 19 | 14 |
| `vtune_lock_v` | 0.5754 | 0.5024 | 0.5616 | 0.477 | 0.5972 |
| `kvco_lock_mhz_per_v` | 185.37 | 221.11 | 185.72 | 190.82 | 198.88 |
| `tuning_flatness_signed_pct` | -0.06 | -0.55 | -0.25 | -0.07 | -0.25 |
| `free_running_drift_mhz_per_us` | 2.65 | 1.54 | 3.108 | 4.97 | -1.743 |
| `free_running_drift_late_mhz_per_us` | -0.491 | 0.223 | 0 | -0.233 | 0.828 |
| `pushing_mhz_per_v` | -219.55 | -211.68 | -248.76 | -283.83 | -183.34 |
| `varactor_gate_sd_max_v` | 1.232 | 1.101 | 1.378 | 1.116 | 1.327 |
| `varactor_gate_bulk_max_v` | 1.614 | 1.461 | 1.773 | 1.504 | 1.691 |
| `switch_drain_gate_max_v` | 1.537 | 1.39 | 1.68 | 1.458 | 1.582 |
| `switch_drain_bulk_max_v` | 1.555 | 1.398 | 1.712 | 1.489 | 1.587 |
| `cpu_s` | 218 | 221 | 241 | 218 | 221 |

![tuning curves](doc/tuning_tt.png)

### Pump, output buffer, dividers

The pump bench measures the oscillator gain at its own lock point, the pump currents over vtune 0.3
to 1.5 V, the static phase offset of detector and pump (the skew of zero charge a cycle) and the
100 MHz ripple on vtune in lock, with the measured varactor load on vtune, from which `spur_dbc` is
20·log(Kvco·V_ref/(2·f_ref)). `icp_mismatch_pct` is the worst over 0.3 to 1.5 V; at the lock point
the mismatch is within 0.6 % at every corner, and the 3 % target over the whole range is missed at
fs_hot near 0.3 V and sf_cold near 1.5 V, where the pump's NMOS input pairs run out of range.

| figure | tt | ss_hot | ff_cold | sf_cold | fs_hot |
|---|---|---|---|---|---|
| `icp_ua` | 147.99 | 117.19 | 186.26 | 144.62 | 147.01 |
| `icp_mismatch_pct` | -2.8 | -2.47 | -2.84 | -8.5 | -31.65 |
| `icp_mismatch_worst_v` | 0.3 | 0.9 | 0.3 | 1.5 | 0.3 |
| `static_phase_offset_ps` | -0.46 | 2.57 | 2.3 | -5.81 | 7.63 |
| `spur_dbc` | -93.06 | -91.93 | -91.83 | -92.95 | -94.19 |
| `pfd_reset_ps` | 226.1 | 289.9 | 180.5 | 254.1 | 221.1 |
| `pfd_stress_v` | 1.929 | 1.827 | 2.004 | 1.882 | 1.998 |
| `cpu_s` | 75.1 | 72.7 | 94.2 | 119.2 | 104.1 |

The outbuf bench drives the buffer at 2.4 GHz from sine sources behind 166 ohm a side, at about
80 % of the start-up bench's tank amplitude, into 200 fF, with the TSPC divide-by-2 and the
divide-by-3 as its load. The divider bench holds the chain at 2.4 GHz, then sweeps its clock to
6.4 GHz; a top frequency at the sweep's end is a lower bound.

| figure | tt | ss_hot | ff_cold | sf_cold | fs_hot |
|---|---|---|---|---|---|
| `amplitude_v` | 1.2 | 1 | 1.4 | 1.1 | 1.2 |
| `duty_pct` | 49.957 | 49.89 | 50.059 | 50.301 | 49.866 |
| `buffer_power_mw` | 4.428 | 3.986 | 4.891 | 3.542 | 5.344 |
| `cpu_s` | 56.7 | 63 | 65.9 | 60.9 | 64 |

| figure | tt | ss_hot | ff_cold | sf_cold | fs_hot |
|---|---|---|---|---|---|
| `divider_delay_ps` | 442.96 | 597.21 | 339.51 | 488.33 | 446.41 |
| `divider_top_ghz` | 6.3665 | 5.5838 | 6.3666 | 5.6662 | 6.3672 |
| `divider_stress_v` | 2.1051 | 1.9945 | 2.2157 | 1.9994 | 2.1958 |
| `cpu_s` | 50.6 | 47.8 | 57.6 | 51.5 | 65.8 |

### Start-up and temperature drift

The startup bench brings up the supply, then en_bias, then en_vco with kick 0.6 us later, and
releases kick after another 0.5 us (the sequencer's waits), with vtune at the search voltage. It
also prints the largest voltage across the bank's switches from the oscillator's enable on.

| figure | tt | ss_hot | ff_cold | sf_cold | fs_hot |
|---|---|---|---|---|---|
| `bias_settle_us` | 0.119 | 0.134 | 0.1 | 0.165 | 0.09 |
| `vco_start_ns` | 23.45 | 34.27 | 14.8 | 42.14 | 21.72 |
| `amplitude_v` | 1.512 | 1.251 | 1.735 | 1.407 | 1.552 |
| `bank_switch_stress_v` | 2.228 | 2.112 | 2.334 | 1.974 | 2.335 |
| `bank_switch_stress_bit` | 4 | 4 | 4 | 4 | 4 |

The drift bench chooses the band at -40 °C and tunes it at 125 °C, and the reverse, at the corner's
process and supply, with vtune within 0.3 to 1.1 V. Its row `drift_margin` is not met at ss_hot and
sf_cold, and stays on the pending list (`doc/design_failures.rst`, "Fixed search voltage misses the
drift margin").

| figure | tt | ss_hot | ff_cold | sf_cold | fs_hot |
|---|---|---|---|---|---|
| `drift_margin_mhz` | 4.52 | -16.64 | 22.37 | -12.73 | 16.31 |
| `cpu_s` | 257 | 251 | 249 | 239 | 271 |

### Logic

The control logic (`doc/logic.rst`) is checked by a cocotb bench on Icarus with behavioural
stand-ins for the analog blocks (13 cases, `logic.failures`) and by a reset test
(`logic_reset.unknown_outputs`). The model bench's lock time closes the event model around the same
RTL.

### Run times

| bench | runs in CI | wall or processor time a run |
|---|---|---|
| loop | 3 corners | 25 to 28 min of wall time a corner, of which the closed-loop ngspice run (`loop_cpu_s`) is 899 to 987 s of processor time |
| model | 5 corners, and 5 more under `fault_c2_tenth` | 553 to 730 s of processor time (`cpu_s`), of which 123 to 189 s for the noise estimate and 91 to 111 s for the lock-time sweep |
| vco | 5 corners, and 5 more under `fault_varactor_to_vss` | 218 to 241 s |
| drift | 5 corners | 239 to 271 s |
| startup | 5 corners | about 5 min of wall time a corner |
| pump | 5 corners and 10 mismatch samples at tt | 73 to 119 s a corner |
| outbuf | 5 corners and 10 mismatch samples at tt | 57 to 66 s a corner |
| divider | 5 corners | 48 to 66 s |
| logic, logic_reset | once each, and the logic bench again under `fault_search_sign` | under 30 s |

The spec stage of the sign-off run took 43 minutes (2560 s) on 8 cores and the whole `.ci/run` 71 minutes (4257 s), above the
30-minute aim. In this run signoff started the benches in the order of the specification's rows,
so the three closed-loop runs, which are the longest, started after the oscillator, model and pump
benches, and the fault runs (27 minutes, mostly the model bench at five corners) followed the spec
stage. `loop_cpu_s` at tt was 903 s in this run, just above the
15-minute aim for the closed-loop run, because the pump now stays biased while disabled and the
detector and output buffer carry more devices; it was 871 s in an earlier design run of a lighter
deck.


## Using it

The project needs ngspice 45, Icarus Verilog, Verilator, yosys, the SKY130 PDK under `$PDK_ROOT`
and the `signoff` command, which is the project's sign-off. Only a run whose last line reads
SIGNOFF PASS is signed off. Until every row is met, a run ends in SIGNOFF OPEN, and the rows and
parts still open are listed in `signoff/pending`.

| command | what it does |
|---|---|
| `make test` | installs the Python packages and runs the unit tests of the measurement code, the model and the logic lint |
| `make loop` | runs the closed loop at tt on transistors (`CORNER=` picks another corner) and plots the lock transient into `doc/lock_tt.png` |
| `make vco` | runs the oscillator bench at tt and plots the tuning curves into `doc/tuning_tt.png` |
| `make noise` | runs the model bench at tt and plots the phase noise by source into `doc/phase_noise_tt.png` |
| `make gain-sweep` | runs the model bench at tt and writes the loop-gain sweep table into `doc/loop_model.rst` |
| `make lock` | runs the lock-time sweep of the event model around the logic from `tests/cases/parameters_tt.json` |
| `make logic` | lints the logic and runs its reset test and self-checking bench |
| `make crossings` | runs the block benches at the corner crossings outside CI (`doc/crossings.rst`) |
| `.ci/run` | `make test`, then `signoff run` on each configuration in `signoff/`, then prints `signoff/pending` |

## Layout of the project

| folder | contents |
|---|---|
| `blocks/` | one SPICE subcircuit a leaf cell, and the two levels above (`brusk_vco`, `brusk_pll`) |
| `rtl/` | the control logic in SystemVerilog, top `brusk_ctrl` |
| `benches/` | the command benches, their ngspice decks, the cocotb logic bench and the measurement code |
| `model/` | the linear loop, the event model and its cosimulation, the noise through the loop, the filter fit |
| `signoff/` | the sign-off configurations, the locked limits and the pending list |
| `doc/` | the design review table, the design failures met, the bench, model, noise and logic pages, and plots |
| `tests/` | unit tests, their inputs under `tests/cases/`, and the planted faults under `tests/faults/` |
