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

Every figure below comes from one `.ci/run` of commit 0712c76 on a fresh clone with an empty HOME,
on 8 cores of an Intel Xeon at 2.00 GHz, which took 78 minutes (4658 s). Its `signoff run
signoff/brusk.toml` ended SIGNOFF PASS: the spec stage met all 27 items, and the fault stage caught
all three planted faults (`fault_varactor_to_vss` failed `bands_overlap` at five corners,
`fault_c2_tenth` gave `peaking` of 4.62 to 5.61 dB, and `fault_search_sign` gave `logic.failures` =
10). `signoff/capbank.toml` ended SIGNOFF PASS: DRC, LVS and extraction of the drawn bank passed, its
row `bank_dnl` was met at three corners, and its planted fault `fault_bank_via` failed LVS. Every
analog figure is the same as in the previous CI run of commit 3c09103, since no circuit changed.

The switched bank is drawn, and every bench of the loop simulates its extracted layout (capacitance
only). Every other block is simulated from its schematic, which is why signoff calls those rows met
on the schematic. The "from" column says what each figure comes from: "transistors" are the
schematics with the extracted bank, the bank's own row comes from its extracted layout, and "model"
is the loop model with block parameters measured the same way at the same corner. The noise and
jitter figures are estimates from simulated sensitivities and device noise. The logic's rows come
from its RTL, its routed block and the bring-up code. The tables were written from that run's `spec`
folders by `benches/results_table.py`, and `doc/datasheet.md` holds the same tables. The parts of the
specification still open, with their reasons, are listed in `signoff/pending`. The commits after
0712c76 change documents and the source column of the results table.

### Rows

| row | limit | tt | ss_hot | ff_cold | sf_cold | fs_hot | mismatch samples | from | status |
|---|---|---|---|---|---|---|---|---|---|
| `power` (mW) | at most 35 | 14.313 |  |  |  |  |  | transistors | met on the schematic |
| `lock_tt` (ps) | at most 20 | 4.18 |  |  |  |  |  | transistors | met on the schematic |
| `lock` (ps) | at most 20 | 4.18 | 10.29 | 6.67 |  |  |  | transistors | met on the schematic |
| `model_agreement` (%) | at most 20 | 2.48 | 4.09 | 2.69 |  |  |  | transistors against the model | met on the schematic |
| `flow_setup` (ns) | at least 0 | 0.4066 |  |  |  |  |  | routed logic, OpenROAD | met |
| `flow_hold` (ns) | at least 0 | 0.1442 |  |  |  |  |  | routed logic, OpenROAD | met |
| `flow_violations` | at most 0 | 0 |  |  |  |  |  | routed logic, OpenROAD | met |
| `lock_time` (us) | at most 30 | 23.785 | 25.855 | 23.575 | 24.115 | 23.695 |  | model | met on the schematic |
| `bandwidth` (MHz) | at least 1.5, at most 3 | 2.331 | 2.379 | 2.367 | 1.605 | 2.544 |  | model | met on the schematic |
| `peaking` (dB) | at most 1.5 | 0.578 | 1.113 | 0.642 | 0.658 | 0.886 |  | model | met on the schematic |
| `jitter` (ps) | at most 1.5 | 0.2941 |  |  |  |  |  | model, estimate | met on the schematic |
| `vco_phase_noise` (dBc/Hz) | at most -108 | -122.36 | -121.39 | -120.48 | -121.29 | -122.86 |  | model, estimate | met on the schematic |
| `vco_fom` (dB) | at most -172 | -180.82 |  |  |  |  |  | model, estimate | met on the schematic (stretch) |
| `bands_low` (GHz) | at most 2.34 | 2.10727 | 1.99971 | 2.18117 | 2.17322 | 2.04872 |  | transistors | met on the schematic |
| `bands_high` (GHz) | at least 2.46 | 2.85477 | 2.77145 | 2.91666 | 2.91687 | 2.78581 |  | transistors | met on the schematic |
| `bands_overlap` (%) | at least 30 | 91.31 | 89.17 | 93.46 | 87.88 | 92.46 |  | transistors | met on the schematic |
| `ref_spur` (dBc) | at most -42 | -92.55 | -94.59 | -91.63 | -93.08 | -97.56 |  | transistors | met on the schematic |
| `ref_spur_mismatch` (dBc) | at most -42 |  |  |  |  |  | -98.4 to -90.2 (10) | transistors | met on the schematic |
| `duty_cycle` (%) | at least 47, at most 53 |  |  |  |  |  | 48.972 to 50.936 (10) | transistors | met on the schematic |
| `duty_cycle_corners` (%) | at least 47, at most 53 | 49.957 | 49.89 | 50.059 | 50.301 | 49.866 |  | transistors | met on the schematic |
| `logic_bench` | at most 0 | 0 |  |  |  |  |  | RTL, Icarus | met |
| `logic_reset` | at most 0 | 0 |  |  |  |  |  | RTL, Icarus | met |
| `bringup` | at most 0 | 0 |  |  |  |  |  | C driver on the RTL, Verilator | met |
| `startup_bias` (us) | at most 1 | 0.119 | 0.134 | 0.1 | 0.165 | 0.09 |  | transistors | met on the schematic |
| `startup_amplitude` (V) | at least 1 | 1.463 | 1.211 | 1.68 | 1.344 | 1.509 |  | transistors | met on the schematic |
| `drift_margin` (MHz) | at least 0 | 32.64 | 6.98 | 76.98 | 14.91 | 52.11 |  | transistors | met on the schematic |
| `tuning_flatness` (%) | at most 10 | 0.03 | 0.6 | 0.07 | 0.03 | 0.07 |  | transistors | met on the schematic |
| `divider_top` (GHz) | at least 3.19 | 6.3665 | 5.5838 | 6.3666 | 5.6662 | 6.3672 |  | transistors | met on the schematic |

