* brusk_capbank: 5-bit binary switched mim bank
.subckt brusk_capbank p n b0 b1 b2 b3 b4 vdd vss

* mid-supply bias for off drains
XRm1 vdd mid vss sky130_fd_pr__res_high_po w=0.35 l=300 $ a few microamps
XRm2 mid vss vss sky130_fd_pr__res_high_po w=0.35 l=300 $ a few microamps

* bit 0
XMi0p off0 b0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ input inverter
XMi0n off0 b0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ input inverter
XMo0p on0 off0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ drives the switch gates
XMo0n on0 off0 vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ drives the switch gates
XMh0 bias0 off0 mid vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ passes mid only while off
XMl0p dp0 on0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the drain at vss while on
XMl0n dn0 on0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the drain at vss while on
XR0p dp0 bias0 vss sky130_fd_pr__res_high_po w=0.35 l=150 $ far above the drain reactance
XR0n dn0 bias0 vss sky130_fd_pr__res_high_po w=0.35 l=150 $ far above the drain reactance
XC0p0 p dp0 sky130_fd_pr__cap_mim_m3_1 w=6.1 l=6.1 $ one lsb, about 18 mhz at 2.4 ghz
XC0n0 n dn0 sky130_fd_pr__cap_mim_m3_1 w=6.1 l=6.1 $ one lsb, about 18 mhz at 2.4 ghz
XMs0u0 dp0 on0 dn0 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ ron well below the unit reactance

* bit 1
XMi1p off1 b1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ input inverter
XMi1n off1 b1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ input inverter
XMo1p on1 off1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the switch gates
XMo1n on1 off1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the switch gates
XMh1 bias1 off1 mid vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ passes mid only while off
XMl1p dp1 on1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the drain at vss while on
XMl1n dn1 on1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the drain at vss while on
XR1p dp1 bias1 vss sky130_fd_pr__res_high_po w=0.35 l=150 $ far above the drain reactance
XR1n dn1 bias1 vss sky130_fd_pr__res_high_po w=0.35 l=150 $ far above the drain reactance
XC1p0 p dp1 sky130_fd_pr__cap_mim_m3_1 w=6.1 l=6.1 $ one lsb, about 18 mhz at 2.4 ghz
XC1n0 n dn1 sky130_fd_pr__cap_mim_m3_1 w=6.1 l=6.1 $ one lsb, about 18 mhz at 2.4 ghz
XMs1u0 dp1 on1 dn1 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ ron well below the unit reactance
XC1p1 p dp1 sky130_fd_pr__cap_mim_m3_1 w=6.1 l=6.1 $ one lsb, about 18 mhz at 2.4 ghz
XC1n1 n dn1 sky130_fd_pr__cap_mim_m3_1 w=6.1 l=6.1 $ one lsb, about 18 mhz at 2.4 ghz
XMs1u1 dp1 on1 dn1 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ ron well below the unit reactance

* bit 2
XMi2p off2 b2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ input inverter
XMi2n off2 b2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ input inverter
XMo2p on2 off2 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ drives the switch gates
XMo2n on2 off2 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ drives the switch gates
XMh2 bias2 off2 mid vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ passes mid only while off
XMl2p dp2 on2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the drain at vss while on
XMl2n dn2 on2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the drain at vss while on
XR2p dp2 bias2 vss sky130_fd_pr__res_high_po w=0.35 l=150 $ far above the drain reactance
XR2n dn2 bias2 vss sky130_fd_pr__res_high_po w=0.35 l=150 $ far above the drain reactance
XC2p0 p dp2 sky130_fd_pr__cap_mim_m3_1 w=6.1 l=6.1 $ one lsb, about 18 mhz at 2.4 ghz
XC2n0 n dn2 sky130_fd_pr__cap_mim_m3_1 w=6.1 l=6.1 $ one lsb, about 18 mhz at 2.4 ghz
XMs2u0 dp2 on2 dn2 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ ron well below the unit reactance
XC2p1 p dp2 sky130_fd_pr__cap_mim_m3_1 w=6.1 l=6.1 $ one lsb, about 18 mhz at 2.4 ghz
XC2n1 n dn2 sky130_fd_pr__cap_mim_m3_1 w=6.1 l=6.1 $ one lsb, about 18 mhz at 2.4 ghz
XMs2u1 dp2 on2 dn2 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ ron well below the unit reactance
XC2p2 p dp2 sky130_fd_pr__cap_mim_m3_1 w=6.1 l=6.1 $ one lsb, about 18 mhz at 2.4 ghz
XC2n2 n dn2 sky130_fd_pr__cap_mim_m3_1 w=6.1 l=6.1 $ one lsb, about 18 mhz at 2.4 ghz
XMs2u2 dp2 on2 dn2 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ ron well below the unit reactance
XC2p3 p dp2 sky130_fd_pr__cap_mim_m3_1 w=6.1 l=6.1 $ one lsb, about 18 mhz at 2.4 ghz
XC2n3 n dn2 sky130_fd_pr__cap_mim_m3_1 w=6.1 l=6.1 $ one lsb, about 18 mhz at 2.4 ghz
XMs2u3 dp2 on2 dn2 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ ron well below the unit reactance

