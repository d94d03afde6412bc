.subckt brusk_capbank p n b0 b1 b2 b3 b4 vdd vss

* Off drains are biased at half of vdd by a divider from the inverted bit, which also
* pulls them to vss when the switch is on. Tying them to vdd would let the coupled swing
* take them above 2 v. The feed and divider resistors shrink with the bit's weight, so the
* drains of every bit settle in about 20 ns after start-up or a band change. With 100 ns
* settling, the junction capacitance of the drains drifted the frequency for 0.5 us.

* A small nfet from each drain to vss, gated with the switch, holds the on drains at vss. The
* tank common mode falls by several tenths of a volt as the oscillator starts, and through the
* resistors alone the on drains followed it down to the junction clamp, 2.33 v below the gate.

* bit 0
XMi0p off0 b0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ input inverter
XMi0n off0 b0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ input inverter
XMo0p on0 off0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static gate, no speed needed
XMo0n on0 off0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static gate, no speed needed
XMs0 dp0 on0 dn0 vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ one unit, ron well below the unit reactance
XMc0p dp0 on0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ ron far below the drain feed, scaled to the bit
XMc0n dn0 on0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ ron far below the drain feed, scaled to the bit
XR0t off0 bias0 vss sky130_fd_pr__res_high_po w=0.35 l=192 $ about 5 ua while off, drains settle in about 20 ns
XR0b bias0 vss vss sky130_fd_pr__res_high_po w=0.35 l=192 $ about 5 ua while off, drains settle in about 20 ns
XR0p dp0 bias0 vss sky130_fd_pr__res_high_po w=0.35 l=40 $ well above the drain reactance, scaled to the bit
XR0n dn0 bias0 vss sky130_fd_pr__res_high_po w=0.35 l=40 $ well above the drain reactance, scaled to the bit
XC0p0 p dp0 sky130_fd_pr__cap_mim_m3_1 w=5.9 l=5.9 $ unit, one band step
XC0n0 n dn0 sky130_fd_pr__cap_mim_m3_1 w=5.9 l=5.9 $ unit, one band step

* bit 1
XMi1p off1 b1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ input inverter
XMi1n off1 b1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ input inverter
XMo1p on1 off1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static gate, no speed needed
XMo1n on1 off1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static gate, no speed needed
XMs1 dp1 on1 dn1 vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ 2 units, ron well below the unit reactance
XMc1p dp1 on1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ ron far below the drain feed, scaled to the bit
XMc1n dn1 on1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ ron far below the drain feed, scaled to the bit
XR1t off1 bias1 vss sky130_fd_pr__res_high_po w=0.35 l=96 $ about 10 ua while off, drains settle in about 20 ns
XR1b bias1 vss vss sky130_fd_pr__res_high_po w=0.35 l=96 $ about 10 ua while off, drains settle in about 20 ns
XR1p dp1 bias1 vss sky130_fd_pr__res_high_po w=0.35 l=40 $ well above the drain reactance, scaled to the bit
XR1n dn1 bias1 vss sky130_fd_pr__res_high_po w=0.35 l=40 $ well above the drain reactance, scaled to the bit
XC1p0 p dp1 sky130_fd_pr__cap_mim_m3_1 w=5.9 l=5.9 $ unit, one band step
XC1n0 n dn1 sky130_fd_pr__cap_mim_m3_1 w=5.9 l=5.9 $ unit, one band step
XC1p1 p dp1 sky130_fd_pr__cap_mim_m3_1 w=5.9 l=5.9 $ unit, one band step
XC1n1 n dn1 sky130_fd_pr__cap_mim_m3_1 w=5.9 l=5.9 $ unit, one band step

* bit 2
XMi2p off2 b2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ input inverter
XMi2n off2 b2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ input inverter
XMo2p on2 off2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ holds the switch gate against kickback
XMo2n on2 off2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static gate, no speed needed
XMs2 dp2 on2 dn2 vss sky130_fd_pr__nfet_01v8 w=64 l=0.15 ad=18.56 as=18.56 pd=128.58 ps=128.58 $ 4 units, ron well below the unit reactance
XMc2p dp2 on2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ ron far below the drain feed, scaled to the bit
XMc2n dn2 on2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ ron far below the drain feed, scaled to the bit
XR2t off2 bias2 vss sky130_fd_pr__res_high_po w=0.35 l=48 $ about 20 ua while off, drains settle in about 20 ns
XR2b bias2 vss vss sky130_fd_pr__res_high_po w=0.35 l=48 $ about 20 ua while off, drains settle in about 20 ns
XR2p dp2 bias2 vss sky130_fd_pr__res_high_po w=0.35 l=20 $ well above the drain reactance, scaled to the bit
XR2n dn2 bias2 vss sky130_fd_pr__res_high_po w=0.35 l=20 $ well above the drain reactance, scaled to the bit
XC2p0 p dp2 sky130_fd_pr__cap_mim_m3_1 w=5.9 l=5.9 $ unit, one band step
XC2n0 n dn2 sky130_fd_pr__cap_mim_m3_1 w=5.9 l=5.9 $ unit, one band step
XC2p1 p dp2 sky130_fd_pr__cap_mim_m3_1 w=5.9 l=5.9 $ unit, one band step
XC2n1 n dn2 sky130_fd_pr__cap_mim_m3_1 w=5.9 l=5.9 $ unit, one band step
XC2p2 p dp2 sky130_fd_pr__cap_mim_m3_1 w=5.9 l=5.9 $ unit, one band step
XC2n2 n dn2 sky130_fd_pr__cap_mim_m3_1 w=5.9 l=5.9 $ unit, one band step
XC2p3 p dp2 sky130_fd_pr__cap_mim_m3_1 w=5.9 l=5.9 $ unit, one band step
XC2n3 n dn2 sky130_fd_pr__cap_mim_m3_1 w=5.9 l=5.9 $ unit, one band step