The bank's own row `bank_dnl` is in `signoff/capbank.toml` and is given under "Switched bank"
below.

### Closed loop on transistors

The loop bench first makes the model bench's block measurements at the corner: the band search on
the oscillator's band sweep with vtune at the filter's own search voltage, a staircase of vtune
levels on the kept band fed through the loop filter (gain, varactor load, lock point), the pump over
vtune, the filter's transimpedance by .ac, the start-up, detector and divider times. The whole deck
starts from its own operating point with no initial conditions: the filter's presets, the buffer's
duty integrator and a damping across the tank are held by 1 S and released by 5.5 ns, and the tank
is then kicked by a 100 ps current pulse, so the same start converges at every sign-off corner. A
trim run of the whole deck with the pump off then corrects the preset vtune for the frequency that the deck
shows and measures the charge that the varactors give up as the oscillator starts, which the
closed-loop run places on C1 and C3 from the start. In the closed-loop run the pump is enabled
250 ns after start; the deck pauses 5 ns before, places the reference 150 ps ahead of the first
divider edge after closing from the edges so far, and resumes for 0.9 us more, with trap
integration, at least 50 steps a cycle of 2.4 GHz, and KLU. In the CI run below the error stays
within 5 ps of its mean over the last 20 cycles from about 0.5 us after closing at tt, ss_hot and
ff_cold, so those cycles read the settled loop. The event model then runs from the same
band, vtune, C2 voltage and phase step, and `agreement_pct` is the largest difference of the two
phase-error traces as a share of the step.

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| `band` | 16 | 10 | 20 |
| `vtune_search_v` | 0.567 | 0.562 | 0.588 |
| `vtune_lock_v` | 0.5647 | 0.5329 | 0.5541 |
| `kvco_lock_mhz_per_v` | 362.26 | 428.53 | 360.07 |
| `vtune_load_lock_pf` | 2.634 | 3.202 | 2.485 |
| `icp_lock_ua` | 148.31 | 117.85 | 185.6 |
| `icp_kvco_ma_mhz_per_v` | 53.726 | 50.504 | 66.828 |
| `vtune_preset_v` | 0.5645 | 0.5323 | 0.5539 |
| `start_kick_mv` | 14.61 | 11.09 | 27.5 |
| `trim_frequency_error_mhz` | 0.25 | 0.319 | 0.424 |
| `frequency_error_at_close_mhz` | 0.04 | -0.113 | 0.064 |
| `drift_at_close_mhz_per_us` | -1.407 | -4.351 | -0.683 |
| `first_phase_error_ps` | 149.9 | 151.8 | 149.4 |
| `static_phase_offset_ps` | -4.13 | 9.78 | -5.57 |
| `model_static_phase_offset_ps` | -4.19 | 5.03 | -6.31 |
| `residual_phase_ps` | 4.18 | 10.29 | 6.67 |
| `agreement_pct` | 2.48 | 4.09 | 2.69 |
| `power_mw` | 14.313 | 11.983 | 17.012 |
| `loop_cpu_s` | 974 | 1001 | 1177 |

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
| `band` | 16 | 10 | 20 | 20 | 12 |
| `vtune_lock_v` | 0.5647 | 0.5329 | 0.5541 | 0.5347 | 0.6075 |
| `kvco_lock_mhz_per_v` | 362.26 | 428.53 | 360.07 | 292.57 | 396.79 |
| `kvco_low_end_mhz_per_v` | 375.58 | 428.01 | 357 | 325.6 | 403.26 |
| `kvco_high_end_mhz_per_v` | 344.81 | 383.01 | 343.09 | 271.34 | 384.79 |
| `bandwidth_lock_mhz` | 2.261 | 2.379 | 2.367 | 1.735 | 2.518 |
| `bandwidth_low_end_mhz` | 2.331 | 2.377 | 2.349 | 1.931 | 2.544 |
| `bandwidth_high_end_mhz` | 2.166 | 2.198 | 2.263 | 1.605 | 2.467 |
| `bandwidth_mhz` | 2.331 | 2.379 | 2.367 | 1.605 | 2.544 |
| `peaking_db` | 0.578 | 1.113 | 0.642 | 0.658 | 0.886 |
| `phase_margin_deg` | 60 | 53.3 | 64.1 | 64.3 | 55.4 |
| `icp_r1_over_vdd` | 0.3701 | 0.3706 | 0.3686 | 0.3693 | 0.3717 |
| `c2_pf` | 368.51 | 412.16 | 326.96 | 368.51 | 368.51 |
| `hold_resistance_kohm` | 0.921 | 1.262 | 0.688 | 0.843 | 1.03 |
| `bias_settle_us` | 0.119 | 0.135 | 0.1 | 0.165 | 0.09 |
| `vco_start_ns` | 23.01 | 35.35 | 14.51 | 43.31 | 22.17 |
| `pfd_reset_ps` | 210.7 | 271.4 | 170.3 | 237.9 | 210.4 |
| `divider_delay_ps` | 443 | 597.2 | 339.5 | 488.3 | 446.4 |
| `pn_1mhz_dbc` | -122.36 | -121.39 | -120.48 | -121.29 | -122.86 |
| `fom_db` | -180.82 | -180.7 | -178.04 | -180.85 | -180.62 |
| `jitter_ps` | 0.2941 | 0.409 | 0.2448 | 0.2694 | 0.3379 |
| `lock_time_us` | 23.785 | 25.855 | 23.575 | 24.115 | 23.695 |
| `cpu_s` | 836 | 807 | 987 | 845 | 748 |

