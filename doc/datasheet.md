# Brusk 2.4 GHz clock synthesiser

Brusk is an integer-N charge-pump PLL on SKY130 that multiplies a 100 MHz reference by 24 to clock a
2.4 GS/s time-interleaved ADC. It runs from one 1.8 V supply (±5 %) over −40 to 125 °C, with a loop
bandwidth near 2 MHz. The oscillator is a sinusoidal-switched class-C LC VCO. Its two NMOS tail
devices take their gates from the tank through MIM feedback capacitors and sit near threshold, so
the tail current flows in squared-sine pulses and is nearly zero at the tank's zero crossings, where
the impulse sensitivity function peaks (*Sinusoidal-switched serial-coupled CMOS LC quadrature VCO*,
sections 2 and 3). Coarse tuning is a 5-bit binary bank of MIM capacitors with NMOS switches, and
fine tuning is an NMOS varactor.

The IP is two parts. `brusk_pll` holds every analog block, and `brusk_ctrl` is the control logic,
synthesised to sky130_fd_sc_hd. The logic brings the analog blocks up in order, chooses the band by
counting the divided clock against the reference, closes the loop and watches it for loss of lock.

## Block diagram

```
 ref_in 100 MHz ─► PFD ═up/dn═► CP ─► LPF ─ vtune ─► VCO core ══ tank: coil ∥ capbank ∥ varactors
                   ▲    │ up_mon/dn_mon  ▲ icp    ▲ vmid, hold          ║ outp/outn
                   │    ▼            BIAS ───────┴─ vb, ib_buf         ▼
 div_out ◄──────── ÷4 ◄── ÷3 ◄── TSPC ÷2 ◄── clk_div ── OUTBUF ── clk_out ──► ADC (200 fF)
   │                                                  ▲ band[4:0], en_vco, kick, hold, cp_en
   └──► brusk_ctrl (ref_clk domain, APB3): sequencer, band search, lock and loss of lock
```

| block | cell | function |
|---|---|---|
| oscillator core | `brusk_vco_core` | complementary cross-coupled pair, class-C tail fed from the tank, NMOS varactors on vtune |
| switched bank | `brusk_capbank` | 5-bit binary MIM bank with NMOS switches, drawn in Magic |
| coil | `brusk_coil` | pi model of 2 nH with Q of 10 to 12, kept outside the IP |
| phase detector | `brusk_pfd` | tri-state detector of static flip-flops with a reset delay, and the monitor outputs |
| charge pump | `brusk_cp` | current steering, idle branch held at the filter voltage by a unity-gain buffer |
| loop filter | `brusk_lpf` | third-order passive filter, hold switches to the search voltage |
| dividers | `brusk_div2`, `brusk_div3`, `brusk_div4` | TSPC divide-by-2, then static divide-by-3 and divide-by-4 |
| output buffer | `brusk_outbuf` | CML isolation stage ac-coupled from the tank and biased at 0.6 vdd of its own, then a CML-to-CMOS stage with a duty loop driving 200 fF |
| bias | `brusk_bias` | beta multiplier with start-up, the pump reference from vmid across a resistor |
| control logic | `brusk_ctrl` | sequencer, band search, lock detector, APB3 registers |
| oscillator regulator (not placed) | `brusk_ldo` | low-noise regulator for the oscillator core at about 1.60 V from a filtered bandgap reference, built and measured alone |
| reference (not placed) | `brusk_vref` | bandgap of vertical PNPs at about 1.23 V for the regulator |
| supply decoupling | `brusk_decap` | 396 pF between vdd and vss in twenty damped units, against the package's inductance |

## Pins

### Analog top, `brusk_pll`

| pin | direction | function |
|---|---|---|
| ref_in | in | 100 MHz reference, CMOS levels |
| clk_out | out | 2.4 GHz clock to the ADC, rated for 200 fF |
| div_out | out | divided clock, nominally 100 MHz, to the logic's edge counter |
| up_mon, dn_mon | out | phase detector monitors, to the lock detector |
| en_bias | in | enables the bias |
| en_vco | in | enables the oscillator and the output buffer |
| kick | in | raises the tail bias to start the oscillator |
| band0 to band4 | in | bank code, band4 the most significant; a higher code lowers the frequency |
| hold | in | ties vtune to the search voltage while high |
| cp_en | in | enables the phase detector and the pump |
| vdd, vss | supply | 1.8 V ±5 % and ground |

