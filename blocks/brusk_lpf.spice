* brusk_lpf: third-order passive loop filter with hold switches
.subckt brusk_lpf vcp vtune vmid hold en vdd vss

* hold inputs
XMhi1n hold_b hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum logic inverter
XMhi1p hold_b hold vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice the nmos for a centred trip point
XMhi2n hold_t hold_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum logic inverter
XMhi2p hold_t hold_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice the nmos for a centred trip point

* search divider enable, low while hold and en are both high
XMsen1n search_n hold sen vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ two in series, twice the inverter's nmos
XMsen2n sen en vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ two in series, twice the inverter's nmos
XMsen1p search_n hold vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ same as the hold inverter's pmos
XMsen2p search_n en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ same as the hold inverter's pmos

* r1 and c2 are the reference filter scaled by 7.35, for icp 148 ua and kvco 350 mhz/v
* measured at tt. the varactors draw a large current at twice the oscillator frequency, so most
* of the high-frequency capacitance sits on vtune as c3, where it holds that ripple to about
* 30 mv. with r3 small, c3 then takes over most of c1's part.

* c1 at the pump output
XC1a vcp vss sky130_fd_pr__cap_mim_m3_1 w=21.53 l=21.53 $ two of 0.94 pf, holds vcp through the pump's pulses
XC1b vcp vss sky130_fd_pr__cap_mim_m3_1 w=21.53 l=21.53 $ two of 0.94 pf

