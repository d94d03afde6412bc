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

The figures below come from one `.ci/run` of commit 97fef0b on a fresh clone with an empty HOME, on
8 cores of an Intel Xeon at 2.60 GHz, with nothing else running on the machine. That run is green:
`signoff run signoff/brusk.toml` ended SIGNOFF OPEN, with 37 of the 44 items of its spec stage met,
and `signoff run signoff/capbank.toml` ended SIGNOFF PASS. Two rows are missed and on the pending
list with their attempts, `divider_stress` and `pushing`. Five rows, `lock_time`, `bandwidth`,
`peaking`, `jitter` and `vco_phase_noise`, gave no value, because the locked limits now judge the
model's rows on the loop bench and the loop bench does not print the model's figures yet; they are
on the pending list as not built, and their figures in the tables below come from the model bench of
the `.ci/run` of commit 2b7a5b5 on the same machine, whose blocks and benches are those of 97fef0b
but for the power-down deck, and which ran the locked limits of before (that run missed `power_down`
at tt with 59.336 uA, from the operating point that the power-down deck of 97fef0b no longer
reaches, and stopped there). Every other row is met at every corner where it runs. The closed loop
on transistors runs at all five sign-off corners. In the fault stage `fault_c2_tenth` failed
`filter_phase_margin`, `fault_search_sign` failed `logic_bench`, and `fault_varactor_to_vss` failed
`bands_overlap`.
A second quiet `.ci/run`, of commit ab9f9c8 (the outbuf bench's duty helpers merged and a block
comment reworded), gave every row the same figure, with a spec stage of 1374 s, a fault stage of
237 s and a whole run of 1642 s.

Every block but the switched bank is simulated from its schematic, and the bank from its extracted
layout (capacitance only), which is why signoff calls those rows met on the schematic. The "from"
column says what each figure comes from: "transistors" are the schematics with the extracted bank,
"model" is the loop model with block parameters measured the same way at the same corner, and the
filter bench's margin is taken at the filter's fixed design gain. The noise and jitter figures are
estimates from simulated sensitivities and device noise. The logic's rows come from its RTL, its
routed block and the bring-up code. The tables were written from that run's `spec` folder by
`benches/results_table.py`, with the cells of the rows at ss and −40 °C and the model's rows entered
from the runs' values. The bank's tables are those of the CI run of commit 0712c76, as the bank has
not changed. The parts of the specification still open, with their reasons, are listed in
`signoff/pending`.

### Rows