![phase noise by source](doc/phase_noise_tt.png)

### Oscillator

The vco bench sweeps every band at the window's ends and about the search voltage in one transient.
The tuning bench runs the sequencer's search on the oscillator, then steps vtune by 20 mV and vdd by
20 mV on the band that the search keeps (`doc/benches.rst`). The two were one bench until the
planted varactor fault had to rerun only the sweep. Band edges are corrected for the trapezoidal rule's phase lag at the deck's
step (`doc/design_failures.rst`, "Oscillator bench and closed loop 2.5 MHz apart").

| figure | tt | ss_hot | ff_cold | sf_cold | fs_hot |
|---|---|---|---|---|---|
| `f_low_ghz` | 0 | 0 | 0 | 0 | 0 |
| `f_high_ghz` | 0 | 0 | 0 | 0 | 0 |
| `overlap_min_pct` | 0 | 0 | 0 | 0 | 0 |
| `kvco_search_min_mhz_per_v` | 0 | 0 | 0 | 0 | 0 |
| `kvco_search_max_mhz_per_v` | 0 | 0 | 0 | 0 | 0 |
| `band` | 0 | 0 | 0 | 0 | 0 |
| `varactor_gate_sd_max_v` | 0 | 0 | 0 | 0 | 0 |
| `varactor_gate_bulk_max_v` | 0 | 0 | 0 | 0 | 0 |
| `switch_drain_gate_max_v` | 0 | 0 | 0 | 0 | 0 |
| `switch_drain_bulk_max_v` | 0 | 0 | 0 | 0 | 0 |
| `cpu_s` | 0 | 0 | 0 | 0 | 0 |

