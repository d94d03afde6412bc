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

The figures below come from one `.ci/run` of commit b14d1eb on a fresh clone with an empty HOME, on
8 cores of an AMD EPYC, with nothing else running on the machine. That run is green:
`signoff run signoff/brusk.toml` ended SIGNOFF OPEN, with 38 of the 40 items of its spec stage met
and the two left, `divider_stress` and `pushing`, missed and on the pending list with their
attempts, and `signoff run signoff/capbank.toml` ended SIGNOFF PASS. Every other row is met at every
corner where it runs. The closed loop on transistors runs at all five sign-off corners. In the fault
stage `fault_c2_tenth` failed `filter_phase_margin`, `fault_search_sign` failed `logic_bench`, and
`fault_varactor_to_vss` failed `bands_overlap`. The commits after b14d1eb change the documents and
the noise plot, which was drawn from that run's model bench at tt, and give the pump bench and the
noise estimate one subcircuit reader in place of their two, which reads the same devices from that
run's netlists.

Every block but the switched bank is simulated from its schematic, and the bank from its extracted
layout (capacitance only), which is why signoff calls those rows met on the schematic. The "from"
column says what each figure comes from: "transistors" are the schematics with the extracted bank,
"model" is the loop model with block parameters measured the same way at the same corner, and the
filter bench's margin is taken at the filter's fixed design gain. The noise and jitter figures are
estimates from simulated sensitivities and device noise. The logic's rows come from its RTL, its
routed block and the bring-up code. The tables were written from that run's `spec` folder by
`benches/results_table.py`, with the two cells of the rows at ss and −40 °C entered from its values.
The bank's tables are those of the CI run of commit 0712c76, as the bank has not changed. The parts
of the specification still open, with their reasons, are listed in `signoff/pending`.

### Rows

| row | limit | tt | ss_hot | ff_cold | sf_cold | fs_hot | mismatch samples | from | status |
|---|---|---|---|---|---|---|---|---|---|
| `power` (mW) | at most 35 | 14.544 |  |  |  |  |  | transistors | met on the schematic |
| `lock_tt` (ps) | at most 20 | 0.66 |  |  |  |  |  | transistors | met on the schematic |
| `lock` (ps) | at most 20 | 0.66 | 18.85 | 2.62 |  |  |  | transistors | met on the schematic |
| `model_agreement` (%) | at most 20 | 1.1 | 9.48 | 3.32 |  |  |  | transistors against the model | met on the schematic |
| `lock_skewed` (ps) | at most 20 |  |  |  | 3.52 | 4.86 |  | transistors | met on the schematic |
| `model_agreement_skewed` (%) | at most 20 |  |  |  | 6.85 | 2.03 |  | transistors against the model | met on the schematic |
| `flow_setup` (ns) | at least 0 | 0.4066 |  |  |  |  |  | routed logic, OpenROAD | met |
| `flow_hold` (ns) | at least 0 | 0.1442 |  |  |  |  |  | routed logic, OpenROAD | met |
| `flow_violations` | at most 0 | 0 |  |  |  |  |  | routed logic, OpenROAD | met |
| `lock_time` (us) | at most 30 | 23.375 | 25.345 | 23.305 | 23.885 | 23.385 |  | model | met on the schematic |
| `bandwidth` (MHz) | at least 1.5, at most 3 | 2.332 | 2.38 | 2.368 | 1.606 | 2.546 |  | model | met on the schematic |
| `peaking` (dB) | at most 1.5 | 0.579 | 1.116 | 0.642 | 0.657 | 0.887 |  | model | met on the schematic |
| `jitter` (ps) | at most 1.5 | 0.3199 |  |  |  |  |  | model, estimate | met on the schematic |
| `vco_phase_noise` (dBc/Hz) | at most -108 | -122.1 | -121.04 | -120.39 | -121.01 | -122.56 |  | model, estimate | met on the schematic |
| `vco_fom` (dB) | at most -172 | -180.56 |  |  |  |  |  | model, estimate | met on the schematic (stretch) |
| `bands_low` (GHz) | at most 2.34 | 2.10728 | 1.99972 | 2.18117 | 2.17322 | 2.04873 |  | transistors | met on the schematic |
| `bands_high` (GHz) | at least 2.46 | 2.85473 | 2.77143 | 2.91667 | 2.91684 | 2.7858 |  | transistors | met on the schematic |
| `bands_overlap` (%) | at least 30 | 91.31 | 89.18 | 93.45 | 87.88 | 92.46 |  | transistors | met on the schematic |
| `ref_spur` (dBc) | at most -42 | -91.82 | -93.27 | -92.87 | -95.12 | -101.99 |  | transistors | met on the schematic |
| `ref_spur_mismatch` (dBc) | at most -42 |  |  |  |  |  | -95.99 to -90.08 (10) | transistors | met on the schematic |
| `duty_cycle` (%) | at least 47, at most 53 |  |  |  |  |  | 49.504 to 50.707 (10) | transistors | met on the schematic |
| `duty_cycle_corners` (%) | at least 47, at most 53 | 49.924 | 49.848 | 50.032 | 50.276 | 49.825 |  | transistors | met on the schematic |
| `logic_bench` | at most 0 | 0 |  |  |  |  |  | RTL, Icarus | met |
| `logic_reset` | at most 0 | 0 |  |  |  |  |  | RTL, Icarus | met |
| `bringup` | at most 0 | 0 |  |  |  |  |  | C driver on the RTL, Verilator | met |
| `precharge_margin` (us) | at least 0 | 0.608 | 0.315 | 0.808 | 0.621 | 0.584 |  | transistors | met on the schematic |
| `power_down` (uA) | at most 10 | 0.012 |  |  |  |  |  | transistors | met on the schematic |
| `power_down_corners` (uA) | at most 10 | 0.012 | 0.306 | 0.002 | 0 | 7.898 |  | transistors | met on the schematic |
| `startup_bias` (us) | at most 1 | 0.185 | 0.237 | 0.143 | 0.181 | 0.195 |  | transistors | met on the schematic |
| `startup_amplitude` (V) | at least 1 | 1.463 | 1.212 | 1.68 | 1.344 | 1.509 |  | transistors | met on the schematic |
| `bands_overlap_cold` (%) | at least 30 |  | 80.83 at −40 °C |  |  |  |  | transistors | met on the schematic |
| `startup_amplitude_cold` (V) | at least 1 |  | 1.24 at −40 °C |  |  |  |  | transistors | met on the schematic |
| `drift_margin` (MHz) | at least 0 | 32.64 | 6.98 | 64.12 | 14.91 | 52.11 |  | transistors | met on the schematic |
| `tuning_flatness` (%) | at most 10 | 0.01 | 0.5 | 0.09 | 0.03 | 0.08 |  | transistors | met on the schematic |
| `pushing` (MHz/V) | at least -30, at most 30 | -318.48 | -300.88 | -349.61 | -384.49 | -269.18 |  | transistors | missed on the schematic |
| `filter_phase_margin` (deg) | at least 50 | 61.27 | 53.72 | 66.72 | 62.1 | 59.46 |  | transistors, fixed design gain | met on the schematic |
| `divider_top` (GHz) | at least 3.19 | 5.5019 | 4.3497 | 6.3869 | 3.7316 | 6.4 |  | transistors | met on the schematic |
| `divider_stress` (V) | at most 1.98 | 2.0852 | 2.0042 | 2.1911 | 1.9874 | 2.1782 |  | transistors | missed on the schematic |
| `detector_stress` (V) | at most 1.98 | 1.881 | 1.7875 | 1.9755 | 1.7933 | 1.9722 |  | transistors | met on the schematic |
| `static_phase_offset` (ps) | at least -5, at most 5 | 3.3 | 0.54 | 3.62 | 0.37 | -3.25 |  | transistors | met on the schematic |
| `supply_spur` (dBc) | at most -42 | -56.66 | -57.8 | -54.86 | -53.76 | -59.74 |  | transistors | met on the schematic |