* bit 3
XMi3p off3 b3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ input inverter
XMi3n off3 b3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ input inverter
XMo3p on3 off3 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ drives the switch gates
XMo3n on3 off3 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ drives the switch gates
XMh3 bias3 off3 mid vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ passes mid only while off
XMl3p dp3 on3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the drain at vss while on
XMl3n dn3 on3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the drain at vss while on
XR3p dp3 bias3 vss sky130_fd_pr__res_high_po w=0.35 l=150 $ far above the drain reactance
XR3n dn3 bias3 vss sky130_fd_pr__res_high_po w=0.35 l=150 $ far above the drain reactance
XC3p0 p dp3 sky130_fd_pr__cap_mim_m3_1 w=6.1 l=6.1 $ one lsb, about 18 mhz at 2.4 ghz
XC3n0 n dn3 sky130_fd_pr__cap_mim_m3_1 w=6.1 l=6.1 $ one lsb, about 18 mhz at 2.4 ghz
XMs3u0 dp3 on3 dn3 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ ron well below the unit reactance
XC3p1 p dp3 sky130_fd_pr__cap_mim_m3_1 w=6.1 l=6.1 $ one lsb, about 18 mhz at 2.4 ghz
XC3n1 n dn3 sky130_fd_pr__cap_mim_m3_1 w=6.1 l=6.1 $ one lsb, about 18 mhz at 2.4 ghz
XMs3u1 dp3 on3 dn3 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ ron well below the unit reactance
XC3p2 p dp3 sky130_fd_pr__cap_mim_m3_1 w=6.1 l=6.1 $ one lsb, about 18 mhz at 2.4 ghz
XC3n2 n dn3 sky130_fd_pr__cap_mim_m3_1 w=6.1 l=6.1 $ one lsb, about 18 mhz at 2.4 ghz
XMs3u2 dp3 on3 dn3 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ ron well below the unit reactance
XC3p3 p dp3 sky130_fd_pr__cap_mim_m3_1 w=6.1 l=6.1 $ one lsb, about 18 mhz at 2.4 ghz
XC3n3 n dn3 sky130_fd_pr__cap_mim_m3_1 w=6.1 l=6.1 $ one lsb, about 18 mhz at 2.4 ghz
XMs3u3 dp3 on3 dn3 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ ron well below the unit reactance
XC3p4 p dp3 sky130_fd_pr__cap_mim_m3_1 w=6.1 l=6.1 $ one lsb, about 18 mhz at 2.4 ghz
XC3n4 n dn3 sky130_fd_pr__cap_mim_m3_1 w=6.1 l=6.1 $ one lsb, about 18 mhz at 2.4 ghz
XMs3u4 dp3 on3 dn3 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ ron well below the unit reactance
XC3p5 p dp3 sky130_fd_pr__cap_mim_m3_1 w=6.1 l=6.1 $ one lsb, about 18 mhz at 2.4 ghz
XC3n5 n dn3 sky130_fd_pr__cap_mim_m3_1 w=6.1 l=6.1 $ one lsb, about 18 mhz at 2.4 ghz
XMs3u5 dp3 on3 dn3 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ ron well below the unit reactance
XC3p6 p dp3 sky130_fd_pr__cap_mim_m3_1 w=6.1 l=6.1 $ one lsb, about 18 mhz at 2.4 ghz
XC3n6 n dn3 sky130_fd_pr__cap_mim_m3_1 w=6.1 l=6.1 $ one lsb, about 18 mhz at 2.4 ghz
XMs3u6 dp3 on3 dn3 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ ron well below the unit reactance
XC3p7 p dp3 sky130_fd_pr__cap_mim_m3_1 w=6.1 l=6.1 $ one lsb, about 18 mhz at 2.4 ghz
XC3n7 n dn3 sky130_fd_pr__cap_mim_m3_1 w=6.1 l=6.1 $ one lsb, about 18 mhz at 2.4 ghz
XMs3u7 dp3 on3 dn3 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ ron well below the unit reactance