The rows `bands_overlap_cold` and `startup_amplitude_cold` run the vco and startup benches at ss_hot
with the temperature set to -40 °C, the ss_cold crossing held in CI; their figures are in the rows
table above.

| figure | tt | ss_hot | ff_cold | sf_cold | fs_hot |
|---|---|---|---|---|---|
| `band` | 0 | 0 | 0 | 0 | 0 |
| `vtune_lock_v` | 0 | 0 | 0 | 0 | 0 |
| `kvco_lock_mhz_per_v` | 0 | 0 | 0 | 0 | 0 |
| `tuning_flatness_signed_pct` | 0 | 0 | 0 | 0 | 0 |
| `free_running_drift_mhz_per_us` | 0 | 0 | 0 | 0 | 0 |
| `free_running_drift_late_mhz_per_us` | 0 | 0 | 0 | 0 | 0 |
| `pushing_mhz_per_v` | 0 | 0 | 0 | 0 | 0 |
| `cpu_s` | 0 | 0 | 0 | 0 | 0 |

![tuning curves](doc/tuning_tt.png)

### Switched bank

The bank is drawn in Magic by `layout/brusk_capbank.tcl` and measures 178.74 by 76.75 um
(13,718 um²), with 31 units on each side ringed by dummies, placed common-centroid, and the switches
on the axis between the mirrored halves (`doc/capbank.rst`). `signoff/capbank.toml` checks it with
the PDK's DRC in KLayout and Magic, LVS in netgen and a capacitance-only extraction, and its bank bench
gives the largest step error between adjacent codes at 2.4 GHz on the extracted layout. Every bench
of `signoff/brusk.toml` simulates that extracted bank.

| row | limit | tt | ss_hot | ff_cold | sf_cold | fs_hot | mismatch samples | from | status |
|---|---|---|---|---|---|---|---|---|---|
| `bank_dnl` (LSB) | at most 0.5 | 0.0873 | 0.0816 | 0.0939 |  |  |  | extracted layout | met |

`dnl_worst_code` is the lower code of the worst step. The step error and capacitances are on the
extracted layout, from the same CI run.

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| `dnl_lsb` | 0.0873 | 0.0816 | 0.0939 |
| `dnl_worst_code` | 7 | 7 | 7 |
| `lsb_ff` | 30.876 | 35.663 | 26.491 |
| `cap_code0_ff` | 276.76 | 296.376 | 257.352 |
| `cap_code31_ff` | 1233.91 | 1401.93 | 1078.57 |
| `q_code0` | 34.9 | 40.6 | 29.6 |
| `q_code31` | 37.3 | 22.4 | 77.1 |

![switched bank layout](doc/capbank_layout.png)

### Pump, output buffer, dividers

The pump bench measures the oscillator gain at its own lock point, the pump currents over vtune 0.3
to 1.5 V, the static phase offset of detector and pump (the skew of zero charge a cycle) and the
100 MHz ripple on vtune in lock, with the measured varactor load on vtune, from which `spur_dbc` is
20·log(Kvco·V_ref/(2·f_ref)). `icp_mismatch_pct` is the worst over 0.3 to 1.5 V; at the lock point
the mismatch is within 0.6 % at every corner, and the 3 % target over the whole range is missed at
fs_hot near 0.3 V and sf_cold near 1.5 V, where the pump's NMOS input pairs run out of range.