| row | limit | tt | ss_hot | ff_cold | sf_cold | fs_hot | mismatch samples | from | status |
|---|---|---|---|---|---|---|---|---|---|
| `power` (mW) | at most 35 | 14.641 |  |  |  |  |  | transistors | met on the schematic |
| `lock_tt` (ps) | at most 20 | 1.79 |  |  |  |  |  | transistors | met on the schematic |
| `lock` (ps) | at most 20 | 1.79 | 19.03 | 2.75 |  |  |  | transistors | met on the schematic |
| `model_agreement` (%) | at most 20 | 1.65 | 9.22 | 3.28 |  |  |  | transistors against the model | met on the schematic |
| `lock_skewed` (ps) | at most 20 |  |  |  | 4.17 | 4.58 |  | transistors | met on the schematic |
| `model_agreement_skewed` (%) | at most 20 |  |  |  | 7.06 | 2.28 |  | transistors against the model | met on the schematic |
| `flow_setup` (ns) | at least 0 | 0.4066 |  |  |  |  |  | routed logic, OpenROAD | met |
| `flow_hold` (ns) | at least 0 | 0.1442 |  |  |  |  |  | routed logic, OpenROAD | met |
| `flow_violations` | at most 0 | 0 |  |  |  |  |  | routed logic, OpenROAD | met |
| `lock_time` (us) | at most 30 | 23.385 | 25.315 | 23.315 | 23.895 | 23.375 |  | model, bench of 2b7a5b5 | no value, pending |
| `bandwidth` (MHz) | at least 1.5, at most 3 | 2.332 | 2.379 | 2.369 | 1.608 | 2.545 |  | model at the DC pump current, bench of 2b7a5b5 | no value, pending |
| `peaking` (dB) | at most 1.5 | 0.579 | 1.112 | 0.641 | 0.657 | 0.889 |  | model at the DC pump current, bench of 2b7a5b5 | no value, pending |
| `jitter` (ps) | at most 1.5 | 0.3199 |  |  |  |  |  | model, estimate without the supply, bench of 2b7a5b5 | no value, pending |
| `vco_phase_noise` (dBc/Hz) | at most -108 | -122.1 | -121.03 | -120.42 | -121 | -122.53 |  | model, estimate, bench of 2b7a5b5 | no value, pending |
| `vco_fom` (dB) | at most -172 | -180.55 |  |  |  |  |  | model, estimate, bench of 2b7a5b5 | no value (stretch) |
| `bands_low` (GHz) | at most 2.34 | 2.10731 | 1.99947 | 2.18133 | 2.17338 | 2.04866 |  | transistors | met on the schematic |
| `bands_high` (GHz) | at least 2.46 | 2.85466 | 2.7711 | 2.9168 | 2.91678 | 2.78564 |  | transistors | met on the schematic |
| `bands_overlap` (%) | at least 30 | 91.31 | 89.19 | 93.45 | 87.88 | 92.45 |  | transistors | met on the schematic |
| `ref_spur` (dBc) | at most -42 | -91.7 | -93.03 | -92.91 | -95.31 | -101.86 |  | transistors | met on the schematic |
| `ref_spur_mismatch` (dBc) | at most -42 |  |  |  |  |  | -92.81 to -88.29 (10) | transistors | met on the schematic |
| `duty_cycle` (%) | at least 47, at most 53 |  |  |  |  |  | 49.147 to 51.314 (10) | transistors | met on the schematic |
| `duty_cycle_corners` (%) | at least 47, at most 53 | 49.947 | 49.932 | 50.029 | 50.253 | 49.956 |  | transistors | met on the schematic |
| `logic_bench` | at most 0 | 0 |  |  |  |  |  | RTL, Icarus | met |
| `logic_reset` | at most 0 | 0 |  |  |  |  |  | RTL, Icarus | met |
| `bringup` | at most 0 | 0 |  |  |  |  |  | C driver on the RTL, Verilator | met |
| `precharge_margin` (us) | at least 0 | 0.608 | 0.315 | 0.808 | 0.621 | 0.584 |  | transistors | met on the schematic |
| `power_down` (uA) | at most 10 | 0.012 |  |  |  |  |  | transistors | met on the schematic |
| `power_down_corners` (uA) | at most 10 | 0.012 | 0.291 | 0.003 | 0 | 8.273 |  | transistors | met on the schematic |
| `startup_bias` (us) | at most 1 | 0.185 | 0.237 | 0.143 | 0.181 | 0.195 |  | transistors | met on the schematic |
| `startup_amplitude` (V) | at least 1 | 1.462 | 1.211 | 1.679 | 1.343 | 1.508 |  | transistors | met on the schematic |
| `bands_overlap_cold` (%) | at least 30 |  | 80.87 at −40 °C |  |  |  |  | transistors | met on the schematic |
| `startup_amplitude_cold` (V) | at least 1 |  | 1.239 at −40 °C |  |  |  |  | transistors | met on the schematic |
| `drift_margin` (MHz) | at least 0 | 32.52 | 6.74 | 63.96 | 14.73 | 52.02 |  | transistors | met on the schematic |
| `tuning_flatness` (%) | at most 10 | 0.01 | 0.53 | 0.07 | 0 | 0.11 |  | transistors | met on the schematic |
| `pushing` (MHz/V) | at least -30, at most 30 | -318.35 | -300.51 | -349.62 | -384.09 | -269.23 |  | transistors | missed on the schematic |
| `filter_phase_margin` (deg) | at least 50 | 61.27 | 53.72 | 66.72 | 62.1 | 59.46 |  | transistors, fixed design gain | met on the schematic |
| `duty_cycle_each` (%) | at least 47, at most 53 | 50.299 | 50.291 | 50.042 | 50.253 | 50.515 |  | transistors | met on the schematic |
| `duty_cycle_each_cold` (%) | at least 47, at most 53 |  | 50.31 at −40 °C |  |  |  |  | transistors | met on the schematic |
| `chain_count` | at most 0 | 0 | 0 | 0 | 0 | 0 |  | transistors | met on the schematic |
| `chain_count_cold` | at most 0 |  | 0 at −40 °C |  |  |  |  | transistors | met on the schematic |
| `divider_top` (GHz) | at least 3.19 | 5.4237 | 4.3497 | 6.3869 | 3.8399 | 6.3869 |  | transistors | met on the schematic |
| `divider_stress` (V) | at most 1.98 | 2.0852 | 1.9931 | 2.1911 | 1.9842 | 2.1785 |  | transistors | missed on the schematic |
| `detector_stress` (V) | at most 1.98 | 1.8813 | 1.7838 | 1.9755 | 1.7944 | 1.9705 |  | transistors | met on the schematic |
| `static_phase_offset` (ps) | at least -5, at most 5 | 3.4 | 0.73 | 3.63 | 0.39 | -3.28 |  | transistors | met on the schematic |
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
| `vtune_lock_v` | 0.5645 | 0.5332 | 0.5534 | 0.5342 | 0.6075 |
| `kvco_lock_mhz_per_v` | 362.33 | 428.33 | 360.29 | 292.6 | 396.85 |
| `icp_lock_ua` | 148.38 | 117.93 | 185.65 | 145.21 | 147.66 |
| `curve_zero_skew_ps` | 3.05 | 1.52 | 4.22 | 0.06 | -2.83 |
| `curve_slope_ua` | 180.3 | 146.9 | 219.1 | 182.8 | 184.7 |
| `curve_slope_over_icp` | 1.215 | 1.2459 | 1.1803 | 1.2592 | 1.2511 |
| `vtune_preset_v` | 0.5643 | 0.5325 | 0.5533 | 0.5336 | 0.6072 |
| `start_kick_mv` | 20.58 | 6.26 | 38.13 | 10.2 | 4.79 |
| `trim_frequency_error_mhz` | 0.361 | 0.072 | 0.58 | 0.27 | 0.21 |
| `frequency_error_at_close_mhz` | 0.018 | -0.455 | 0.101 | -0.018 | 0.036 |
| `drift_at_close_mhz_per_us` | -1.425 | -1.336 | -1.372 | -0.511 | -1.651 |
| `first_phase_error_ps` | 150.1 | 154.2 | 149.8 | 150.2 | 150.3 |
| `static_phase_offset_ps` | 1.57 | 18.71 | -2.23 | -3.89 | -4.03 |
| `settled_offset_ps` | 1.6 | 18.71 | -1.95 | -3.57 | -4.03 |
| `model_static_phase_offset_ps` | -0.89 | 5.09 | -1.57 | -1.63 | -4.42 |
| `residual_phase_ps` | 1.79 | 19.03 | 2.75 | 4.17 | 4.58 |
| `agreement_pct` | 1.65 | 9.22 | 3.28 | 7.06 | 2.28 |
| `power_mw` | 14.641 | 12.409 | 17.303 | 11.733 | 17.201 |
| `loop_cpu_s` | 437 | 424 | 474 | 460 | 430 |
| `cpu_s` | 885 | 851 | 963 | 942 | 869 |