* bit 3
XMi3p off3 b3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ input inverter
XMi3n off3 b3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ input inverter
XMo3p on3 off3 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ holds the switch gate against kickback
XMo3n on3 off3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static gate, no speed needed
XMs3 dp3 on3 dn3 vss sky130_fd_pr__nfet_01v8 w=128 l=0.15 ad=37.12 as=37.12 pd=256.58 ps=256.58 $ 8 units, ron well below the unit reactance
XMc3p dp3 on3 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ ron far below the drain feed, scaled to the bit
XMc3n dn3 on3 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ ron far below the drain feed, scaled to the bit
XR3t off3 bias3 vss sky130_fd_pr__res_high_po w=0.35 l=24 $ about 40 ua while off, drains settle in about 20 ns
XR3b bias3 vss vss sky130_fd_pr__res_high_po w=0.35 l=24 $ about 40 ua while off, drains settle in about 20 ns
XR3p dp3 bias3 vss sky130_fd_pr__res_high_po w=0.35 l=10 $ well above the drain reactance, scaled to the bit
XR3n dn3 bias3 vss sky130_fd_pr__res_high_po w=0.35 l=10 $ well above the drain reactance, scaled to the bit
XC3p0 p dp3 sky130_fd_pr__cap_mim_m3_1 w=5.9 l=5.9 $ unit, one band step
XC3n0 n dn3 sky130_fd_pr__cap_mim_m3_1 w=5.9 l=5.9 $ unit, one band step
XC3p1 p dp3 sky130_fd_pr__cap_mim_m3_1 w=5.9 l=5.9 $ unit, one band step
XC3n1 n dn3 sky130_fd_pr__cap_mim_m3_1 w=5.9 l=5.9 $ unit, one band step
XC3p2 p dp3 sky130_fd_pr__cap_mim_m3_1 w=5.9 l=5.9 $ unit, one band step
XC3n2 n dn3 sky130_fd_pr__cap_mim_m3_1 w=5.9 l=5.9 $ unit, one band step
XC3p3 p dp3 sky130_fd_pr__cap_mim_m3_1 w=5.9 l=5.9 $ unit, one band step
XC3n3 n dn3 sky130_fd_pr__cap_mim_m3_1 w=5.9 l=5.9 $ unit, one band step
XC3p4 p dp3 sky130_fd_pr__cap_mim_m3_1 w=5.9 l=5.9 $ unit, one band step
XC3n4 n dn3 sky130_fd_pr__cap_mim_m3_1 w=5.9 l=5.9 $ unit, one band step
XC3p5 p dp3 sky130_fd_pr__cap_mim_m3_1 w=5.9 l=5.9 $ unit, one band step
XC3n5 n dn3 sky130_fd_pr__cap_mim_m3_1 w=5.9 l=5.9 $ unit, one band step
XC3p6 p dp3 sky130_fd_pr__cap_mim_m3_1 w=5.9 l=5.9 $ unit, one band step
XC3n6 n dn3 sky130_fd_pr__cap_mim_m3_1 w=5.9 l=5.9 $ unit, one band step
XC3p7 p dp3 sky130_fd_pr__cap_mim_m3_1 w=5.9 l=5.9 $ unit, one band step
XC3n7 n dn3 sky130_fd_pr__cap_mim_m3_1 w=5.9 l=5.9 $ unit, one band step