| figure | tt | ss_hot | ff_cold | sf_cold | fs_hot |
|---|---|---|---|---|---|
| `icp_ua` | 148.18 | 118.18 | 186.09 | 144.43 | 147.89 |
| `icp_mismatch_pct` | -2.8 | -2.47 | -2.84 | -8.5 | -31.65 |
| `icp_mismatch_worst_v` | 0.3 | 0.9 | 0.3 | 1.5 | 0.3 |
| `static_phase_offset_ps` | -1.41 | 0.25 | 1.66 | -6.32 | 4.68 |
| `spur_dbc` | -92.55 | -94.59 | -91.63 | -93.08 | -97.56 |
| `pfd_reset_ps` | 226.7 | 290.7 | 181 | 254.9 | 222.9 |
| `stress_pfd_v` | 1.928 | 1.827 | 2.003 | 1.883 | 1.993 |
| `cpu_s` | 158.6 | 148.6 | 136.4 | 115.1 | 112.1 |

The outbuf bench drives the buffer at 2.4 GHz from sine sources behind 166 ohm a side, at about
80 % of the start-up bench's tank amplitude, into 200 fF, with the TSPC divide-by-2 and the
static divide-by-3 as its load. The divider bench drives the chain from the output buffer, holds it
at 2.4 GHz, then sweeps its clock to 6.4 GHz; a top frequency at the sweep's end is a lower bound.
Each stage's largest voltage between two terminals of its devices is taken up to a 3.19 GHz clock,
and the pump bench gives the detector's over its spur run.

| figure | tt | ss_hot | ff_cold | sf_cold | fs_hot |
|---|---|---|---|---|---|
| `amplitude_v` | 1.2 | 1 | 1.4 | 1.1 | 1.2 |
| `duty_pct` | 49.957 | 49.89 | 50.059 | 50.301 | 49.866 |
| `buffer_power_mw` | 4.428 | 3.986 | 4.891 | 3.542 | 5.344 |
| `cpu_s` | 42.3 | 37.3 | 44.7 | 52.6 | 45.2 |

| figure | tt | ss_hot | ff_cold | sf_cold | fs_hot |
|---|---|---|---|---|---|
| `divider_delay_ps` | 442.96 | 597.21 | 339.51 | 488.33 | 446.41 |
| `divider_top_ghz` | 6.3665 | 5.5838 | 6.3666 | 5.6662 | 6.3672 |
| `stress_div2_v` | 0 | 0 | 0 | 0 | 0 |
| `stress_div3_v` | 0 | 0 | 0 | 0 | 0 |
| `stress_div4_v` | 0 | 0 | 0 | 0 | 0 |
| `divider_stress_v` | 2.1051 | 1.9945 | 2.2157 | 1.9994 | 2.1958 |
| `cpu_s` | 66.9 | 62.2 | 66.4 | 64.9 | 49 |

### Start-up and temperature drift

The startup bench brings up the supply, then en_bias, then en_vco with kick 0.6 us later, and
releases kick after another 0.5 us (the sequencer's waits), with vtune at the search voltage. It
also prints the largest voltage across the bank's switches from the oscillator's enable on.

| figure | tt | ss_hot | ff_cold | sf_cold | fs_hot |
|---|---|---|---|---|---|
| `bias_settle_us` | 0.119 | 0.134 | 0.1 | 0.165 | 0.09 |
| `vco_start_ns` | 24.15 | 36.55 | 15.12 | 43.9 | 22.77 |
| `amplitude_v` | 1.463 | 1.211 | 1.68 | 1.344 | 1.509 |
| `bank_switch_stress_v` | 1.832 | 1.746 | 1.941 | 1.744 | 1.928 |
| `bank_switch_stress_bit` | 4 | 4 | 4 | 4 | 4 |
| `cpu_s` | 0 | 0 | 0 | 0 | 0 |

The drift bench chooses the band at -40 °C and tunes it at 125 °C, and the reverse, at the corner's
process and supply, with vtune within 0.3 to 1.1 V. The row `drift_margin` needed a varactor twice
as wide as the first loop's and a search ratio that rises with temperature (`doc/design_failures.rst`,
"Fixed search voltage misses the drift margin").

| figure | tt | ss_hot | ff_cold | sf_cold | fs_hot |
|---|---|---|---|---|---|
| `drift_margin_mhz` | 32.64 | 6.98 | 76.98 | 14.91 | 52.11 |
| `cpu_s` | 321 | 368 | 382 | 337 | 346 |