Every logic input enters its block through an inverter inside it, so it can be driven by a
standard cell of the logic directly.

### Control logic, `brusk_ctrl`

| pin | direction | function |
|---|---|---|
| ref_clk | in | 100 MHz reference, the clock of the logic and of APB |
| rst_n | in | asynchronous reset, active low |
| psel, penable, pwrite, paddr[7:0], pwdata[31:0] | in | APB3 request |
| prdata[31:0], pready, pslverr | out | APB3 response, pready always high |
| div_out | in | from `brusk_pll` |
| up_mon, dn_mon | in | from `brusk_pll` |
| en_bias, en_vco, kick, hold, cp_en, band[4:0] | out | to `brusk_pll` |
| locked | out | lock flag |

## Registers

Every register is 32 bits wide. Bits not listed read 0 and ignore writes. Any other address gives
PSLVERR and changes nothing. `sw/brusk_regs.h` holds the same map for the bring-up code.

| address | register | bits | field | access | reset | function |
|---|---|---|---|---|---|---|
| 0x00 | CTRL | 0 | enable | RW | 0 | starts the sequence, clearing it returns to RESET with every block off |
| | | 1 | restart | RW | 0 | a loss of lock after the closing time-out restarts the search |
| | | 2 | manual | RW | 0 | closes on the manual band with no search |
| 0x04 | STATUS | 2:0 | state | RO | 0 | RESET 0, BIAS 1, VCO 2, SEARCH 3, CLOSE 4, LOCKED 5, CAL_FAIL 6 |
| | | 3 | locked | RO | 0 | lock detector's flag |
| | | 4 | loss of lock | W1C | 0 | sticky, a new loss wins over a clear in the same cycle |
| | | 5 | cal_fail | RO | 0 | no band reaches the target |
| | | 12:8 | band | RO | 16 | bank code in use |
| 0x08 | TIMING | 7:0 | bias wait | RW | 60 | ref_clk cycles |
| | | 15:8 | oscillator wait | RW | 50 | ref_clk cycles, kick high |
| | | 23:16 | decision wait | RW | 10 | ref_clk cycles before each count |
| | | 31:24 | closing time-out | RW | 10 | units of 100 ref_clk cycles |
| 0x0C | SEARCH | 9:0 | window W | RW | 256 | ref_clk cycles a count, also the target count |
| | | 15:12 | tolerance | RW | 2 | counts, one band at W = 256 |
| | | 20:16 | manual band | RW | 16 | |
| 0x10 | COUNT | 11:0 | last count | RO | 0 | div_out edges in the last window |
| 0x14 | ID | 31:0 | identity | RO | 0x4252534B | "BRSK" |

The sequence, the search and the lock detector are described in the logic page (*Control logic*,
sections "Sequence", "Band search" and "Lock detector").

## Operating conditions and corners

| parameter | min | typ | max |
|---|---|---|---|
| supply vdd | 1.71 V | 1.8 V | 1.89 V |
| junction temperature | −40 °C | 27 °C | 125 °C |
| reference frequency | | 100 MHz | |
| output frequency | | 2.4 GHz | |
| load on clk_out | | 200 fF | |
| coil, series inductance | 1.94 nH | 2 nH | 2.06 nH |
| coil Q at 2.4 GHz | 10 | 11 | 12 |

Every row is judged at these corners of the kit's models. The passives follow the process (slow
passives with the slow corner), and the coil's low Q and high inductance go with the slow corner.

| corner | MOS | vdd | temperature | resistors and MIM | coil Q | coil inductance |
|---|---|---|---|---|---|---|
| tt | tt | 1.8 V | 27 °C | typical | 11 | 2 nH |
| ss_hot | ss | 1.71 V | 125 °C | high | 10 | +3 % |
| ff_cold | ff | 1.89 V | −40 °C | low | 12 | −3 % |
| sf_cold | sf | 1.71 V | −40 °C | typical | 11 | 2 nH |
| fs_hot | fs | 1.89 V | 125 °C | typical | 11 | 2 nH |

The mismatch rows run ten samples with fixed seeds at tt.

## Performance