The bank's own row `bank_dnl` is in `signoff/capbank.toml` and is given under "Switched bank"
below.

### Closed loop on transistors

The loop bench first makes the model bench's block measurements at the corner: the band search on
the oscillator's band sweep with vtune at the filter's own search voltage, a staircase of vtune
levels on the kept band fed through the loop filter (gain, varactor load, lock point), the pump over
vtune, the filter's transimpedance by .ac, the detector's reset width and its charge curve, and the
divider times. It leaves out the power-up run, whose bias and oscillator start times only the
model's cold start uses. The whole deck starts from its own operating point with no initial
conditions: the filter's presets, the buffer's duty integrator and a damping across the tank are
held by 1 S and released by 5.5 ns, and the tank is then kicked by a 100 ps current pulse, so the
same start converges at every sign-off corner. A trim run of the whole deck with the pump off then
corrects the preset vtune for the frequency that the deck shows and measures the charge that the
varactors give up as the oscillator starts, which the closed-loop run places on C1 and C3 from the
start. In the closed-loop run the pump is enabled 250 ns after start; the deck pauses 5 ns before,
places the reference 150 ps ahead of the first divider edge after closing from the edges so far,
and resumes for 0.9 us more, with trap integration, at least 50 steps a cycle of 2.4 GHz, and KLU.
The event model then runs from the same band, vtune, C2 voltage and phase step, with the detector
and pump as their measured charge a cycle against the input skew (`doc/event_model.rst`), and
`agreement_pct` is the largest difference of the two phase-error traces as a share of the step.

`static_phase_offset_ps` is the mean phase error over the last 20 reference cycles.
`settled_offset_ps` removes what is left of the R1·C2 tail: from the trace's last turning point
(a reversal of more than 0.2 ps) to its end, three equal window means give the tail's ratio from
window to window, and the rest of that geometric series is added to the last window. A stretch too
short or too flat to hold a tail (under 27 edges, or moving less than 0.5 ps) counts as settled.
`curve_zero_skew_ps` is the skew of zero charge on the charge curve that the model takes, from the
skew deck of the pump bench at the loop's own band and lock vtune.

The rows `lock` and `model_agreement` run at tt, ss_hot and ff_cold and the rows `lock_skewed` and
`model_agreement_skewed` at sf_cold and fs_hot, so CI runs the closed loop at every sign-off corner.

