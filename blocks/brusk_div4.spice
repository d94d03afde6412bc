* brusk_div4: two static toggle flip-flops in a ripple and an output inverter
.subckt brusk_div4 clk out vdd vss

* stage 1, 400 mhz, toggles on the rising edge of clk
XCclk clk vss sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 $ loads div3's output so that it overshoots less
XMc11_p c1_b clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one gate load on the driver
XMc11_n c1_b clk vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ one gate load on the driver
XMc12_p c1_i c1_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ four minimum gates
XMc12_n c1_i c1_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ four minimum gates
XMm1_tn s1_f c1_b m1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, 400 mhz
XMm1_tp s1_f c1_i m1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, 400 mhz
XMm1_ip m1_b m1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ holds its node against clock coupling
XMm1_in m1_b m1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, 400 mhz
XMm1_fp m1_f m1_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ holds its node against clock coupling
XMm1_fn m1_f m1_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMm1_hn m1_f c1_i m1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum hold gate
XMm1_hp m1_f c1_b m1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum hold gate
XMs1_tn m1_b c1_i s1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, 400 mhz
XMs1_tp m1_b c1_b s1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, 400 mhz
XMs1_ip q1 s1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the second stage clock
XMs1_in q1 s1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drives the second stage clock
XMs1_fp s1_f q1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ holds its node, also the toggle input
XMs1_fn s1_f q1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, also the toggle input
XMs1_hn s1_f c1_b s1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum hold gate
XMs1_hp s1_f c1_i s1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum hold gate
* node capacitance against clock coupling
* without it the clock edges kicked the small latch nodes 0.1 to 0.17 v past the rails at ff_cold
* through the gates' overlap. about 5 ff on every inner node cuts the kicks to a half or less.
XCc1_b c1_b vss sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
XCc1_i c1_i vss sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
XCm1 m1 vss sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
XCm1_b m1_b vss sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
XCm1_f m1_f vss sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
XCs1 s1 vss sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
XCs1_f s1_f vss sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
XCq1 q1 vss sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5

* stage 2, 200 mhz, toggles on the rising edge of q1
XMc21_p c2_b q1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one gate load on the driver
XMc21_n c2_b q1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ one gate load on the driver
XMc22_p c2_i c2_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ four minimum gates
XMc22_n c2_i c2_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ four minimum gates
XMm2_tn s2_f c2_b m2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, 200 mhz
XMm2_tp s2_f c2_i m2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, 200 mhz
XMm2_ip m2_b m2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ holds its node against clock coupling
XMm2_in m2_b m2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, 200 mhz
XMm2_fp m2_f m2_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ holds its node against clock coupling
XMm2_fn m2_f m2_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMm2_hn m2_f c2_i m2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum hold gate
XMm2_hp m2_f c2_b m2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum hold gate
XMs2_tn m2_b c2_i s2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, 200 mhz
XMs2_tp m2_b c2_b s2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, 200 mhz
XMs2_ip q2 s2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the output inverter
XMs2_in q2 s2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the output inverter
XMs2_fp s2_f q2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ holds its node, also the toggle input
XMs2_fn s2_f q2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, also the toggle input
XMs2_hn s2_f c2_b s2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum hold gate
XMs2_hp s2_f c2_i s2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum hold gate
* node capacitance against clock coupling
XCc2_b c2_b vss sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
XCc2_i c2_i vss sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
XCm2 m2 vss sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
XCm2_b m2_b vss sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
XCm2_f m2_f vss sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
XCs2 s2 vss sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
XCs2_f s2_f vss sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5

* output inverter to the pfd
XMout_p out q2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 20 ff load with fast edges
XMout_n out q2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 20 ff load with fast edges

* wire loads
cw_out out vss 6f $ 60 um met2 to the pfd and the logic
.ends brusk_div4