Every figure in this section comes from one run of the project's CI (`.ci/run`) on commit 97fef0b,
on a fresh clone with an empty HOME and 8 cores with nothing else running, as do the README's. That
run is green. Every row is met at every corner where it runs except `divider_stress` and `pushing`,
which are missed and open with their attempts. The rows `lock_time`, `bandwidth`, `peaking`,
`jitter` and `vco_phase_noise` gave no value in that run, because the locked limits now read them
from the loop bench, which does not print the model's figures yet; their figures here, and every
model figure below, come from the model bench of the `.ci/run` of commit 2b7a5b5, whose blocks are
those of 97fef0b. The bank's own row comes from the CI run of commit 0712c76, as the bank has not
changed. The tables were written from the runs' `spec` folders by `benches/results_table.py`.

The "from" column says what each figure comes from. "transistors" means the schematics of every
block with the switched bank's extracted layout (capacitance only) in its place, "extracted layout"
the bank's own extracted layout, and "model" the loop model with its parameters measured from the
same blocks at the same corner. Noise figures are estimates from simulated sensitivities and device
noise, and say so. The status column is the sign-off's own verdict.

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

The switched bank's own row, on its extracted layout:

| row | limit | tt | ss_hot | ff_cold | sf_cold | fs_hot | mismatch samples | from | status |
|---|---|---|---|---|---|---|---|---|---|
| `bank_dnl` (LSB) | at most 0.5 | 0.0873 | 0.0816 | 0.0939 |  |  |  | extracted layout | met |

The jitter row integrates from 10 kHz to 20 MHz, with the reference noise stated as an input
(−145 dBc/Hz at 10 kHz, −155 dBc/Hz from 100 kHz). It counts the oscillator, the pump, the filter's
resistors, the divider, the output buffer and the phase detector, and leaves out the supply (see
"Supply" below). Each figure is an estimate (`doc/noise.rst`).

| jitter by source, estimate (ps) | tt | ss_hot | ff_cold | sf_cold | fs_hot |
|---|---|---|---|---|---|
| oscillator | 0.09197 | 0.1062 | 0.1043 | 0.1167 | 0.08507 |
| pump | 0.1728 | 0.2461 | 0.1323 | 0.176 | 0.1817 |
| R1 | 0.2058 | 0.2893 | 0.1616 | 0.1647 | 0.2488 |
| R3 | 0.04554 | 0.06371 | 0.03593 | 0.03652 | 0.05472 |
| divider | 0.02178 | 0.03342 | 0.01577 | 0.01949 | 0.02481 |
| reference (stated input) | 0.06715 | 0.07042 | 0.06894 | 0.0598 | 0.07161 |
| output buffer | 0.02103 | 0.02032 | 0.01505 | 0.0399 | 0.01467 |
| phase detector | 0.1192 | 0.201 | 0.09765 | 0.09942 | 0.1245 |
| all of the above | 0.3199 | 0.4544 | 0.2656 | 0.2974 | 0.3558 |
| supply at 100 nV/√Hz | 2.642 | 2.626 | 2.711 | 3.556 | 2.181 |

### Loop and oscillator figures

Oscillator at the lock point (tuning bench, transistors):

| figure | tt | ss_hot | ff_cold | sf_cold | fs_hot |
|---|---|---|---|---|---|
| `band` | 16 | 11 | 21 | 20 | 12 |
| `vtune_lock_v` | 0.5741 | 0.5822 | 0.6102 | 0.5423 | 0.6155 |
| `kvco_lock_mhz_per_v` | 360.05 | 380.77 | 343 | 290.22 | 392.16 |
| `pushing_mhz_per_v` | -318.35 | -300.51 | -349.62 | -384.09 | -269.23 |

Loop (model bench of the `.ci/run` of commit 2b7a5b5; the noise figures are estimates):

| figure | tt | ss_hot | ff_cold | sf_cold | fs_hot |
|---|---|---|---|---|---|
| `bandwidth_mhz` | 2.332 | 2.379 | 2.369 | 1.608 | 2.545 |
| `peaking_db` | 0.579 | 1.112 | 0.641 | 0.657 | 0.889 |
| `phase_margin_deg` | 59.9 | 53.3 | 64.1 | 64.3 | 55.4 |
| `lock_time_us` | 23.385 | 25.315 | 23.315 | 23.895 | 23.375 |
| `jitter_ps` | 0.3199 | 0.4544 | 0.2656 | 0.2974 | 0.3558 |
| `pn_1mhz_dbc` | -122.1 | -121.03 | -120.42 | -121 | -122.53 |

