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
* near 0.3 v and fades out near 1.1 v. the divider draws 400 ua while hold is high, so that
* c2 settles at the search voltage within about 1 us of reset, before the first count.
* the header is off in lock, which leaves vsearch at vss and the hold gates under 0.6 v.
* vmid is not used here, the port stays for the top level.
XMshead shead hold_b vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ about 30 ohm, counted in the upper leg
XRs1 shead s1 vss sky130_fd_pr__res_high_po w=5.73 l=7.4 $ unit, 450 ohm
XRs2 s1 s2 vss sky130_fd_pr__res_high_po w=5.73 l=7.4 $ unit
XRs3 s2 s3 vss sky130_fd_pr__res_high_po w=5.73 l=7.4 $ unit
XRs4 s3 s4 vss sky130_fd_pr__res_high_po w=5.73 l=7.4 $ unit
XRs5 s4 s5 vss sky130_fd_pr__res_high_po w=5.73 l=7.4 $ unit
XRs6 s5 s6 vss sky130_fd_pr__res_high_po w=5.73 l=7.4 $ unit
XRs7 s6 vsearch vss sky130_fd_pr__res_high_po w=5.73 l=5.9 $ seven units above, less the header
XRs8 vsearch s8 vss sky130_fd_pr__res_high_po w=5.73 l=7.4 $ three units below
XRs9 s8 s9 vss sky130_fd_pr__res_high_po w=5.73 l=7.4 $ unit
XRs10 s9 vss vss sky130_fd_pr__res_high_po w=5.73 l=7.4 $ unit

* hold to the search voltage
* c2 has a gate of its own, because through r1 it took about 4.5 us to settle and the first
* band decision then saw vtune 0.1 to 0.25 v low
XMtgcn vcp hold_t vsearch vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ well below the divider's own resistance
XMtgcp vcp hold_b vsearch vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pmos half of the gate
XMtgzn zero hold_t vsearch vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 150 ohm, c2 settles with the divider in about 0.2 us
XMtgzp zero hold_b vsearch vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pmos half of the gate
XMtgtn vtune hold_t vsearch vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ c3 and the varactors, so minimum
XMtgtp vtune hold_b vsearch vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ pmos half of the gate

* wire loads
cw_vcp vcp vss 5f $ 80 um met2 to the pump
cw_vtune vtune vss 8f $ 120 um met2 to the varactors
cw_vsearch vsearch vss 3f $ 40 um met1 to the hold gates
.ends brusk_lpf