* bit 4
XMi4p off4 b4 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ input inverter
XMi4n off4 b4 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ input inverter
XMo4p on4 off4 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ holds the switch gate against kickback
XMo4n on4 off4 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static gate, no speed needed
XMs4 dp4 on4 dn4 vss sky130_fd_pr__nfet_01v8 w=256 l=0.15 ad=74.24 as=74.24 pd=512.58 ps=512.58 $ 16 units, ron well below the unit reactance
XMc4p dp4 on4 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ ron far below the drain feed; at 4 um the vco bench found no operating point at sf_cold on band 19
XMc4n dn4 on4 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ ron far below the drain feed; at 4 um the vco bench found no operating point at sf_cold on band 19
XR4t off4 bias4 vss sky130_fd_pr__res_high_po w=0.35 l=12 $ about 80 ua while off, drains settle in about 20 ns
XR4b bias4 vss vss sky130_fd_pr__res_high_po w=0.35 l=12 $ about 80 ua while off, drains settle in about 20 ns
XR4p dp4 bias4 vss sky130_fd_pr__res_high_po w=0.35 l=5 $ well above the drain reactance, scaled to the bit
XR4n dn4 bias4 vss sky130_fd_pr__res_high_po w=0.35 l=5 $ well above the drain reactance, scaled to the bit
XC4p0 p dp4 sky130_fd_pr__cap_mim_m3_1 w=5.9 l=5.9 $ unit, one band step
XC4n0 n dn4 sky130_fd_pr__cap_mim_m3_1 w=5.9 l=5.9 $ unit, one band step
XC4p1 p dp4 sky130_fd_pr__cap_mim_m3_1 w=5.9 l=5.9 $ unit, one band step
XC4n1 n dn4 sky130_fd_pr__cap_mim_m3_1 w=5.9 l=5.9 $ unit, one band step
XC4p2 p dp4 sky130_fd_pr__cap_mim_m3_1 w=5.9 l=5.9 $ unit, one band step
XC4n2 n dn4 sky130_fd_pr__cap_mim_m3_1 w=5.9 l=5.9 $ unit, one band step
XC4p3 p dp4 sky130_fd_pr__cap_mim_m3_1 w=5.9 l=5.9 $ unit, one band step
XC4n3 n dn4 sky130_fd_pr__cap_mim_m3_1 w=5.9 l=5.9 $ unit, one band step
XC4p4 p dp4 sky130_fd_pr__cap_mim_m3_1 w=5.9 l=5.9 $ unit, one band step
XC4n4 n dn4 sky130_fd_pr__cap_mim_m3_1 w=5.9 l=5.9 $ unit, one band step
XC4p5 p dp4 sky130_fd_pr__cap_mim_m3_1 w=5.9 l=5.9 $ unit, one band step
XC4n5 n dn4 sky130_fd_pr__cap_mim_m3_1 w=5.9 l=5.9 $ unit, one band step
XC4p6 p dp4 sky130_fd_pr__cap_mim_m3_1 w=5.9 l=5.9 $ unit, one band step
XC4n6 n dn4 sky130_fd_pr__cap_mim_m3_1 w=5.9 l=5.9 $ unit, one band step
XC4p7 p dp4 sky130_fd_pr__cap_mim_m3_1 w=5.9 l=5.9 $ unit, one band step
XC4n7 n dn4 sky130_fd_pr__cap_mim_m3_1 w=5.9 l=5.9 $ unit, one band step
XC4p8 p dp4 sky130_fd_pr__cap_mim_m3_1 w=5.9 l=5.9 $ unit, one band step
XC4n8 n dn4 sky130_fd_pr__cap_mim_m3_1 w=5.9 l=5.9 $ unit, one band step
XC4p9 p dp4 sky130_fd_pr__cap_mim_m3_1 w=5.9 l=5.9 $ unit, one band step
XC4n9 n dn4 sky130_fd_pr__cap_mim_m3_1 w=5.9 l=5.9 $ unit, one band step
XC4p10 p dp4 sky130_fd_pr__cap_mim_m3_1 w=5.9 l=5.9 $ unit, one band step
XC4n10 n dn4 sky130_fd_pr__cap_mim_m3_1 w=5.9 l=5.9 $ unit, one band step
XC4p11 p dp4 sky130_fd_pr__cap_mim_m3_1 w=5.9 l=5.9 $ unit, one band step
XC4n11 n dn4 sky130_fd_pr__cap_mim_m3_1 w=5.9 l=5.9 $ unit, one band step
XC4p12 p dp4 sky130_fd_pr__cap_mim_m3_1 w=5.9 l=5.9 $ unit, one band step
XC4n12 n dn4 sky130_fd_pr__cap_mim_m3_1 w=5.9 l=5.9 $ unit, one band step
XC4p13 p dp4 sky130_fd_pr__cap_mim_m3_1 w=5.9 l=5.9 $ unit, one band step
XC4n13 n dn4 sky130_fd_pr__cap_mim_m3_1 w=5.9 l=5.9 $ unit, one band step
XC4p14 p dp4 sky130_fd_pr__cap_mim_m3_1 w=5.9 l=5.9 $ unit, one band step
XC4n14 n dn4 sky130_fd_pr__cap_mim_m3_1 w=5.9 l=5.9 $ unit, one band step
XC4p15 p dp4 sky130_fd_pr__cap_mim_m3_1 w=5.9 l=5.9 $ unit, one band step
XC4n15 n dn4 sky130_fd_pr__cap_mim_m3_1 w=5.9 l=5.9 $ unit, one band step
.ends brusk_capbank