Pump and detector (pump bench, transistors):

| figure | tt | ss_hot | ff_cold | sf_cold | fs_hot |
|---|---|---|---|---|---|
| `icp_ua` | 148.25 | 118.26 | 186.16 | 144.3 | 147.98 |
| `icp_mismatch_pct` | -2.8 | -2.45 | -2.84 | -8.51 | -31.68 |
| `static_phase_offset_ps` | 3.4 | 0.73 | 3.63 | 0.39 | -3.28 |
| `spur_dbc` | -91.7 | -93.03 | -92.91 | -95.31 | -101.86 |

`pushing_mhz_per_v` is the oscillator's frequency change for a change of vdd at the lock point. It
is large because the varactor gates sit on the tank, whose common mode follows the supply, so the
oscillator needs a quiet supply (see "Known limitations").

## Supply

The figures assume this package between the board's supply and the IP's vdd pin: 1 nH in series
with 0.5 ohm. The IP carries its own decoupling, `brusk_decap`, 396 pF in twenty units each behind
24.8 ohm, which damps the package's resonance near 253 MHz. The tank is fed from vdd through its
feed resistors, so the supply tunes the oscillator, and the row `pushing` (at most 30 MHz/V either
way) is missed at every corner. The reference sideband from supply ripple scales with the ripple,
by 20·log(A / 1 mV) dB for A of 100 MHz ripple at the board, and the supply's jitter scales with the
noise density, by v_n / (100 nV/√Hz), added in quadrature to the jitter with an ideal supply.

| figure | tt | ss_hot | ff_cold | sf_cold | fs_hot |
|---|---|---|---|---|---|
| pushing at the lock point, tuning bench (MHz/V) | -318.35 | -300.51 | -349.62 | -384.09 | -269.23 |
| ripple reached on the IP's vdd for 1 mV at the board (uV) | 1100.3 | 1082 | 1111.6 | 1103.2 | 1093.9 |
| reference sideband for 1 mV of 100 MHz at the board (dBc) | -56.66 | -57.8 | -54.86 | -53.76 | -59.74 |
| jitter per 100 nV/√Hz of supply noise, estimate (ps) | 2.642 | 2.626 | 2.711 | 3.556 | 2.181 |
| jitter with an ideal supply, estimate (ps) | 0.3199 | 0.4544 | 0.2656 | 0.2974 | 0.3558 |
| jitter with 100 nV/√Hz on vdd, estimate (ps) | 2.661 | 2.665 | 2.724 | 3.569 | 2.21 |

## Power

The loop bench gives the power of the analog blocks in lock from the supply, and the outbuf bench
the output buffer's share, both on transistors.

| figure | tt | ss_hot | ff_cold | sf_cold | fs_hot |
|---|---|---|---|---|---|
| `power_mw` | 14.641 | 12.409 | 17.303 | 11.733 | 17.201 |

| figure | tt | ss_hot | ff_cold | sf_cold | fs_hot |
|---|---|---|---|---|---|
| `buffer_power_mw` | 4.48 | 4.122 | 4.917 | 3.573 | 5.44 |

With every logic input at its reset value (every enable low, hold high) the search divider, the
bank's supply, the mid-supply divider, the buffer's duty sense and the divide-by-2's supply are off,
and the detector holds its clocks high. The power-down bench takes the operating point of
`brusk_pll` there, on transistors. The row `power_down` (at most 10 uA) is judged at tt and the row
`power_down_corners` at every corner. What flows at 125 °C is device leakage, most of it through the
pump's low-threshold up switch and the minimum-length logic.

| figure | tt | ss_hot | ff_cold | sf_cold | fs_hot |
|---|---|---|---|---|---|
| `power_down_ua` | 0.012 | 0.291 | 0.003 | 0 | 8.273 |

## Area

