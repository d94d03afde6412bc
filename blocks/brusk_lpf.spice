* brusk_lpf: third-order passive loop filter with hold switches
.subckt brusk_lpf vcp vtune vmid hold vdd vss

* hold inputs
XMhi1n hold_b hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum logic inverter
XMhi1p hold_b hold vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice the nmos for a centred trip point
XMhi2n hold_t hold_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum logic inverter
XMhi2p hold_t hold_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice the nmos for a centred trip point

* r1 and c2 are the reference filter scaled by 3.91, for icp 148 ua and kvco 185 mhz/v
* measured at tt. the varactors draw a large current at twice the oscillator frequency, so most
* of the high-frequency capacitance sits on vtune as c3, where it holds that ripple to about
* 30 mv. with r3 small, c3 then takes over most of c1's part.

* c1 at the pump output
XC1 vcp vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21 $ 1.0 pf, holds vcp through the pump's pulses

* zero: r1 and c2
XR1 vcp zero vss sky130_fd_pr__res_high_po w=1.41 l=35.44 $ 8.44 kohm, same width as the pump's reference resistor
XC2aa zero vss sky130_fd_pr__cap_mim_m3_1 w=44.57 l=44.57 $ c2 is 49 units of 4.0 pf, 196 pf
XC2ab zero vss sky130_fd_pr__cap_mim_m3_1 w=44.57 l=44.57 $ c2 unit
XC2ac zero vss sky130_fd_pr__cap_mim_m3_1 w=44.57 l=44.57 $ c2 unit
XC2ad zero vss sky130_fd_pr__cap_mim_m3_1 w=44.57 l=44.57 $ c2 unit
XC2ae zero vss sky130_fd_pr__cap_mim_m3_1 w=44.57 l=44.57 $ c2 unit
XC2af zero vss sky130_fd_pr__cap_mim_m3_1 w=44.57 l=44.57 $ c2 unit
XC2ag zero vss sky130_fd_pr__cap_mim_m3_1 w=44.57 l=44.57 $ c2 unit
XC2ah zero vss sky130_fd_pr__cap_mim_m3_1 w=44.57 l=44.57 $ c2 unit
XC2ai zero vss sky130_fd_pr__cap_mim_m3_1 w=44.57 l=44.57 $ c2 unit
XC2aj zero vss sky130_fd_pr__cap_mim_m3_1 w=44.57 l=44.57 $ c2 unit
XC2ak zero vss sky130_fd_pr__cap_mim_m3_1 w=44.57 l=44.57 $ c2 unit
XC2al zero vss sky130_fd_pr__cap_mim_m3_1 w=44.57 l=44.57 $ c2 unit
XC2am zero vss sky130_fd_pr__cap_mim_m3_1 w=44.57 l=44.57 $ c2 unit
XC2an zero vss sky130_fd_pr__cap_mim_m3_1 w=44.57 l=44.57 $ c2 unit
XC2ao zero vss sky130_fd_pr__cap_mim_m3_1 w=44.57 l=44.57 $ c2 unit
XC2ap zero vss sky130_fd_pr__cap_mim_m3_1 w=44.57 l=44.57 $ c2 unit
XC2aq zero vss sky130_fd_pr__cap_mim_m3_1 w=44.57 l=44.57 $ c2 unit
XC2ar zero vss sky130_fd_pr__cap_mim_m3_1 w=44.57 l=44.57 $ c2 unit
XC2as zero vss sky130_fd_pr__cap_mim_m3_1 w=44.57 l=44.57 $ c2 unit
XC2at zero vss sky130_fd_pr__cap_mim_m3_1 w=44.57 l=44.57 $ c2 unit
XC2au zero vss sky130_fd_pr__cap_mim_m3_1 w=44.57 l=44.57 $ c2 unit
XC2av zero vss sky130_fd_pr__cap_mim_m3_1 w=44.57 l=44.57 $ c2 unit
XC2aw zero vss sky130_fd_pr__cap_mim_m3_1 w=44.57 l=44.57 $ c2 unit
XC2ax zero vss sky130_fd_pr__cap_mim_m3_1 w=44.57 l=44.57 $ c2 unit
XC2ay zero vss sky130_fd_pr__cap_mim_m3_1 w=44.57 l=44.57 $ c2 unit
XC2az zero vss sky130_fd_pr__cap_mim_m3_1 w=44.57 l=44.57 $ c2 unit
XC2ba zero vss sky130_fd_pr__cap_mim_m3_1 w=44.57 l=44.57 $ c2 unit
XC2bb zero vss sky130_fd_pr__cap_mim_m3_1 w=44.57 l=44.57 $ c2 unit
XC2bc zero vss sky130_fd_pr__cap_mim_m3_1 w=44.57 l=44.57 $ c2 unit
XC2bd zero vss sky130_fd_pr__cap_mim_m3_1 w=44.57 l=44.57 $ c2 unit
XC2be zero vss sky130_fd_pr__cap_mim_m3_1 w=44.57 l=44.57 $ c2 unit
XC2bf zero vss sky130_fd_pr__cap_mim_m3_1 w=44.57 l=44.57 $ c2 unit
XC2bg zero vss sky130_fd_pr__cap_mim_m3_1 w=44.57 l=44.57 $ c2 unit
XC2bh zero vss sky130_fd_pr__cap_mim_m3_1 w=44.57 l=44.57 $ c2 unit
XC2bi zero vss sky130_fd_pr__cap_mim_m3_1 w=44.57 l=44.57 $ c2 unit
XC2bj zero vss sky130_fd_pr__cap_mim_m3_1 w=44.57 l=44.57 $ c2 unit
XC2bk zero vss sky130_fd_pr__cap_mim_m3_1 w=44.57 l=44.57 $ c2 unit
XC2bl zero vss sky130_fd_pr__cap_mim_m3_1 w=44.57 l=44.57 $ c2 unit
XC2bm zero vss sky130_fd_pr__cap_mim_m3_1 w=44.57 l=44.57 $ c2 unit
XC2bn zero vss sky130_fd_pr__cap_mim_m3_1 w=44.57 l=44.57 $ c2 unit
XC2bo zero vss sky130_fd_pr__cap_mim_m3_1 w=44.57 l=44.57 $ c2 unit
XC2bp zero vss sky130_fd_pr__cap_mim_m3_1 w=44.57 l=44.57 $ c2 unit
XC2bq zero vss sky130_fd_pr__cap_mim_m3_1 w=44.57 l=44.57 $ c2 unit
XC2br zero vss sky130_fd_pr__cap_mim_m3_1 w=44.57 l=44.57 $ c2 unit
XC2bs zero vss sky130_fd_pr__cap_mim_m3_1 w=44.57 l=44.57 $ c2 unit
XC2bt zero vss sky130_fd_pr__cap_mim_m3_1 w=44.57 l=44.57 $ c2 unit
XC2bu zero vss sky130_fd_pr__cap_mim_m3_1 w=44.57 l=44.57 $ c2 unit
XC2bv zero vss sky130_fd_pr__cap_mim_m3_1 w=44.57 l=44.57 $ c2 unit
XC2bw zero vss sky130_fd_pr__cap_mim_m3_1 w=44.57 l=44.57 $ c2 unit

