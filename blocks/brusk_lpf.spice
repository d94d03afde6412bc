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
* 0.3 of vdd sits in the middle of the fine range in frequency: the varactor tunes fastest
* near 0.3 v and fades out near 1.1 v. the divider draws 45 ua, so it is off unless hold is high.
* vmid is not used here, the port stays for the top level.
XRs1 vdd s1 vss sky130_fd_pr__res_high_po w=1.41 l=16.2 $ unit, 4 kohm
XRs2 s1 s2 vss sky130_fd_pr__res_high_po w=1.41 l=16.2 $ unit
XRs3 s2 s3 vss sky130_fd_pr__res_high_po w=1.41 l=16.2 $ unit
XRs4 s3 s4 vss sky130_fd_pr__res_high_po w=1.41 l=16.2 $ unit
XRs5 s4 s5 vss sky130_fd_pr__res_high_po w=1.41 l=16.2 $ unit
XRs6 s5 s6 vss sky130_fd_pr__res_high_po w=1.41 l=16.2 $ unit
XRs7 s6 vsearch vss sky130_fd_pr__res_high_po w=1.41 l=16.2 $ seven units above
XRs8 vsearch s8 vss sky130_fd_pr__res_high_po w=1.41 l=16.2 $ three units below
XRs9 s8 s9 vss sky130_fd_pr__res_high_po w=1.41 l=16.2 $ unit
XRs10 s9 sfoot vss sky130_fd_pr__res_high_po w=1.41 l=16.2 $ unit
XMsfoot sfoot hold_t vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ about 60 ohm, 0.5 % of the lower leg

* hold to the search voltage
* c2 charges through r1 as well as the divider, about 4.5 us at tt, so it is within about 10 mv of
* the search voltage when a 19 us search ends
XMtgcn vcp hold_t vsearch vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ well below the divider's own resistance
XMtgcp vcp hold_b vsearch vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pmos half of the gate
XMtgtn vtune hold_t vsearch vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ c3 and the varactors, so minimum
XMtgtp vtune hold_b vsearch vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ pmos half of the gate

* wire loads
cw_vcp vcp vss 5f $ 80 um met2 to the pump
cw_vtune vtune vss 8f $ 120 um met2 to the varactors
cw_vsearch vsearch vss 3f $ 40 um met1 to the hold gates
.ends brusk_lpf
