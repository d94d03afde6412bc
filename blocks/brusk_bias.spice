.subckt brusk_bias en vdd vss icp ib_buf vb vmid

* enable inverters
XMinv1p enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic
XMinv1n enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum logic
XMinv2p eni enb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic
XMinv2n eni enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum logic

* beta multiplier
XMbn1 vn vn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit 10 ua, long l for matching
XMbn2 vp vn vs vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 4x unit
XMbp1 vn vp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit 10 ua
XMbp2 vp vp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit 10 ua
XRbeta vs vss vss sky130_fd_pr__res_high_po w=0.69 l=19.1 $ sets 10 ua at tt

* start-up
* The kick pulls vp to vss, not to vn. Shorting vp to vn gave a stable
* low-current state at sf_cold, where vthn + vthp exceeds the supply.
XMsup x enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak pull-up, under 1 ua once started
XMsdn x vn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ overpowers the pull-up once vn is up
XMsinj vp x vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ kick strength

* power-down clamps
XMoffp vp eni vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch
XMoffn vn enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch
XMoffx x enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch
XMoffo vo eni vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch
XMoffb vb enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch

* vco tail bias and buffer current
XMvbp vb vp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 4x unit, 40 ua keeps vb stiff after kick release
XMvbn vb vb vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.25 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ replica of the vco tails at their idle current density
XCvb vb vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pf holds vb against kickback from the vco
XMibp ib_buf vp vdd vdd sky130_fd_pr__pfet_01v8 w=46 l=1 ad=13.34 as=13.34 pd=92.58 ps=92.58 $ 10x unit plus vds correction

* mid-supply divider
* the foot switch leaves vmid at vdd while the bias is off. at 4 ua vmid then took 0.74 us to
* settle to 1 % at ss_hot, longer than the bias wait, so the divider draws 16 ua and settles in 0.24 us.
XRmidt vdd vmid vss sky130_fd_pr__res_high_po w=0.35 l=50 $ about 16 ua
XRmidb vmid mid_foot vss sky130_fd_pr__res_high_po w=0.35 l=50 $ same as the top half
XMmidf mid_foot eni vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.25 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ about 100 ohm, vmid 0.5 mv high. l=0.25 leaks far less than 0.15 when off
XCmidt vmid vdd sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ split so vmid keeps tracking vdd
XCmidb vmid vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ same as the top cap

* icp regulator
* The ota drives the pmos mirror gates directly. An nmos pass device below
* the mirror diode leaves no headroom at 1.71 v because |vthp| is near 1 v.
XMota vo vmid tail vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long l for offset
XMotb vd vr tail vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long l for offset
XMotpd vd vd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long l for offset
XMotpo vo vd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long l for offset
XMott tail vn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit 10 ua
XCcomp vo vdd sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ 75 deg margin, to vdd for psrr
XMrt xr vo vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=0.5 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ low vdsat at 150 ua
XMrc vr vcas xr vdd sky130_fd_pr__pfet_01v8 w=60 l=0.5 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ matches the output cascode
XRicp vr vss vss sky130_fd_pr__res_high_po w=1.41 l=24.8 $ 6 kohm, vmid over this is icp
XMot xo vo vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=0.5 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ copy of the reference
XMoc icp vcas xo vdd sky130_fd_pr__pfet_01v8 w=60 l=0.5 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ cascode for output resistance

* wide-swing cascode bias
XMcn vcas vn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit 10 ua
XMcp vcas vcas vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ small w/l keeps the top pair out of triode

* wire loads
cw_icp icp vss 8f $ 80 um met2 to the pump
cw_ib_buf ib_buf vss 8f $ 80 um met2 to the output buffer
cw_vb vb vss 10f $ 100 um met2 to the oscillator
cw_vmid vmid vss 12f $ 120 um met2 to the filter and the pump
.ends brusk_bias