The switched bank is drawn and measured from its layout. The control logic is measured from the
routed block of the flow bench. The other blocks are not drawn yet, so their area is an estimate
from their device sizes (`layout/area.py`): each device's footprint with its contacts and spacing,
then four times that for transistors (wells, taps, guard rings and wiring), 1.3 times for resistors
and 1.15 times for MIM arrays. For the bank the same estimate gives 8,503 um² against the drawn
13,718 um², so the estimates may be low by as much. The coil is outside the IP and is not counted.

| part | area (um²) | obtained from |
|---|---|---|
| switched bank `brusk_capbank` | 13,718 (178.74 by 76.75 um) | drawn layout, measured |
| control logic `brusk_ctrl` | 41,853 core, of which 19,708 in 1,923 standard cells | routed block of the flow bench |
| every other block of `brusk_pll` | 501,349 | estimate, table below |
| all, without the coil | about 557,000 | bank and logic measured, the rest estimated |

| block | devices | MOS (um²) | MIM (um²) | resistors (um²) | estimate with overheads (um²) |
|---|---|---|---|---|---|
| `brusk_vco_core` | 28 | 3,944 | 2,399 | 118 | 18,688 |
| `brusk_bias` | 39 | 808 | 1,674 | 273 | 5,513 |
| `brusk_pfd` | 109 | 273 | 92 | 0 | 1,197 |
| `brusk_cp` | 34 | 2,121 | 1,106 | 20 | 9,783 |
| `brusk_lpf` | 98 | 488 | 193,202 | 3,049 | 228,099 |
| `brusk_div2` | 11 | 22 | 0 | 0 | 88 |
| `brusk_div3` | 42 | 71 | 0 | 0 | 286 |
| `brusk_div4` | 58 | 69 | 88 | 0 | 375 |
| `brusk_outbuf` | 55 | 439 | 2,694 | 2,082 | 7,562 |
| `brusk_decap` | 60 | 45,290 | 42,026 | 205 | 229,758 |
| all of the above |  |  |  |  | 501,349 |

The loop filter's C2 (368 pF of MIM) and the supply decoupling `brusk_decap` are most of the area.
The decoupling's MIM is stacked over its MOS capacitors, which the estimate counts apart, so its
footprint is nearer the MOS part with overheads (about 181,000 um²) than the 229,758 um² above.

## Bring-up

`sw/` holds the register map (`brusk_regs.h`) and a small C99 driver (`brusk.h`, `brusk.c`) that
reaches the block through two bus callbacks and a wait. It enables the IP, sets the waits and the
search, calibrates and waits for lock, reads status and band, retries once on a known band after a
failed search, and clears and recovers a loss of lock. The bring-up page (*Bring-up driver*) lists
its functions and return codes. The bringup bench builds it with gcc and runs it against the RTL in
Verilator with a behavioural stand-in for the analog blocks.

A typical start is:

1. Release rst_n with the reference running. Every block is off, hold is high and the band is 16.
2. Read ID (0x4252534B).
3. Write CTRL with enable set, and restart set if a loss of lock should restart the search.
4. Poll STATUS until the state is LOCKED with locked set (about 23 us), or CAL_FAIL.
5. While running, poll STATUS bit 4 and clear it by writing 1 after a loss of lock.

## Integration notes

- APB runs on ref_clk, so the registers can be read and written only while the reference runs.
- The coil (2 nH, Q of 10 to 12 at 2.4 GHz) is outside the IP, between outp and outn of the
  oscillator, and the tank's rows hold for ±3 % of its inductance.
- clk_out is rated for 200 fF. A larger load slows its edges and moves its duty cycle.
- The logic inputs of `brusk_pll` are CMOS levels on vdd, and each enters its block through an
  inverter.
- The reference spur row is judged with an ideal supply. Supply ripple reaches the oscillator
  through its pushing, so the supply of `brusk_pll` needs its own decoupling.

## Known limitations

Each of these is open in this release, with the check that shows it. The findings R22 to R30 are
those of the design review's section "Review of the loop over corners", R31 to R38 those of its
section "Review of the loop at the skewed corners, and of the quadrature mode", and
`signoff/pending` lists the open items of the specification.