| figure | tt | ss_hot | ff_cold | sf_cold | fs_hot |
|---|---|---|---|---|---|
| `band` | 16 | 10 | 20 | 20 | 12 |
| `vtune_lock_v` | 0.5647 | 0.5329 | 0.5541 | 0.5348 | 0.6075 |
| `kvco_lock_mhz_per_v` | 362.26 | 428.55 | 360.12 | 292.51 | 396.79 |
| `icp_lock_ua` | 148.38 | 117.92 | 185.66 | 144.65 | 147.66 |
| `curve_zero_skew_ps` | 3.07 | 1.32 | 4.21 | 0.38 | -2.81 |
| `curve_slope_ua` | 182.6 | 146.5 | 219 | 185.1 | 187.4 |
| `curve_slope_over_icp` | 1.2304 | 1.2422 | 1.1798 | 1.2797 | 1.2694 |
| `vtune_preset_v` | 0.5645 | 0.5323 | 0.5539 | 0.5341 | 0.6072 |
| `start_kick_mv` | 20.49 | 7.09 | 38.15 | 10.07 | 5.15 |
| `trim_frequency_error_mhz` | 0.356 | -0.178 | 0.586 | 0.262 | 0.178 |
| `frequency_error_at_close_mhz` | 0.017 | -0.528 | 0.102 | -0.031 | -0.014 |
| `drift_at_close_mhz_per_us` | -1.694 | -0.101 | -1.482 | -0.554 | -1.122 |
| `first_phase_error_ps` | 150.2 | 154.3 | 149.7 | 150.1 | 150.3 |
| `static_phase_offset_ps` | -0.34 | 18.49 | -2.09 | -3.37 | -4.74 |
| `settled_offset_ps` | -0.34 | 18.49 | -1.74 | -2.95 | -4.74 |
| `model_static_phase_offset_ps` | -0.83 | 4.33 | -1.45 | -1.17 | -4.64 |
| `residual_phase_ps` | 0.66 | 18.85 | 2.62 | 3.52 | 4.86 |
| `agreement_pct` | 1.1 | 9.48 | 3.32 | 6.85 | 2.03 |
| `power_mw` | 14.544 | 12.213 | 17.249 | 11.633 | 17.089 |
| `loop_cpu_s` | 435 | 420 | 488 | 446 | 442 |
| `cpu_s` | 927 | 864 | 1028 | 953 | 929 |

![lock transient](doc/lock_tt.png)

`loop_cpu_s` is the processor time of the closed-loop ngspice run alone, from the operating
system's child times, and `cpu_s` that of the whole bench.

The pump bench's static phase offset and the loop's settled offset at each corner, from the same CI
run:

| figure | tt | ss_hot | ff_cold | sf_cold | fs_hot |
|---|---|---|---|---|---|
| pump bench `static_phase_offset_ps` | 3.3 | 0.54 | 3.62 | 0.37 | -3.25 |
| loop bench `settled_offset_ps` | -0.34 | 18.49 | -1.74 | -2.95 | -4.74 |
| loop less pump bench (ps) | -3.64 | 17.95 | -5.36 | -3.32 | -1.49 |

The loop settles 1.5 to 3.6 ps below the bench's balance at tt, sf_cold and fs_hot and 5.4 ps below
it at ff_cold, against the 5 ps that the plan asks. At ss_hot it settles about 18 ps above it. The detector and pump with the running oscillator on vtune in place of the
capacitor balance within 1.4 ps of the bench there, and the R1·C2 tail and the filter's own leakage
account for about 1 ps, so the loop at ss_hot delivers a steady net charge of about 2.5 fC a cycle
(some 250 nA) that leaves vtune's network and that no bench reproduces. Its path is not found, and
it stands on `signoff/pending` (`doc/benches.rst`, "Offset in the closed loop").

### Loop model

The model bench makes the same block measurements, then gives the closed-loop bandwidth and peaking
at the lock point and at the two ends of the lock range that a search error of 0.6 band step can
leave (the row takes the worst), the phase-noise and jitter estimates (`doc/noise.rst`), and the
lock time from a cold start with the event model closed around the logic in Icarus
(`doc/event_model.rst`), the worst over 16 divider phases at closing. The reference noise is a
stated input: -145 dBc/Hz at 10 kHz and -155 dBc/Hz from 100 kHz. `doc/loop_model.rst` has the
equations and the loop-gain sweep at tt.

The jitter estimate also counts the output buffer and the detector's timing noise (each node's
`.noise` at its crossing over its slew), and the feed's noise through the oscillator's measured
sensitivity to top (`doc/noise.rst`). The row's figure `jitter_ps` leaves out the supply. With
100 nV/√Hz of white noise on vdd through the pushing that the bench measures, `jitter_with_supply_ps`
is 2.663 ps at tt against the 1.5 ps row, because the tank is still fed from vdd (`pushing` and
`review_r26` on the pending list).