* zero: r1 and c2
XR1a vcp zero vss sky130_fd_pr__res_high_po w=1.41 l=37.8 $ two in parallel, 4.49 kohm, same width as the pump's reference resistor
XR1b vcp zero vss sky130_fd_pr__res_high_po w=1.41 l=37.8 $ two in parallel
XC2aa zero vss sky130_fd_pr__cap_mim_m3_1 w=61.17 l=61.17 $ c2 is 49 units of 7.52 pf, 368 pf
XC2ab zero vss sky130_fd_pr__cap_mim_m3_1 w=61.17 l=61.17 $ c2 unit
XC2ac zero vss sky130_fd_pr__cap_mim_m3_1 w=61.17 l=61.17 $ c2 unit
XC2ad zero vss sky130_fd_pr__cap_mim_m3_1 w=61.17 l=61.17 $ c2 unit
XC2ae zero vss sky130_fd_pr__cap_mim_m3_1 w=61.17 l=61.17 $ c2 unit
XC2af zero vss sky130_fd_pr__cap_mim_m3_1 w=61.17 l=61.17 $ c2 unit
XC2ag zero vss sky130_fd_pr__cap_mim_m3_1 w=61.17 l=61.17 $ c2 unit
XC2ah zero vss sky130_fd_pr__cap_mim_m3_1 w=61.17 l=61.17 $ c2 unit
XC2ai zero vss sky130_fd_pr__cap_mim_m3_1 w=61.17 l=61.17 $ c2 unit
XC2aj zero vss sky130_fd_pr__cap_mim_m3_1 w=61.17 l=61.17 $ c2 unit
XC2ak zero vss sky130_fd_pr__cap_mim_m3_1 w=61.17 l=61.17 $ c2 unit
XC2al zero vss sky130_fd_pr__cap_mim_m3_1 w=61.17 l=61.17 $ c2 unit
XC2am zero vss sky130_fd_pr__cap_mim_m3_1 w=61.17 l=61.17 $ c2 unit
XC2an zero vss sky130_fd_pr__cap_mim_m3_1 w=61.17 l=61.17 $ c2 unit
XC2ao zero vss sky130_fd_pr__cap_mim_m3_1 w=61.17 l=61.17 $ c2 unit
XC2ap zero vss sky130_fd_pr__cap_mim_m3_1 w=61.17 l=61.17 $ c2 unit
XC2aq zero vss sky130_fd_pr__cap_mim_m3_1 w=61.17 l=61.17 $ c2 unit
XC2ar zero vss sky130_fd_pr__cap_mim_m3_1 w=61.17 l=61.17 $ c2 unit
XC2as zero vss sky130_fd_pr__cap_mim_m3_1 w=61.17 l=61.17 $ c2 unit
XC2at zero vss sky130_fd_pr__cap_mim_m3_1 w=61.17 l=61.17 $ c2 unit
XC2au zero vss sky130_fd_pr__cap_mim_m3_1 w=61.17 l=61.17 $ c2 unit
XC2av zero vss sky130_fd_pr__cap_mim_m3_1 w=61.17 l=61.17 $ c2 unit
XC2aw zero vss sky130_fd_pr__cap_mim_m3_1 w=61.17 l=61.17 $ c2 unit
XC2ax zero vss sky130_fd_pr__cap_mim_m3_1 w=61.17 l=61.17 $ c2 unit
XC2ay zero vss sky130_fd_pr__cap_mim_m3_1 w=61.17 l=61.17 $ c2 unit
XC2az zero vss sky130_fd_pr__cap_mim_m3_1 w=61.17 l=61.17 $ c2 unit
XC2ba zero vss sky130_fd_pr__cap_mim_m3_1 w=61.17 l=61.17 $ c2 unit
XC2bb zero vss sky130_fd_pr__cap_mim_m3_1 w=61.17 l=61.17 $ c2 unit
XC2bc zero vss sky130_fd_pr__cap_mim_m3_1 w=61.17 l=61.17 $ c2 unit
XC2bd zero vss sky130_fd_pr__cap_mim_m3_1 w=61.17 l=61.17 $ c2 unit
XC2be zero vss sky130_fd_pr__cap_mim_m3_1 w=61.17 l=61.17 $ c2 unit
XC2bf zero vss sky130_fd_pr__cap_mim_m3_1 w=61.17 l=61.17 $ c2 unit
XC2bg zero vss sky130_fd_pr__cap_mim_m3_1 w=61.17 l=61.17 $ c2 unit
XC2bh zero vss sky130_fd_pr__cap_mim_m3_1 w=61.17 l=61.17 $ c2 unit
XC2bi zero vss sky130_fd_pr__cap_mim_m3_1 w=61.17 l=61.17 $ c2 unit
XC2bj zero vss sky130_fd_pr__cap_mim_m3_1 w=61.17 l=61.17 $ c2 unit
XC2bk zero vss sky130_fd_pr__cap_mim_m3_1 w=61.17 l=61.17 $ c2 unit
XC2bl zero vss sky130_fd_pr__cap_mim_m3_1 w=61.17 l=61.17 $ c2 unit
XC2bm zero vss sky130_fd_pr__cap_mim_m3_1 w=61.17 l=61.17 $ c2 unit
XC2bn zero vss sky130_fd_pr__cap_mim_m3_1 w=61.17 l=61.17 $ c2 unit
XC2bo zero vss sky130_fd_pr__cap_mim_m3_1 w=61.17 l=61.17 $ c2 unit
XC2bp zero vss sky130_fd_pr__cap_mim_m3_1 w=61.17 l=61.17 $ c2 unit
XC2bq zero vss sky130_fd_pr__cap_mim_m3_1 w=61.17 l=61.17 $ c2 unit
XC2br zero vss sky130_fd_pr__cap_mim_m3_1 w=61.17 l=61.17 $ c2 unit
XC2bs zero vss sky130_fd_pr__cap_mim_m3_1 w=61.17 l=61.17 $ c2 unit
XC2bt zero vss sky130_fd_pr__cap_mim_m3_1 w=61.17 l=61.17 $ c2 unit
XC2bu zero vss sky130_fd_pr__cap_mim_m3_1 w=61.17 l=61.17 $ c2 unit
XC2bv zero vss sky130_fd_pr__cap_mim_m3_1 w=61.17 l=61.17 $ c2 unit
XC2bw zero vss sky130_fd_pr__cap_mim_m3_1 w=61.17 l=61.17 $ c2 unit

* third pole: r3 and c3
XR3a vcp vtune vss sky130_fd_pr__res_high_po w=1.41 l=2.53 $ four in parallel, 215 ohm
XR3b vcp vtune vss sky130_fd_pr__res_high_po w=1.41 l=2.53 $ four in parallel
XR3c vcp vtune vss sky130_fd_pr__res_high_po w=1.41 l=2.53 $ four in parallel
XR3d vcp vtune vss sky130_fd_pr__res_high_po w=1.41 l=2.53 $ four in parallel
XC3a vtune vss sky130_fd_pr__cap_mim_m3_1 w=42.66 l=42.66 $ two of 3.67 pf, the varactors add about 2.6 pf at tt
XC3b vtune vss sky130_fd_pr__cap_mim_m3_1 w=42.66 l=42.66 $ two of 3.67 pf