* bit 4
XMi4p off4 b4 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ input inverter
XMi4n off4 b4 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ input inverter
XMo4p on4 off4 vdd vdd sky130_fd_pr__pfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ drives the switch gates
XMo4n on4 off4 vss vss sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ drives the switch gates
XMh4 bias4 off4 mid vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ passes mid only while off
XMl4p dp4 on4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the drain at vss while on
XMl4n dn4 on4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the drain at vss while on
XR4p dp4 bias4 vss sky130_fd_pr__res_high_po w=0.35 l=150 $ far above the drain reactance
XR4n dn4 bias4 vss sky130_fd_pr__res_high_po w=0.35 l=150 $ far above the drain reactance
XC4p0 p dp4 sky130_fd_pr__cap_mim_m3_1 w=6.1 l=6.1 $ one lsb, about 18 mhz at 2.4 ghz
XC4n0 n dn4 sky130_fd_pr__cap_mim_m3_1 w=6.1 l=6.1 $ one lsb, about 18 mhz at 2.4 ghz
XMs4u0 dp4 on4 dn4 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ ron well below the unit reactance
XC4p1 p dp4 sky130_fd_pr__cap_mim_m3_1 w=6.1 l=6.1 $ one lsb, about 18 mhz at 2.4 ghz
XC4n1 n dn4 sky130_fd_pr__cap_mim_m3_1 w=6.1 l=6.1 $ one lsb, about 18 mhz at 2.4 ghz
XMs4u1 dp4 on4 dn4 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ ron well below the unit reactance
XC4p2 p dp4 sky130_fd_pr__cap_mim_m3_1 w=6.1 l=6.1 $ one lsb, about 18 mhz at 2.4 ghz
XC4n2 n dn4 sky130_fd_pr__cap_mim_m3_1 w=6.1 l=6.1 $ one lsb, about 18 mhz at 2.4 ghz
XMs4u2 dp4 on4 dn4 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ ron well below the unit reactance
XC4p3 p dp4 sky130_fd_pr__cap_mim_m3_1 w=6.1 l=6.1 $ one lsb, about 18 mhz at 2.4 ghz
XC4n3 n dn4 sky130_fd_pr__cap_mim_m3_1 w=6.1 l=6.1 $ one lsb, about 18 mhz at 2.4 ghz
XMs4u3 dp4 on4 dn4 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ ron well below the unit reactance
XC4p4 p dp4 sky130_fd_pr__cap_mim_m3_1 w=6.1 l=6.1 $ one lsb, about 18 mhz at 2.4 ghz
XC4n4 n dn4 sky130_fd_pr__cap_mim_m3_1 w=6.1 l=6.1 $ one lsb, about 18 mhz at 2.4 ghz
XMs4u4 dp4 on4 dn4 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ ron well below the unit reactance
XC4p5 p dp4 sky130_fd_pr__cap_mim_m3_1 w=6.1 l=6.1 $ one lsb, about 18 mhz at 2.4 ghz
XC4n5 n dn4 sky130_fd_pr__cap_mim_m3_1 w=6.1 l=6.1 $ one lsb, about 18 mhz at 2.4 ghz
XMs4u5 dp4 on4 dn4 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ ron well below the unit reactance
XC4p6 p dp4 sky130_fd_pr__cap_mim_m3_1 w=6.1 l=6.1 $ one lsb, about 18 mhz at 2.4 ghz
XC4n6 n dn4 sky130_fd_pr__cap_mim_m3_1 w=6.1 l=6.1 $ one lsb, about 18 mhz at 2.4 ghz
XMs4u6 dp4 on4 dn4 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ ron well below the unit reactance
XC4p7 p dp4 sky130_fd_pr__cap_mim_m3_1 w=6.1 l=6.1 $ one lsb, about 18 mhz at 2.4 ghz
XC4n7 n dn4 sky130_fd_pr__cap_mim_m3_1 w=6.1 l=6.1 $ one lsb, about 18 mhz at 2.4 ghz
XMs4u7 dp4 on4 dn4 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ ron well below the unit reactance
XC4p8 p dp4 sky130_fd_pr__cap_mim_m3_1 w=6.1 l=6.1 $ one lsb, about 18 mhz at 2.4 ghz
XC4n8 n dn4 sky130_fd_pr__cap_mim_m3_1 w=6.1 l=6.1 $ one lsb, about 18 mhz at 2.4 ghz
XMs4u8 dp4 on4 dn4 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ ron well below the unit reactance
XC4p9 p dp4 sky130_fd_pr__cap_mim_m3_1 w=6.1 l=6.1 $ one lsb, about 18 mhz at 2.4 ghz
XC4n9 n dn4 sky130_fd_pr__cap_mim_m3_1 w=6.1 l=6.1 $ one lsb, about 18 mhz at 2.4 ghz
XMs4u9 dp4 on4 dn4 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ ron well below the unit reactance
XC4p10 p dp4 sky130_fd_pr__cap_mim_m3_1 w=6.1 l=6.1 $ one lsb, about 18 mhz at 2.4 ghz
XC4n10 n dn4 sky130_fd_pr__cap_mim_m3_1 w=6.1 l=6.1 $ one lsb, about 18 mhz at 2.4 ghz
XMs4u10 dp4 on4 dn4 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ ron well below the unit reactance
XC4p11 p dp4 sky130_fd_pr__cap_mim_m3_1 w=6.1 l=6.1 $ one lsb, about 18 mhz at 2.4 ghz
XC4n11 n dn4 sky130_fd_pr__cap_mim_m3_1 w=6.1 l=6.1 $ one lsb, about 18 mhz at 2.4 ghz
XMs4u11 dp4 on4 dn4 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ ron well below the unit reactance
XC4p12 p dp4 sky130_fd_pr__cap_mim_m3_1 w=6.1 l=6.1 $ one lsb, about 18 mhz at 2.4 ghz
XC4n12 n dn4 sky130_fd_pr__cap_mim_m3_1 w=6.1 l=6.1 $ one lsb, about 18 mhz at 2.4 ghz
XMs4u12 dp4 on4 dn4 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ ron well below the unit reactance
XC4p13 p dp4 sky130_fd_pr__cap_mim_m3_1 w=6.1 l=6.1 $ one lsb, about 18 mhz at 2.4 ghz
XC4n13 n dn4 sky130_fd_pr__cap_mim_m3_1 w=6.1 l=6.1 $ one lsb, about 18 mhz at 2.4 ghz
XMs4u13 dp4 on4 dn4 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ ron well below the unit reactance
XC4p14 p dp4 sky130_fd_pr__cap_mim_m3_1 w=6.1 l=6.1 $ one lsb, about 18 mhz at 2.4 ghz
XC4n14 n dn4 sky130_fd_pr__cap_mim_m3_1 w=6.1 l=6.1 $ one lsb, about 18 mhz at 2.4 ghz
XMs4u14 dp4 on4 dn4 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ ron well below the unit reactance
XC4p15 p dp4 sky130_fd_pr__cap_mim_m3_1 w=6.1 l=6.1 $ one lsb, about 18 mhz at 2.4 ghz
XC4n15 n dn4 sky130_fd_pr__cap_mim_m3_1 w=6.1 l=6.1 $ one lsb, about 18 mhz at 2.4 ghz
XMs4u15 dp4 on4 dn4 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ ron well below the unit reactance
.ends brusk_capbank