The event model takes the detector and pump as their charge a reference cycle against the input
skew, measured at nine skews from -60 to +200 ps at the lock point, offset included, and continued
with the end segments' slopes beyond them. Near zero skew the curve rises 1.1 to 1.4 times as fast
as the pump's DC current, and from 50 to 200 ps within 6 % of it (`curve_slope_over_icp`). The
linear model keeps the DC current as its pump gain, so its bandwidth and peaking describe the loop
for errors of tens of picoseconds. For smaller errors the loop's gain is higher by that ratio, which
would put the bandwidth at the lock point near 2.8 MHz at tt (`doc/loop_model.rst`). No row judges
the bandwidth at the small-signal gain yet.

| figure | tt | ss_hot | ff_cold | sf_cold | fs_hot |
|---|---|---|---|---|---|
| `band` | 16 | 10 | 20 | 20 | 12 |
| `vtune_lock_v` | 0.5647 | 0.5329 | 0.5541 | 0.5348 | 0.6075 |
| `kvco_lock_mhz_per_v` | 362.26 | 428.55 | 360.12 | 292.51 | 396.79 |
| `kvco_low_end_mhz_per_v` | 375.56 | 428.02 | 357.05 | 325.53 | 403.26 |
| `kvco_high_end_mhz_per_v` | 344.83 | 382.98 | 343.03 | 271.31 | 384.79 |
| `bandwidth_lock_mhz` | 2.262 | 2.38 | 2.368 | 1.736 | 2.52 |
| `bandwidth_low_end_mhz` | 2.332 | 2.378 | 2.35 | 1.932 | 2.546 |
| `bandwidth_high_end_mhz` | 2.167 | 2.199 | 2.263 | 1.606 | 2.469 |
| `bandwidth_mhz` | 2.332 | 2.38 | 2.368 | 1.606 | 2.546 |
| `peaking_db` | 0.579 | 1.116 | 0.642 | 0.657 | 0.887 |
| `phase_margin_deg` | 59.9 | 53.3 | 64.1 | 64.3 | 55.4 |
| `icp_r1_over_vdd` | 0.3703 | 0.3708 | 0.3687 | 0.3694 | 0.372 |
| `c2_pf` | 368.53 | 412.18 | 326.97 | 368.53 | 368.53 |
| `hold_resistance_kohm` | 0.679 | 0.961 | 0.49 | 0.613 | 0.77 |
| `bias_settle_us` | 0.175 | 0.211 | 0.138 | 0.171 | 0.183 |
| `vco_start_ns` | 22.8 | 34.89 | 14.21 | 41.68 | 22.38 |
| `pfd_reset_ps` | 213.6 | 262.5 | 174.7 | 261.2 | 191.9 |
| `divider_delay_ps` | 1157 | 1677 | 814.1 | 1376 | 1089 |
| `curve_zero_skew_ps` | 3.07 | 1.32 | 4.21 | 0.38 | -2.81 |
| `curve_slope_over_icp` | 1.2304 | 1.2422 | 1.1798 | 1.2797 | 1.2694 |
| `pn_1mhz_dbc` | -122.1 | -121.04 | -120.39 | -121.01 | -122.56 |
| `fom_db` | -180.56 | -180.35 | -177.95 | -180.57 | -180.32 |
| `top_sensitivity_mhz_per_v` | -465.5 | -458.2 | -484.2 | -635.3 | -379.8 |
| `pn_top_dbc` | -134.5 | -132.2 | -136.3 | -132.8 | -134.5 |
| `pn_top_uncounted_dbc` | -108.3 | -108.4 | -105 | -112.2 | -105.1 |
| `jitter_vco_ps` | 0.09196 | 0.1061 | 0.1047 | 0.1169 | 0.08478 |
| `jitter_pump_ps` | 0.1728 | 0.2472 | 0.1323 | 0.1769 | 0.1825 |
| `jitter_r1_ps` | 0.2058 | 0.2894 | 0.1616 | 0.165 | 0.2487 |
| `jitter_r3_ps` | 0.04553 | 0.06373 | 0.03592 | 0.03658 | 0.05472 |
| `jitter_divider_ps` | 0.02178 | 0.03343 | 0.01577 | 0.01945 | 0.02481 |
| `jitter_reference_ps` | 0.06714 | 0.07043 | 0.06892 | 0.05969 | 0.0716 |
| `jitter_buffer_ps` | 0.01948 | 0.01976 | 0.01341 | 0.03365 | 0.01421 |
| `jitter_detector_ps` | 0.1192 | 0.201 | 0.09764 | 0.07111 | 0.1245 |
| `jitter_ps` | 0.3199 | 0.455 | 0.2656 | 0.2892 | 0.3561 |
| `pushing_mhz_per_v` | -320.5 | -310.2 | -349.2 | -398.8 | -269.4 |
| `jitter_per_100nv_ps` | 2.643 | 2.629 | 2.71 | 3.561 | 2.181 |
| `jitter_with_supply_ps` | 2.663 | 2.669 | 2.723 | 3.573 | 2.21 |
| `lock_time_us` | 23.375 | 25.345 | 23.305 | 23.885 | 23.385 |
| `cpu_s` | 571 | 524 | 670 | 610 | 552 |

![phase noise by source](doc/phase_noise_tt.png)

The plot's total takes in 100 nV/√Hz of white supply noise, which the row's figure `jitter_ps` leaves
out; the line "supply" is that part alone.