* third pole: r3 and c3
XR3a vcp vtune vss sky130_fd_pr__res_high_po w=1.41 l=2.3 $ two in parallel, 404 ohm
XR3b vcp vtune vss sky130_fd_pr__res_high_po w=1.41 l=2.3 $ two in parallel, 404 ohm
XC3 vtune vss sky130_fd_pr__cap_mim_m3_1 w=44.01 l=44.01 $ 3.9 pf, the varactors add about 1.1 pf

* search voltage
* the varactor's c-v curve moves up in vtune as the tank warms, so the search voltage is made
* proportional to absolute temperature: 0.42 v at -40 c, 0.53 v at 27 c and 0.71 v at 125 c.
* the diode in series with rptat2 matches the follower in current density and source voltage,
* which takes the follower's vgs and body effect out of vsearch.
XMpu1 pgate pgate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long l for output resistance
XMpu2 ncore pgate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ equal branch currents
XMn1 ncore ncore vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ unit, weak inversion at 2.3 ua
XMn2 pgate ncore sptat vss sky130_fd_pr__nfet_01v8 w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ eight units, 73 mv of delta-vgs at 27 c
XRptat1 sptat vss vss sky130_fd_pr__res_high_po w=0.69 l=66 $ 31.6 kohm, 2.3 ua at 27 c

* copy and output
XMpu3 vgate pgate vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ five times the core
XMdiode vgate vgate rtop vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ lvt leaves 0.37 v across mpu3 at ss_hot and 125 c
XRptat2 rtop vss vss sky130_fd_pr__res_high_po w=0.69 l=115.5 $ 54.9 kohm, sets vsearch
XMfollow vdd vgate vsearch vss sky130_fd_pr__nfet_01v8_lvt w=320 l=0.5 ad=92.8 as=92.8 pd=640.58 ps=640.58 $ 40 diodes, 130 ohm at 390 ua
XRload vsearch vss vss sky130_fd_pr__res_high_po w=5.73 l=23.1 $ 1.38 kohm, 1/40 of rptat2, and pulls vsearch to vss in lock

* start-up and power-down
* the kick pulls the mirror gates low until the copy lifts vgate. sensing ncore instead left the
* kick on at tt, where ncore sits near the sense device's threshold.
XMsup kick hold_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak pull-up, 0.5 ua
XMsdn kick vgate vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ vgate is above 1 v once running
XMsinj pgate kick vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ kick strength
XMoffk kick hold_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch
XMoffp pgate hold_t vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch
XMoffn ncore hold_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch
XMoffg vgate hold_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch
* vmid is not used here, the port stays for the top level

* hold to the search voltage
* c2 has a gate of its own, because through r1 it took about 4.5 us to settle and the first
* band decision then saw vtune 0.1 to 0.25 v low
XMtgcn vcp hold_t vsearch vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ c1 is small, half of c2's gate
XMtgcp vcp hold_b vsearch vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pmos half of the gate
XMtgzn zero hold_t vsearch vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 150 ohm, c2's own gate
XMtgzp zero hold_b vsearch vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pmos half of the gate
XMtgtn vtune hold_t vsearch vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ c3 and the varactors, so minimum
XMtgtp vtune hold_b vsearch vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ pmos half of the gate

* wire loads
cw_vcp vcp vss 5f $ 80 um met2 to the pump
cw_vtune vtune vss 8f $ 120 um met2 to the varactors
cw_vsearch vsearch vss 3f $ 40 um met1 to the hold gates
.ends brusk_lpf