* search voltage
* the varactor's c-v curve moves up in vtune as the tank warms, and a band chosen at one
* temperature extreme must still reach 2.4 ghz at the other within 0.3 to 1.1 v. the lower leg
* is plain poly, whose resistance rises faster with temperature than the high_po of the upper
* leg, so the ratio rises from about 0.308 at -40 c to 0.324 at 125 c (0.315 at 27 c). a
* steeper rise would take the lock point at ss_hot into the flat top of the varactor's curve.
* the divider draws about 1.6 ma while hold and en are high. c2 starts from vss when en_bias
* rises and must settle at the search voltage within 1.18 us, before the first band count. at
* half this current and with an 8 um gate to c2 it missed that by 0.47 to 0.75 us at ss_hot.
* the header is off in lock and in power-down, which leaves vsearch at vss and the hold gates
* under 0.6 v.
* vmid is not used here, the port stays for the top level.
XMshead shead search_n vdd vdd sky130_fd_pr__pfet_01v8 w=250 l=0.25 ad=72.5 as=72.5 pd=500.58 ps=500.58 $ about 20 ohm, counted in the upper leg. at l=0.15 a third of this width leaked 3 ua at fs_hot when off
XRs1a shead s1 vss sky130_fd_pr__res_high_po w=12.6 l=5.9 $ unit, two of 185 ohm in parallel
XRs1b shead s1 vss sky130_fd_pr__res_high_po w=12.6 l=5.9 $ unit
XRs2a s1 s2 vss sky130_fd_pr__res_high_po w=12.6 l=5.9 $ unit
XRs2b s1 s2 vss sky130_fd_pr__res_high_po w=12.6 l=5.9 $ unit
XRs3a s2 s3 vss sky130_fd_pr__res_high_po w=12.6 l=5.9 $ unit
XRs3b s2 s3 vss sky130_fd_pr__res_high_po w=12.6 l=5.9 $ unit
XRs4a s3 s4 vss sky130_fd_pr__res_high_po w=12.6 l=5.9 $ unit
XRs4b s3 s4 vss sky130_fd_pr__res_high_po w=12.6 l=5.9 $ unit
XRs5a s4 s5 vss sky130_fd_pr__res_high_po w=12.6 l=5.9 $ unit
XRs5b s4 s5 vss sky130_fd_pr__res_high_po w=12.6 l=5.9 $ unit
XRs6a s5 s6 vss sky130_fd_pr__res_high_po w=12.6 l=5.9 $ unit
XRs6b s5 s6 vss sky130_fd_pr__res_high_po w=12.6 l=5.9 $ unit
XRs7a s6 s7 vss sky130_fd_pr__res_high_po w=12.6 l=5.9 $ unit
XRs7b s6 s7 vss sky130_fd_pr__res_high_po w=12.6 l=5.9 $ unit
XRs8a s7 vsearch vss sky130_fd_pr__res_high_po w=12.6 l=5.9 $ unit
XRs8b s7 vsearch vss sky130_fd_pr__res_high_po w=12.6 l=5.9 $ unit
XRs9a vsearch s9 sky130_fd_pr__res_generic_po w=5 l=18 $ plain poly, about 1000 ppm/k against 470 for high_po above
XRs9b vsearch s9 sky130_fd_pr__res_generic_po w=5 l=18 $ plain poly unit
XRs10a s9 s10 sky130_fd_pr__res_generic_po w=5 l=18 $ plain poly unit
XRs10b s9 s10 sky130_fd_pr__res_generic_po w=5 l=18 $ plain poly unit
XRs11a s10 s11 sky130_fd_pr__res_generic_po w=5 l=18 $ plain poly unit
XRs11b s10 s11 sky130_fd_pr__res_generic_po w=5 l=18 $ plain poly unit
XRs12a s11 vss sky130_fd_pr__res_generic_po w=5 l=18 $ plain poly unit
XRs12b s11 vss sky130_fd_pr__res_generic_po w=5 l=18 $ plain poly unit

* hold to the search voltage
* c2 has a gate of its own, because through r1 it took about 4.5 us to settle and the first
* band decision then saw vtune 0.1 to 0.25 v low
XMtgcn vcp hold_t vsearch vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ well below the divider's own resistance
XMtgcp vcp hold_b vsearch vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pmos half of the gate
XMtgzn zero hold_t vsearch vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ about 25 ohm, at 8 um c2 took 0.45 us longer from the top of the window at ss_hot
XMtgzp zero hold_b vsearch vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ pmos half of the gate
XMtgtn vtune hold_t vsearch vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ c3 and the varactors, so small
XMtgtp vtune hold_b vsearch vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ pmos half of the gate

* wire loads
cw_vcp vcp vss 5f $ 80 um met2 to the pump
cw_vtune vtune vss 8f $ 120 um met2 to the varactors
cw_vsearch vsearch vss 3f $ 40 um met1 to the hold gates
.ends brusk_lpf