![lock transient](doc/lock_tt.png)

`loop_cpu_s` is the processor time of the closed-loop ngspice run alone, from the operating
system's child times, and `cpu_s` that of the whole bench.

The pump bench's static phase offset and the loop's settled offset at each corner, from the same
`.ci/run`:

| figure | tt | ss_hot | ff_cold | sf_cold | fs_hot |
|---|---|---|---|---|---|
| pump bench `static_phase_offset_ps` | 3.4 | 0.73 | 3.63 | 0.39 | -3.28 |
| loop bench `settled_offset_ps` | 1.6 | 18.71 | -1.95 | -3.57 | -4.03 |
| loop less pump bench (ps) | -1.8 | 17.98 | -5.58 | -3.96 | -0.75 |

The loop settles 0.75 to 3.96 ps below the bench's balance at tt, sf_cold and fs_hot and 5.58 ps
below it at ff_cold, against the 5 ps that the plan asks. At ss_hot it settles about 18 ps above it. The detector and pump with the running oscillator on vtune in place of the
capacitor balance within 1.4 ps of the bench there, and the R1·C2 tail and the filter's own leakage
account for about 1 ps, so the loop at ss_hot delivers a steady net charge of about 2.5 fC a cycle
(some 250 nA) that leaves vtune's network and that no bench reproduces. Its path is not found, and
it stands on `signoff/pending` (`doc/benches.rst`, "Offset in the closed loop").