### Filter, search voltage and power-down

The filter bench takes the .ac of `brusk_lpf` with the 2.6 pF of varactor load that its sizing
assumes and gives the loop's crossover and phase margin at the design gain, Icp of 148 uA times Kvco
of 350 MHz/V. It moves only with the filter's own parts, and the planted fault with C2 at a tenth is
aimed at its row.

| figure | tt | ss_hot | ff_cold | sf_cold | fs_hot |
|---|---|---|---|---|---|
| `filter_phase_margin_deg` | 0 | 0 | 0 | 0 | 0 |
| `filter_crossover_mhz` | 0 | 0 | 0 | 0 | 0 |
| `cpu_s` | 0 | 0 | 0 | 0 | 0 |

The search divider runs only while hold and en_bias are both high, so C2's precharge starts with
en_bias. The search bench gives its settling from en_bias rising, from vss and from the top of the
window, and `precharge_margin_us` is what is left before the sequencer's first count, 1.18 us after
en_bias.

| figure | tt | ss_hot | ff_cold | sf_cold | fs_hot |
|---|---|---|---|---|---|
| `search_room_v` | 0 | 0 | 0 | 0 | 0 |
| `settle_from_low_us` | 0 | 0 | 0 | 0 | 0 |
| `settle_from_high_us` | 0 | 0 | 0 | 0 | 0 |
| `precharge_margin_us` | 0 | 0 | 0 | 0 | 0 |
| `lock_current_na` | 0 | 0 | 0 | 0 | 0 |

The power-down bench takes an operating point of `brusk_pll` with every logic input at its reset
value (every enable low, hold high). The search divider, the bank's supply, the mid-supply
divider, the buffer's duty sense and the divide-by-2's supply are switched off there, and the
detector holds its clocks high, so what is left is leakage. The row `power_down` is judged at tt.

| figure | tt | ss_hot | ff_cold | sf_cold | fs_hot |
|---|---|---|---|---|---|
| `power_down_ua` | 0 | 0 | 0 | 0 | 0 |

### Logic

The control logic (`doc/logic.rst`) is checked by a cocotb bench on Icarus with behavioural
stand-ins for the analog blocks (13 cases, `logic.failures`) and by a reset test
(`logic_reset.unknown_outputs`). The model bench's lock time closes the event model around the same
RTL.

The flow bench takes the logic through the kit's stock OpenROAD flow on sky130hd with two threads
and times the routed block at the slow (ss, 100 °C, 1.60 V) and fast (ff, −40 °C, 1.95 V) Liberty,
one corner at a time, with a 5 % derate (`doc/flow.rst`). `violations` is the sum of the detailed
router's DRC violations, the antenna violations and the unrouted nets.

| figure | value |
|---|---|
| `setup_slack_ns` | 0.4066 |
| `hold_slack_ns` | 0.1442 |
| `setup_slack_slow_ns` | 0.4066 |
| `setup_slack_fast_ns` | 1.7991 |
| `hold_slack_slow_ns` | 0.2156 |
| `hold_slack_fast_ns` | 0.1442 |
| `drc_violations` | 0 |
| `antenna_violations` | 0 |
| `unrouted_nets` | 0 |
| `violations` | 0 |
| `cell_count` | 1923 |
| `cell_area_um2` | 19707.7 |
| `core_area_um2` | 41852.6 |
| `flow_wall_s` | 802.5 |
| `cpu_s` | 1292.3 |

The bringup bench builds the C driver in `sw/` with gcc and runs its four cases against the RTL in
Verilator, with a stand-in for the analog blocks whose figures come from the loop model's parameter
file `tests/cases/parameters_tt.json` (`doc/bringup.rst`).

| figure | value |
|---|---|
| `cases` | 4 |
| `failures` | 0 |
| `cold_start_failures` | 0 |
| `forced_cal_fail_failures` | 0 |
| `loss_recovery_failures` | 0 |
| `registers_failures` | 0 |
| `lock_time_us` | 22.48 |
| `cpu_s` | 21.9 |

### Run times

The wall time of each run is taken from its run folder's files, and its processor time is the
`cpu_s` that it prints, both from the same CI run, in which the runs shared the machine.

