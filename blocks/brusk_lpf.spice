* brusk_lpf: third-order passive loop filter with hold switches
.subckt brusk_lpf vcp vtune vmid hold vdd vss

* hold inputs
XMhi1n hold_b hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum logic inverter
XMhi1p hold_b hold vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice the nmos for a centred trip point
XMhi2n hold_t hold_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum logic inverter
XMhi2p hold_t hold_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice the nmos for a centred trip point

* c1 at the pump output
XC1 vcp vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 $ 1.0 pf, sets the first pole with r1 and c2

* zero: r1 and c2
XR1 vcp zero vss sky130_fd_pr__res_high_po w=1.41 l=142 $ 33 kohm, same width as the pump's reference resistor
XC2a zero vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 $ c2 is 25 units of 2.0 pf, 50 pf
XC2b zero vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 $ c2 unit
XC2c zero vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 $ c2 unit
XC2d zero vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 $ c2 unit
XC2e zero vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 $ c2 unit
XC2f zero vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 $ c2 unit
XC2g zero vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 $ c2 unit
XC2h zero vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 $ c2 unit
XC2i zero vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 $ c2 unit
XC2j zero vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 $ c2 unit
XC2k zero vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 $ c2 unit
XC2l zero vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 $ c2 unit
XC2m zero vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 $ c2 unit
XC2n zero vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 $ c2 unit
XC2o zero vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 $ c2 unit
XC2p zero vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 $ c2 unit
XC2q zero vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 $ c2 unit
XC2r zero vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 $ c2 unit
XC2s zero vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 $ c2 unit
XC2t zero vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 $ c2 unit
XC2u zero vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 $ c2 unit
XC2v zero vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 $ c2 unit
XC2w zero vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 $ c2 unit
XC2x zero vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 $ c2 unit
XC2y zero vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 $ c2 unit

* third pole: r3 and c3
XR3 vcp vtune vss sky130_fd_pr__res_high_po w=1.41 l=42.2 $ 10 kohm
XC3 vtune vss sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1 $ 0.3 pf, r3 keeps the varactors' load off c1

* hold to vmid
XMtgcn vcp hold_t vmid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ precharges c1 and c2 within the search wait
XMtgcp vcp hold_b vmid vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pmos half of the gate
XMtgtn vtune hold_t vmid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ c3 alone, so minimum
XMtgtp vtune hold_b vmid vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ pmos half of the gate

* wire loads
cw_vcp vcp vss 5f $ 80 um met2 to the pump
cw_vtune vtune vss 8f $ 120 um met2 to the varactors
.ends brusk_lpf