At sf_cold the model bench of the CI run stopped (see "Results"). With the decks' shunt of commit
140d200, `signoff sim signoff/brusk.toml model --corner sf_cold` gave `lock_time_us` = 24.135,
`bandwidth_mhz` = 1.606, `peaking_db` = 0.657, `jitter_ps` = 0.271 and `pn_1mhz_dbc` = -121.3 (an
estimate), every row met.

### Oscillator

The vco bench sweeps every band at the window's ends and about the search voltage in one transient.
The tuning bench runs the sequencer's search on the oscillator, then steps vtune by 20 mV and vdd by
20 mV on the band that the search keeps (`doc/benches.rst`). The two were one bench until the
planted varactor fault had to rerun only the sweep. Band edges are corrected for the trapezoidal rule's phase lag at the deck's
step (`doc/design_failures.rst`, "Oscillator bench and closed loop 2.5 MHz apart").

| figure | tt | ss_hot | ff_cold | sf_cold | fs_hot |
|---|---|---|---|---|---|
| `f_low_ghz` | 2.10728 | 1.99972 | 2.18117 | 2.17322 | 2.04873 |
| `f_high_ghz` | 2.85473 | 2.77143 | 2.91667 | 2.91684 | 2.7858 |
| `overlap_min_pct` | 91.31 | 89.18 | 93.45 | 87.88 | 92.46 |
| `kvco_search_min_mhz_per_v` | 281.84 | 285.63 | 307.62 | 234.77 | 299.4 |
| `kvco_search_max_mhz_per_v` | 538.42 | 534.76 | 528.47 | 569.27 | 521.42 |
| `band` | 16 | 10 | 20 | 20 | 12 |
| `varactor_gate_sd_max_v` | 1.165 | 1.057 | 1.289 | 1.109 | 1.28 |
| `varactor_gate_bulk_max_v` | 1.58 | 1.446 | 1.72 | 1.456 | 1.673 |
| `switch_drain_gate_max_v` | 1.455 | 1.319 | 1.571 | 1.369 | 1.503 |
| `switch_drain_bulk_max_v` | 1.47 | 1.326 | 1.596 | 1.392 | 1.507 |
| `cpu_s` | 92 | 87 | 103 | 95 | 95 |