| bench | runs in CI | wall time a run, and processor time |
|---|---|---|
| loop | 3 corners | 32.6 to 37.4 min; the closed-loop ngspice run alone (`loop_cpu_s`) 974 to 1177 s |
| flow | once | 13.5 min; 1292 s on two threads |
| model | 5 corners, and 5 more under `fault_c2_tenth` | 12.7 to 18.0 min; 748 to 987 s |
| vco | 5 corners, and 5 more under `fault_varactor_to_vss` | 5.4 to 6.1 min; 316 to 360 s |
| startup | 5 corners | 6.8 to 7.8 min |
| drift | 5 corners | 5.4 to 6.4 min; 321 to 382 s |
| pump | 5 corners and 10 mismatch samples at tt | 1.9 to 2.9 min; 112 to 166 s |
| outbuf | 5 corners and 10 mismatch samples at tt | 0.6 to 1.1 min; 37 to 63 s |
| divider | 5 corners | 0.9 to 1.2 min; 49 to 67 s |
| logic, logic_reset, bringup | once each, and the logic bench again under `fault_search_sign` | under 30 s |
| bank | 3 corners in `signoff/capbank.toml` | a few seconds |

| stage of `.ci/run` | wall time |
|---|---|
| `make test` (384 cases) | 58 s |
| `make layout` | 3 s |
| spec stage of `signoff run signoff/brusk.toml` | 2770 s (46 min) |
| fault stage of `signoff run signoff/brusk.toml` | 1809 s (30 min) |
| `signoff run signoff/capbank.toml` | 17 s |
| whole `.ci/run` | 4658 s (78 min) |

The whole `.ci/run` is above the 30-minute aim of the specification and within the 120-minute limit
of the architecture's budget. The three loop runs and the model bench's five corners under
`fault_c2_tenth` set it. Each loop run makes the model bench's block measurements again, because
benches share no results. The flow bench runs beside the loop runs and adds nothing to the wall
time on 8 cores. On a machine two to three times slower, the same run would take about 2.6 to 3.9
hours, beyond the limit.

## Using it

The project needs ngspice 45, Icarus Verilog, Verilator, gcc, yosys, Magic, KLayout's Python module, the
SKY130 PDK under `$PDK_ROOT`, the OpenROAD flow scripts under `$FLOW_HOME` and the `signoff` command, which is the project's sign-off. Only a run whose last line reads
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
| `make flow` | takes the logic through the OpenROAD flow and times the routed block at the slow and fast corners (`doc/flow.rst`) |
| `make bringup` | builds the C bring-up driver and runs its cases against the RTL in Verilator (`doc/bringup.rst`) |
| `make crossings` | runs the block benches at the corner crossings outside CI (`doc/crossings.rst`) |
| `make layout` | draws the switched bank in Magic into `build/layout/brusk_capbank.gds` |
| `make layout-plot` | draws the bank and writes its picture into `doc/capbank_layout.png` |
| `.ci/run` | `make test` and `make layout`, then `signoff run` on each configuration in `signoff/`, then prints `signoff/pending` |

## Layout of the project

| folder | contents |
|---|---|
| `blocks/` | one SPICE subcircuit a leaf cell, and the two levels above (`brusk_vco`, `brusk_pll`) |
| `layout/` | the Magic script that draws the switched bank, the script that pictures it, and the area estimate of the blocks not drawn yet |
| `rtl/` | the control logic in SystemVerilog, top `brusk_ctrl` |
| `flow/` | the logic's configuration and constraints for the OpenROAD flow, and its timing and layout checks |
| `sw/` | the C bring-up driver and register map, and its Verilator harness under `sw/sim/` |
| `benches/` | the command benches, their ngspice decks, the cocotb logic bench and the measurement code |
| `model/` | the linear loop, the event model and its cosimulation, the noise through the loop, the filter fit |
| `signoff/` | the sign-off configurations, the locked limits and the pending list |
| `doc/` | the datasheet, the design review table, the design failures met, the bench, model, noise, logic, flow and bring-up pages, and plots |
| `tests/` | unit tests, their inputs under `tests/cases/`, and the planted faults under `tests/faults/` |