### Loop model

The figures of this section come from the model bench of the `.ci/run` of commit 2b7a5b5, as the
loop bench does not print them yet and no row runs the model bench now. The model bench makes the
same block measurements, then gives the closed-loop bandwidth and peaking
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
is 2.661 ps at tt against the 1.5 ps row, because the tank is still fed from vdd (`pushing` and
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
| `vtune_lock_v` | 0.5645 | 0.5332 | 0.5534 | 0.5342 | 0.6075 |
| `kvco_lock_mhz_per_v` | 362.33 | 428.33 | 360.29 | 292.6 | 396.85 |
| `kvco_low_end_mhz_per_v` | 375.55 | 428.08 | 357.01 | 325.37 | 403.33 |
| `kvco_high_end_mhz_per_v` | 344.71 | 382.69 | 343.11 | 270.72 | 384.85 |
| `bandwidth_lock_mhz` | 2.263 | 2.379 | 2.369 | 1.743 | 2.52 |
| `bandwidth_low_end_mhz` | 2.332 | 2.379 | 2.35 | 1.93 | 2.545 |
| `bandwidth_high_end_mhz` | 2.166 | 2.198 | 2.264 | 1.608 | 2.469 |
| `bandwidth_mhz` | 2.332 | 2.379 | 2.369 | 1.608 | 2.545 |
| `peaking_db` | 0.579 | 1.112 | 0.641 | 0.657 | 0.889 |
| `phase_margin_deg` | 59.9 | 53.3 | 64.1 | 64.3 | 55.4 |
| `icp_r1_over_vdd` | 0.3703 | 0.3708 | 0.3687 | 0.3708 | 0.372 |
| `c2_pf` | 368.53 | 412.18 | 326.97 | 368.53 | 368.53 |
| `hold_resistance_kohm` | 0.679 | 0.961 | 0.49 | 0.613 | 0.77 |
| `bias_settle_us` | 0.175 | 0.211 | 0.138 | 0.171 | 0.183 |
| `vco_start_ns` | 22.56 | 36.97 | 14.17 | 41.96 | 22.35 |
| `pfd_reset_ps` | 213.5 | 260.7 | 174.8 | 260.4 | 190.4 |
| `divider_delay_ps` | 1157 | 1677 | 814.1 | 1376 | 1089 |
| `curve_zero_skew_ps` | 3.05 | 1.52 | 4.22 | 0.06 | -2.83 |
| `curve_slope_over_icp` | 1.215 | 1.2459 | 1.1803 | 1.2592 | 1.2511 |
| `pn_1mhz_dbc` | -122.1 | -121.03 | -120.42 | -121 | -122.53 |
| `fom_db` | -180.55 | -180.34 | -177.98 | -180.57 | -180.29 |
| `top_sensitivity_mhz_per_v` | -465.8 | -458.1 | -484.8 | -637.1 | -380.1 |
| `pn_top_dbc` | -134.5 | -132.2 | -136.3 | -132.8 | -134.5 |
| `pn_top_uncounted_dbc` | -108.3 | -108.4 | -105 | -112.2 | -105.1 |
| `jitter_vco_ps` | 0.09197 | 0.1062 | 0.1043 | 0.1167 | 0.08507 |
| `jitter_pump_ps` | 0.1728 | 0.2461 | 0.1323 | 0.176 | 0.1817 |
| `jitter_r1_ps` | 0.2058 | 0.2893 | 0.1616 | 0.1647 | 0.2488 |
| `jitter_r3_ps` | 0.04554 | 0.06371 | 0.03593 | 0.03652 | 0.05472 |
| `jitter_divider_ps` | 0.02178 | 0.03342 | 0.01577 | 0.01949 | 0.02481 |
| `jitter_reference_ps` | 0.06715 | 0.07042 | 0.06894 | 0.0598 | 0.07161 |
| `jitter_buffer_ps` | 0.02103 | 0.02032 | 0.01505 | 0.0399 | 0.01467 |
| `jitter_detector_ps` | 0.1192 | 0.201 | 0.09765 | 0.09942 | 0.1245 |
| `jitter_ps` | 0.3199 | 0.4544 | 0.2656 | 0.2974 | 0.3558 |
| `pushing_mhz_per_v` | -320.4 | -309.8 | -349.2 | -398.8 | -269.4 |
| `jitter_per_100nv_ps` | 2.642 | 2.626 | 2.711 | 3.556 | 2.181 |
| `jitter_with_supply_ps` | 2.661 | 2.665 | 2.724 | 3.569 | 2.21 |
| `lock_time_us` | 23.385 | 25.315 | 23.315 | 23.895 | 23.375 |
| `cpu_s` | 553 | 529 | 647 | 570 | 512 |

![phase noise by source](doc/phase_noise_tt.png)

The plot's total takes in 100 nV/√Hz of white supply noise, which the row's figure `jitter_ps` leaves
out; the line "supply" is that part alone.

### Oscillator

The vco bench sweeps every band at the window's ends and about the search voltage in one transient.
The tuning bench runs the sequencer's search on the oscillator, then steps vtune by 20 mV and vdd by
20 mV on the band that the search keeps (`doc/benches.rst`). The two were one bench until the
planted varactor fault had to rerun only the sweep. Band edges are corrected for the trapezoidal rule's phase lag at the deck's
step (`doc/design_failures.rst`, "Oscillator bench and closed loop 2.5 MHz apart").

| figure | tt | ss_hot | ff_cold | sf_cold | fs_hot |
|---|---|---|---|---|---|
| `f_low_ghz` | 2.10731 | 1.99947 | 2.18133 | 2.17338 | 2.04866 |
| `f_high_ghz` | 2.85466 | 2.7711 | 2.9168 | 2.91678 | 2.78564 |
| `overlap_min_pct` | 91.31 | 89.19 | 93.45 | 87.88 | 92.45 |
| `kvco_search_min_mhz_per_v` | 282.07 | 286.92 | 309.45 | 234.92 | 299.45 |
| `kvco_search_max_mhz_per_v` | 538.33 | 549.38 | 529.45 | 550.25 | 519.48 |
| `band` | 16 | 10 | 20 | 20 | 12 |
| `varactor_gate_sd_max_v` | 1.165 | 1.056 | 1.288 | 1.109 | 1.279 |
| `varactor_gate_bulk_max_v` | 1.579 | 1.445 | 1.725 | 1.453 | 1.673 |
| `switch_drain_gate_max_v` | 1.455 | 1.318 | 1.571 | 1.369 | 1.502 |
| `switch_drain_bulk_max_v` | 1.469 | 1.326 | 1.596 | 1.391 | 1.506 |
| `cpu_s` | 80 | 76 | 88 | 82 | 79 |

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
| `vtune_lock_v` | 0.5741 | 0.5822 | 0.6102 | 0.5423 | 0.6155 |
| `kvco_lock_mhz_per_v` | 360.05 | 380.77 | 343 | 290.22 | 392.16 |
| `tuning_flatness_signed_pct` | 0.01 | -0.53 | -0.07 | -0 | -0.11 |
| `free_running_drift_mhz_per_us` | -1.817 | -10.136 | 1.941 | 4.076 | -13.039 |
| `free_running_drift_late_mhz_per_us` | 0.083 | -0.023 | -0.071 | 0.003 | -0.107 |
| `pushing_mhz_per_v` | -318.35 | -300.51 | -349.62 | -384.09 | -269.23 |
| `cpu_s` | 123 | 121 | 136 | 121 | 121 |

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
| `static_phase_offset_ps` | 3.4 | 0.73 | 3.63 | 0.39 | -3.28 |
| `charge_slope_ua` | 185.3 | 149.1 | 224.4 | 177.8 | 183.7 |
| `tank_amplitude_v` | 1.439 | 1.224 | 1.636 | 1.299 | 1.507 |
| `tank_common_v` | 0.761 | 0.748 | 0.792 | 0.661 | 0.854 |
| `ref_to_q_ps` | 402.4 | 538.5 | 308.6 | 468.5 | 378.3 |
| `div_to_q_ps` | 366.9 | 491.7 | 280 | 433.1 | 340.8 |
| `ref_to_upb_ps` | 479.2 | 638.5 | 363.8 | 562 | 448.2 |
| `div_to_dn_ps` | 476.5 | 641.4 | 361.8 | 542.5 | 455.9 |
| `path_skew_ps` | -2.7 | 2.9 | -2 | -19.5 | 7.8 |
| `upb_low_ps` | 319.3 | 422.9 | 251 | 356 | 311.6 |
| `dn_high_ps` | 301.2 | 392.5 | 238 | 354 | 293.9 |
| `spur_dbc` | -91.7 | -93.03 | -92.91 | -95.31 | -101.86 |
| `pfd_reset_ps` | 209.7 | 266.1 | 162.3 | 259.1 | 180 |
| `stress_pfd_v` | 1.8813 | 1.7838 | 1.9755 | 1.7944 | 1.9705 |
| `supply_ripple_uv` | 1100.3 | 1082 | 1111.6 | 1103.2 | 1093.9 |
| `supply_vtune_ripple_uv` | 109.24 | 85.13 | 111.85 | 102.84 | 101.02 |
| `supply_fm_khz` | 293.68 | 257.77 | 361.25 | 410.18 | 205.98 |
| `supply_pushing_mhz_per_v` | 266.9 | 238.2 | 325 | 371.8 | 188.3 |
| `supply_spur_dbc` | -56.66 | -57.8 | -54.86 | -53.76 | -59.74 |
| `supply_cpu_s` | 22.9 | 22.6 | 23.4 | 22.5 | 22.9 |
| `cpu_s` | 147.1 | 140.1 | 154.2 | 146.8 | 141.8 |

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
| `common_v` | 0.761 | 0.748 | 0.792 | 0.661 | 0.854 |
| `duty_pct` | 49.947 | 49.932 | 50.029 | 50.253 | 49.956 |
| `duty_low_pct` | 49.931 | 49.908 | 50.028 | 50.232 | 49.908 |
| `duty_high_pct` | 50.299 | 50.291 | 50.042 | 50.253 | 50.515 |
| `count_errors` | 0 | 0 | 0 | 0 | 0 |
| `buffer_power_mw` | 4.48 | 4.122 | 4.917 | 3.573 | 5.44 |
| `cpu_s` | 58.6 | 57.9 | 57.9 | 145.2 | 58.6 |

| figure | tt | ss_hot | ff_cold | sf_cold | fs_hot |
|---|---|---|---|---|---|
| `divider_delay_ps` | 1156.93 | 1676.96 | 814.15 | 1376.38 | 1089.42 |
| `divider_top_ghz` | 5.4237 | 4.3497 | 6.3869 | 3.8399 | 6.3869 |
| `stress_div2_v` | 2.0852 | 1.9931 | 2.1911 | 1.9842 | 2.1785 |
| `stress_div3_v` | 1.963 | 1.8515 | 2.0636 | 1.8811 | 2.0425 |
| `stress_div4_v` | 1.8588 | 1.7599 | 1.9565 | 1.7708 | 1.9471 |
| `divider_stress_v` | 2.0852 | 1.9931 | 2.1911 | 1.9842 | 2.1785 |
| `cpu_s` | 37.9 | 36.5 | 41.3 | 37.7 | 37.2 |

### Start-up and temperature drift

The startup bench brings up the supply, then en_bias, then en_vco with kick 0.6 us later, and
releases kick after another 0.5 us (the sequencer's waits), with vtune at the search voltage. It
also prints the largest voltage across the bank's switches from the oscillator's enable on.

| figure | tt | ss_hot | ff_cold | sf_cold | fs_hot |
|---|---|---|---|---|---|
| `bias_settle_us` | 0.185 | 0.237 | 0.143 | 0.181 | 0.195 |
| `vco_start_ns` | 23.77 | 38.22 | 14.63 | 42.08 | 23.18 |
| `amplitude_v` | 1.462 | 1.211 | 1.679 | 1.343 | 1.508 |
| `bank_switch_stress_v` | 1.829 | 1.743 | 1.939 | 1.743 | 1.925 |
| `bank_switch_stress_bit` | 4 | 4 | 4 | 4 | 4 |
| `cpu_s` | 141 | 138 | 151 | 139 | 144 |

The drift bench chooses the band at -40 °C and tunes it at 125 °C, and the reverse, at the corner's
process and supply, with vtune within 0.3 to 1.1 V. The row `drift_margin` needed a varactor twice
as wide as the first loop's and a search ratio that rises with temperature (`doc/design_failures.rst`,
"Fixed search voltage misses the drift margin").

| figure | tt | ss_hot | ff_cold | sf_cold | fs_hot |
|---|---|---|---|---|---|
| `drift_margin_mhz` | 32.52 | 6.74 | 63.96 | 14.73 | 52.02 |
| `cpu_s` | 112 | 129 | 130 | 120 | 122 |

### Filter, search voltage and power-down

The filter bench takes the .ac of `brusk_lpf` with the 2.6 pF of varactor load that its sizing
assumes and gives the loop's crossover and phase margin at the design gain, Icp of 148 uA times Kvco
of 350 MHz/V. It moves only with the filter's own parts, and the planted fault with C2 at a tenth is
aimed at its row.

| figure | tt | ss_hot | ff_cold | sf_cold | fs_hot |
|---|---|---|---|---|---|
| `filter_phase_margin_deg` | 61.27 | 53.72 | 66.72 | 62.1 | 59.46 |
| `filter_crossover_mhz` | 1.3634 | 1.4984 | 1.2006 | 1.3364 | 1.4184 |
| `cpu_s` | 0.9 | 0.9 | 1 | 1 | 0.9 |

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
| `power_down_ua` | 0.012 | 0.291 | 0.003 | 0 | 8.273 |
| `cpu_s` | 0.8 | 0.7 | 1.2 | 0.9 | 0.7 |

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
| `flow_wall_s` | 268.1 |
| `cpu_s` | 447.7 |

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
| `cpu_s` | 8.4 |

### Run times

The run below is the `.ci/run` of commit 97fef0b on 8 cores of an Intel Xeon at 2.60 GHz, as
`.ci/run` prints, with nothing else running on the machine. The wall time of each bench run is
taken from its run folder's files and its processor time is the `cpu_s` that it prints. The model
bench no longer runs in CI, as no row reads it. The outbuf bench has 16 runs, the five corners, ss
at −40 °C and the ten mismatch samples.

| bench | runs | wall time a run (s) | processor time a run (s) | processor time in all (s) |
|---|---|---|---|---|
| loop | 5 | 878 to 990 | 851 to 963 | 4510 |
| pump | 15 | 123 to 156 | 122 to 154 | 1981 |
| outbuf | 16 | 58 to 147 | 57 to 145 | 1016 |
| startup | 6 | 132 to 154 | 129 to 151 | 842 |
| tuning | 5 | 122 to 137 | 121 to 136 | 622 |
| drift | 5 | 113 to 130 | 112 to 130 | 613 |
| vco | 6 | 80 to 101 | 76 to 88 | 484 |
| flow | 1 | 271 to 271 | 448 to 448 | 448 |
| divider | 5 | 37 to 42 | 36 to 41 | 191 |
| search | 5 | 4 to 4 | 4 to 4 | 20 |
| bringup | 1 | 5 to 5 | 8 to 8 | 8 |
| logic | 1 | 6 to 6 | 6 to 6 | 6 |
| filter | 5 | 1 to 1 | 1 to 1 | 5 |
| power_down | 5 | 1 to 1 | 1 to 1 | 4 |
| logic_reset | 1 | 0 to 0 | 0 to 0 | 0 |

| stage of `.ci/run` | 97fef0b | 2b7a5b5 |
|---|---|---|
| `make test` | 22 s (648 cases) | 25 s (648 cases) |
| `make layout` | 1 s | 2 s |
| spec stage of `signoff run signoff/brusk.toml` | 1390 s (23.2 min) | 1852 s (30.9 min), with the model bench |
| fault stage of `signoff run signoff/brusk.toml` | 235 s (3.9 min), three faults caught | not run, as the spec stage failed |
| `signoff run signoff/capbank.toml` | 7 s | not run |
| whole run | 1655 s (27.6 min), SIGNOFF OPEN and SIGNOFF PASS | stopped at SIGNOFF FAIL |

The spec stage held about 10750 s of processor time, or 22.4 minutes on 8 cores, so it is bound by
the processor time of its runs rather than by the longest one. The five loop runs, 851 to 963 s
each, start first. The closed-loop run at tt took 437 s of processor time here, about as long as on
the machine of the earlier runs (435 s), and the slowest 8-core machine seen took 1513 s for it. The
spec stage scaled by that ratio would take about 80 minutes there, and the larger decks lose most on
that machine.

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