The row `pushing` (at most 30 MHz/V either way, five corners) is missed: the tank is still fed
from vdd through its resistors, and its common mode tunes the varactors. Three feeds were tried
(`doc/design_failures.rst`, "PMOS current feed for the oscillator tank", "Regulated oscillator
supply" and "Regulated oscillator supply from brusk_vref"). The third, the regulator `brusk_ldo` at
about 1.60 V with its own bandgap `brusk_vref`, met the pushing at every corner (−11.81 to
−27.06 MHz/V) with 3 to 4 nV/√Hz at top and the tank starting at ss and −40 °C, but with it placed
the loop bench's model agreement at fs_hot was 29.41 % against the 20 % row. The two cells are kept
with their own benches, `ldo` and `vref`, which `signoff sim` runs; `signoff run` leaves them out,
as no row uses them (`doc/benches.rst`). The row stays on the pending list with the three
attempts.

The rows `bands_overlap_cold`, `startup_amplitude_cold`, `duty_cycle_each_cold` and
`chain_count_cold` run the vco, startup and outbuf benches at ss_hot with the temperature set to
-40 °C, the ss_cold crossing held in CI; their figures are in the rows table above.

| figure | tt | ss_hot | ff_cold | sf_cold | fs_hot |
|---|---|---|---|---|---|
| `band` | 16 | 11 | 21 | 20 | 12 |
| `vtune_lock_v` | 0.5744 | 0.5819 | 0.6109 | 0.5429 | 0.6155 |
| `kvco_lock_mhz_per_v` | 360.04 | 381.17 | 342.9 | 290.39 | 392.03 |
| `tuning_flatness_signed_pct` | 0.01 | -0.5 | -0.09 | -0.03 | -0.08 |
| `free_running_drift_mhz_per_us` | -1.843 | -10.24 | 1.775 | 4.008 | -13.021 |
| `free_running_drift_late_mhz_per_us` | 0.065 | -0.012 | -0.041 | 0 | -0.59 |
| `pushing_mhz_per_v` | -318.48 | -300.88 | -349.61 | -384.49 | -269.18 |
| `cpu_s` | 156 | 151 | 175 | 149 | 160 |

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
20·log(Kvco·V_ref/(2·f_ref)). The detector's div input is driven by the running divider chain as in
`brusk_pll`: the output buffer from two 2.4 GHz sines at the tank's amplitude and common mode, each
through 166 ohm, then the divide-by-2 on its switched rail, the divide-by-3 and the divide-by-4 with
the logic's load, and the skew is set on the reference's edge (`doc/benches.rst`). The spur run also
gives each path from a pin to the gate of its output switch at mid-supply, and the pulse widths on
those gates. `icp_mismatch_pct` is the worst over 0.3 to 1.5 V; at the lock point the mismatch is
within 0.6 % at every corner, and the 3 % target over the whole range is missed at fs_hot near
0.3 V and sf_cold near 1.5 V, where the pump's NMOS input pairs run out of range.

| figure | tt | ss_hot | ff_cold | sf_cold | fs_hot |
|---|---|---|---|---|---|
| `icp_ua` | 148.25 | 118.26 | 186.16 | 144.3 | 147.98 |
| `icp_mismatch_pct` | -2.8 | -2.45 | -2.84 | -8.51 | -31.68 |
| `icp_mismatch_worst_v` | 0.3 | 0.3 | 0.3 | 1.5 | 0.3 |
| `static_phase_offset_ps` | 3.3 | 0.54 | 3.62 | 0.37 | -3.25 |
| `charge_slope_ua` | 185.2 | 147.1 | 224.5 | 181.3 | 184.6 |
| `tank_amplitude_v` | 1.439 | 1.224 | 1.636 | 1.299 | 1.507 |
| `tank_common_v` | 0.761 | 0.748 | 0.792 | 0.661 | 0.854 |
| `ref_to_q_ps` | 402.4 | 538.5 | 308.6 | 468.5 | 378.4 |
| `div_to_q_ps` | 366.9 | 491.7 | 280 | 433.1 | 340.9 |
| `ref_to_upb_ps` | 479.2 | 638.4 | 363.8 | 562 | 448.1 |
| `div_to_dn_ps` | 476.4 | 641.3 | 361.8 | 542.5 | 455.9 |
| `path_skew_ps` | -2.8 | 2.9 | -2 | -19.5 | 7.9 |
| `upb_low_ps` | 319.1 | 422.6 | 251 | 356 | 311.4 |
| `dn_high_ps` | 301.4 | 392.8 | 238 | 353.7 | 294.1 |
| `spur_dbc` | -91.82 | -93.27 | -92.87 | -95.12 | -101.99 |
| `pfd_reset_ps` | 209.5 | 265.8 | 162.3 | 259.1 | 179.7 |
| `stress_pfd_v` | 1.881 | 1.7875 | 1.9755 | 1.7933 | 1.9722 |
| `supply_ripple_uv` | 1100.3 | 1082 | 1111.6 | 1103.2 | 1093.9 |
| `supply_vtune_ripple_uv` | 109.24 | 85.13 | 111.85 | 102.84 | 101.02 |
| `supply_fm_khz` | 293.68 | 257.77 | 361.25 | 410.18 | 205.98 |
| `supply_pushing_mhz_per_v` | 266.9 | 238.2 | 325 | 371.8 | 188.3 |
| `supply_spur_dbc` | -56.66 | -57.8 | -54.86 | -53.76 | -59.74 |
| `supply_cpu_s` | 28.1 | 30.5 | 28.6 | 28.3 | 27 |
| `cpu_s` | 181.8 | 160.9 | 183.4 | 172.2 | 164.4 |

The pump bench's supply tone run feeds the bias, the oscillator and the loop filter, with the
output buffer's input pair as the tank's load, from an ideal source at vdd plus 1 mV of 100 MHz
through the package model that the datasheet states (1 nH in series with 0.5 ohm), with
`brusk_decap` (396 pF, damped) on the IP's side, at the lock point that the bench finds. The pump
node is held by the bench's source as in its other oscillator runs, and the logic levels come from a
quiet bench supply. `supply_spur_dbc` is the reference sideband from the frequency
modulation that the tank's crossings show, 20·log(J1(β)/J0(β)), and the amplitude modulation does
not count. Mismatch samples leave the run out. The row `supply_spur` (at most −42 dBc) is met at
every corner, and the plan's −60 dBc is missed at every corner until the pushing falls.

The detector's output drives were sized so that each pair of pump switches crosses where both of
its switches conduct (the PMOS pair low, the NMOS pair high), which took the spread of the offset
over tt, sf_cold and fs_hot from 23 to 9 ps, and two gate loads on the reference's path centre it
(`doc/design_failures.rst`, "Static phase offset of 20 ps at sf_cold").

The outbuf bench drives the buffer at 2.4 GHz from sine sources behind 166 ohm a side, at about
80 % of the start-up bench's tank amplitude and about the tank's own common mode, into 200 fF, with
the divider chain as its load. It judges every clk_out cycle and every stage's count over 240
cycles. The buffer's input pair is ac-coupled and biased at 0.6 vdd of its own, because the tank's
common mode falls to 0.66 V at ss and −40 °C (`doc/design_failures.rst`, "Output buffer's duty loop
at the tank's common mode at ss_cold"). The divider bench drives the chain from the output buffer, holds it
at 2.4 GHz, then sweeps its clock to 6.4 GHz; a top frequency at the sweep's end is a lower bound.
Each stage's largest voltage between two terminals of its devices is taken up to a 3.19 GHz clock,
and the pump bench gives the detector's over its spur run.

| figure | tt | ss_hot | ff_cold | sf_cold | fs_hot |
|---|---|---|---|---|---|
| `amplitude_v` | 1.2 | 1 | 1.4 | 1.1 | 1.2 |
| `duty_pct` | 49.924 | 49.848 | 50.032 | 50.276 | 49.825 |
| `buffer_power_mw` | 4.428 | 3.985 | 4.891 | 3.542 | 5.344 |
| `cpu_s` | 33.6 | 32.5 | 30.9 | 30.8 | 31.6 |

| figure | tt | ss_hot | ff_cold | sf_cold | fs_hot |
|---|---|---|---|---|---|
| `divider_delay_ps` | 1156.93 | 1677.14 | 814.12 | 1376.38 | 1089.44 |
| `divider_top_ghz` | 5.5019 | 4.3497 | 6.3869 | 3.7316 | 6.4 |
| `stress_div2_v` | 2.0852 | 2.0042 | 2.1911 | 1.9874 | 2.1782 |
| `stress_div3_v` | 1.9629 | 1.8516 | 2.0641 | 1.8811 | 2.0425 |
| `stress_div4_v` | 1.8588 | 1.7599 | 1.9565 | 1.7707 | 1.9471 |
| `divider_stress_v` | 2.0852 | 2.0042 | 2.1911 | 1.9874 | 2.1782 |
| `cpu_s` | 44.5 | 42.9 | 48.5 | 49 | 44.2 |

### Start-up and temperature drift

The startup bench brings up the supply, then en_bias, then en_vco with kick 0.6 us later, and
releases kick after another 0.5 us (the sequencer's waits), with vtune at the search voltage. It
also prints the largest voltage across the bank's switches from the oscillator's enable on.

| figure | tt | ss_hot | ff_cold | sf_cold | fs_hot |
|---|---|---|---|---|---|
| `bias_settle_us` | 0.185 | 0.237 | 0.143 | 0.181 | 0.195 |
| `vco_start_ns` | 23.82 | 36.6 | 14.67 | 43.73 | 23.2 |
| `amplitude_v` | 1.463 | 1.212 | 1.68 | 1.344 | 1.509 |
| `bank_switch_stress_v` | 1.83 | 1.743 | 1.939 | 1.743 | 1.924 |
| `bank_switch_stress_bit` | 4 | 4 | 4 | 4 | 4 |
| `cpu_s` | 176 | 170 | 181 | 167 | 173 |

The drift bench chooses the band at -40 °C and tunes it at 125 °C, and the reverse, at the corner's
process and supply, with vtune within 0.3 to 1.1 V. The row `drift_margin` needed a varactor twice
as wide as the first loop's and a search ratio that rises with temperature (`doc/design_failures.rst`,
"Fixed search voltage misses the drift margin").

| figure | tt | ss_hot | ff_cold | sf_cold | fs_hot |
|---|---|---|---|---|---|
| `drift_margin_mhz` | 32.64 | 6.98 | 64.12 | 14.91 | 52.11 |
| `cpu_s` | 148 | 156 | 162 | 153 | 159 |

### Filter, search voltage and power-down

The filter bench takes the .ac of `brusk_lpf` with the 2.6 pF of varactor load that its sizing
assumes and gives the loop's crossover and phase margin at the design gain, Icp of 148 uA times Kvco
of 350 MHz/V. It moves only with the filter's own parts, and the planted fault with C2 at a tenth is
aimed at its row.

| figure | tt | ss_hot | ff_cold | sf_cold | fs_hot |
|---|---|---|---|---|---|
| `filter_phase_margin_deg` | 61.27 | 53.72 | 66.72 | 62.1 | 59.46 |
| `filter_crossover_mhz` | 1.3634 | 1.4984 | 1.2006 | 1.3364 | 1.4184 |
| `cpu_s` | 1.4 | 1.2 | 1.3 | 1.2 | 1.2 |

The search divider runs only while hold and en_bias are both high, so C2's precharge starts with
en_bias. The search bench gives its settling from en_bias rising, from vss and from the top of the
window, and `precharge_margin_us` is what is left before the sequencer's first count, 1.18 us after
en_bias.

| figure | tt | ss_hot | ff_cold | sf_cold | fs_hot |
|---|---|---|---|---|---|
| `search_room_v` | 0.5672 | 0.5462 | 0.6015 | 0.537 | 0.597 |
| `settle_from_low_us` | 0.519 | 0.756 | 0.359 | 0.473 | 0.585 |
| `settle_from_high_us` | 0.572 | 0.865 | 0.372 | 0.559 | 0.596 |
| `precharge_margin_us` | 0.608 | 0.315 | 0.808 | 0.621 | 0.584 |
| `lock_current_na` | 0.11 | 7.61 | 0.23 | 0.13 | 87.44 |

The power-down bench takes an operating point of `brusk_pll` with every logic input at its reset
value (every enable low, hold high). The search divider, the bank's supply, the mid-supply
divider, the buffer's duty sense and the divide-by-2's supply are switched off there, and the
detector holds its clocks high, so what is left is leakage. The row `power_down` is judged at tt
and the row `power_down_corners` at every corner. At fs_hot most of what is left flows through the
pump's low-threshold up switch, which hold ties to the search divider's lower leg at vss, and
through the minimum-length logic (`doc/design_failures.rst`, "Power-down leakage at fs_hot").

| figure | tt | ss_hot | ff_cold | sf_cold | fs_hot |
|---|---|---|---|---|---|
| `power_down_ua` | 0.012 | 0.306 | 0.002 | 0 | 7.898 |
| `cpu_s` | 1.2 | 1.1 | 1.6 | 1.1 | 1.3 |

### Logic

The control logic (`doc/logic.rst`) is checked by a cocotb bench on Icarus with behavioural
stand-ins for the analog blocks (13 cases, `logic.failures`) and by a reset test
(`logic_reset.unknown_outputs`). The model bench's lock time closes the event model around the same
RTL.

The flow bench takes the logic through the kit's stock OpenROAD flow on sky130hd with two threads
and times the routed block at the slow (ss, 100 °C, 1.60 V) and fast (ff, −40 °C, 1.95 V) Liberty,
one corner at a time, with a 5 % derate (`doc/flow.rst`). `violations` is the sum of the detailed
router's DRC violations, the antenna violations and the unrouted nets.

| figure | tt |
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
| `flow_wall_s` | 290.3 |
| `cpu_s` | 474.1 |

The bringup bench builds the C driver in `sw/` with gcc and runs its four cases against the RTL in
Verilator, with a stand-in for the analog blocks whose figures come from the loop model's parameter
file `tests/cases/parameters_tt.json` (`doc/bringup.rst`).

| figure | tt |
|---|---|
| `cases` | 4 |
| `failures` | 0 |
| `cold_start_failures` | 0 |
| `forced_cal_fail_failures` | 0 |
| `loss_recovery_failures` | 0 |
| `registers_failures` | 0 |
| `lock_time_us` | 22.48 |
| `cpu_s` | 10.3 |

### Run times

The run below is the `.ci/run` of commit b14d1eb on 8 cores of an AMD EPYC, as `.ci/run` prints,
with nothing else running on the machine. The wall time of each bench run is taken from its run
folder's files and its processor time is the `cpu_s` that it prints.

| bench | runs | wall time a run (s) | processor time a run (s) | processor time in all (s) |
|---|---|---|---|---|
| loop | 5 | 892 to 1059 | 864 to 1028 | 4701 |
| model | 5 | 552 to 672 | 524 to 670 | 2927 |
| pump | 15 | 141 to 185 | 139 to 183 | 2297 |
| startup | 6 | 164 to 184 | 161 to 181 | 1028 |
| tuning | 5 | 151 to 177 | 149 to 175 | 791 |
| drift | 5 | 149 to 163 | 148 to 162 | 778 |
| vco | 6 | 88 to 104 | 87 to 103 | 569 |
| flow | 1 | 294 to 294 | 474 to 474 | 474 |
| outbuf | 15 | 28 to 35 | 28 to 34 | 472 |
| divider | 5 | 44 to 50 | 43 to 49 | 229 |
| search | 5 | 6 to 6 | 5 to 6 | 27 |
| bringup | 1 | 7 to 7 | 10 to 10 | 10 |
| logic | 1 | 8 to 8 | 7 to 7 | 7 |
| filter | 5 | 1 to 2 | 1 to 1 | 6 |
| power_down | 5 | 1 to 2 | 1 to 2 | 6 |
| logic_reset | 1 | 0 to 0 | 0 to 0 | 0 |

| stage of `.ci/run` | b14d1eb | 62ced39 |
|---|---|---|
| `make test` | 26 s (571 cases) | 26 s (488 cases) |
| `make layout` | 1 s | 1 s |
| spec stage of `signoff run signoff/brusk.toml` | 1855 s (30.9 min) | 1853 s (30.9 min) |
| fault stage of `signoff run signoff/brusk.toml` | 284 s (4.7 min), three faults caught | 273 s (4.6 min), three faults caught |
| `signoff run signoff/capbank.toml` | 9 s | 8 s |
| whole run | 2176 s (36.3 min), SIGNOFF OPEN and SIGNOFF PASS | 2162 s (36.0 min) |

The spec stage held about 14300 s of processor time, or 30 minutes on 8 cores, so it is bound by
the processor time of its runs rather than by the longest one. The five loop runs, 864 to 1028 s
each, start first. The supply tone run takes 27 to 31 s of each pump run at a corner
(`supply_cpu_s`). In each model run the detector's edge noise takes 14 to 29 s, the noise at top
11 to 14 s and the buffer's edge noise under 1 s, and the kicked run, which now ends with the supply
and top steps, 66 to 145 s (`isf_cpu_s`). Earlier runs of
this project on an Intel Xeon at 2.00 GHz took three to four times as long a bench while other
simulations shared the machine, and a quiet run of commit 9f24fa4 on 8 cores took 24.8 minutes with
the loop at three corners. On a machine three times slower this run would take about 109 minutes,
near CI's 120-minute limit.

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
| `benches/` | the command benches and their ngspice decks, the cocotb logic bench, and below them the frequency plan, band search and step measurement (`plan.py`), the band sweep (`sweep.py`), the block measurements that the loop and model benches share (`blocks.py`) and the device stress (`stress.py`) |
| `model/` | the linear loop, the event model and its cosimulation, the noise through the loop, the filter fit |
| `signoff/` | the sign-off configurations, the locked limits and the pending list |
| `doc/` | the datasheet, the design review table, the design failures met, the bench, model, noise, logic, flow and bring-up pages, and plots |
| `tests/` | unit tests, their inputs under `tests/cases/`, and the planted faults under `tests/faults/` |