| limitation | figure | where it shows |
|---|---|---|
| The TSPC divide-by-2 and the static divide-by-3 are kicked past the rails by their clock edges, beyond the devices' 1.98 V rating. The divide-by-4 and the phase detector hold it. | divide-by-2 2.022 to 2.190 V over the five corners, divide-by-3 2.065 V at ff_cold and 2.043 V at fs_hot | divider bench (`stress_div2_v`, `stress_div3_v`), row `divider_stress` |
| At the ss_cold crossing (ss, −40 °C, 1.71 V, slow passives) the divide-by-2 first miscounts at 2.97 GHz, above the 2.82 GHz of the highest band there but below the 3.19 GHz that `divider_top` asks. At 2.4 GHz the buffer and the chain work there, every clk_out cycle within 49.95 to 50.31 %. The detector and pump there balance at −9.47 ps, outside the ±5 ps of `static_phase_offset`. | divider_top 2.9743 GHz and static phase offset −9.47 ps at ss_cold | divider and pump benches at the crossings (Corner crossings, Findings) |
| The supply tunes the oscillator, because the varactor gates sit on the tank whose common mode follows vdd. A regulator for the core, `brusk_ldo` with its bandgap `brusk_vref`, is built but not placed, because the loop missed its model agreement at fs_hot with it. The jitter row's figure leaves the supply out, and 100 nV/√Hz of white noise on vdd adds about 2.6 ps. The bias's and the core's own noise through the tank's common mode is printed but not counted in the phase noise. | pushing −269.23 to −384.09 MHz/V over the five corners (row `pushing`, missed); 2.642 ps per 100 nV/√Hz at tt; reference sideband −53.76 to −59.74 dBc for 1 mV of 100 MHz | tuning bench (`pushing_mhz_per_v`), model bench (`jitter_per_100nv_ps`, `pn_top_uncounted_dbc`), pump bench (`supply_spur_dbc`) |
| The locked limits judge the loop model's rows on the loop bench, which does not print the model's figures yet, so CI gives no value for `lock_time`, `bandwidth`, `peaking`, `jitter` and `vco_phase_noise`. The model bench still gives them by hand. | the model bench's figures of the `.ci/run` of commit 2b7a5b5 in the tables above | `signoff/pending` |
| If the reference stops while locked, `locked` stays high and vtune runs to the end of its window, about 60 MHz low at tt. | hand estimate, design review finding R23 | no bench yet |
| A single error sample of the lock detector restarts the search when CTRL bit 1 is set, and clk_out then runs across the bands for about 19 us with only `locked` low. There is no clock-valid output. | design review finding R24 | logic bench (`doc/logic.rst`) |
| The drift row takes only the band that the search returns at each temperature. A neighbouring band that the search can return within its tolerance may not reach 2.4 GHz after the die warms. | about −3 to −5 MHz at ss_hot (hand estimate, design review finding R22) | drift bench (`drift_margin_mhz`) |
| The pump's up and down currents part by more than 3 % near the ends of the vtune window at the skewed corners. | −31.65 % at fs_hot near 0.3 V, −8.5 % at sf_cold near 1.5 V, within 3 % at the other corners | pump bench (`icp_mismatch_pct`) |
| At ss_hot the closed loop settles about 18 ps later than the detector and pump balance in their bench, from a steady charge of about 2.5 fC a cycle that leaves vtune's network in the loop alone and whose path is not found. The lock row holds there, with less margin than at the other corners. | loop +18.49 ps against +0.54 ps from the pump bench; residual 18.85 ps against the 20 ps row | loop bench (`settled_offset_ps`) against pump bench (`static_phase_offset_ps`) |
| The linear model takes the pump's DC current as its gain. Near zero skew the detector and pump give 1.1 to 1.4 times that charge a picosecond, so for errors of a few picoseconds the loop's bandwidth is higher than the `bandwidth` row gives. | near 2.8 MHz at the lock point at tt with the small-signal gain (model, `doc/loop_model.rst`) | loop and model benches (`curve_slope_over_icp`) |

## Plots

The tuning curves and the lock transient come from the CI run named above, and the phase noise from
the model bench of the `.ci/run` of commit 2b7a5b5. Each plot names its run. The bank's picture is drawn from the GDS that `make layout` writes
(`make layout-plot`).

![tuning curves at tt](tuning_tt.png)

![lock transient at tt](lock_tt.png)

![phase noise by source at tt](phase_noise_tt.png)

![switched bank layout](capbank_layout.png)
