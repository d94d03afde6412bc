* brusk_decap: the IP's own supply decoupling, damped against the package's inductance
.subckt brusk_decap vdd vss
* 20 units of 19.8 pf, 396 pf in all on about 45,300 um2, the mim stacked over the nmos. each
* unit has its own 24.8 ohm resistor, 1.24 ohm for the array, which with the package's 0.5 ohm
* holds the package's 1 nh against 396 pf (253 mhz) to a q near 0.9. the 100 mhz ripple would
* fall only above about 5 nf, which does not fit.
XRd00 vdd d00 sky130_fd_pr__res_generic_po w=2 l=1 $ 24.8 ohm, twenty in parallel for 1.24 ohm of damping
XMd00 vss d00 vss vss sky130_fd_pr__nfet_01v8 w=200 l=10 ad=58 as=58 pd=400.58 ps=400.58 $ 15.8 pf on 2,265 um2. at l=10 the drawn channel adds about 13 ohm (hand estimate), which damps further
XCd00 d00 vss sky130_fd_pr__cap_mim_m3_1 w=45 l=45 $ 4.1 pf in the same footprint, stacked over the nmos
XRd01 vdd d01 sky130_fd_pr__res_generic_po w=2 l=1 $ damping
XMd01 vss d01 vss vss sky130_fd_pr__nfet_01v8 w=200 l=10 ad=58 as=58 pd=400.58 ps=400.58 $ 15.8 pf
XCd01 d01 vss sky130_fd_pr__cap_mim_m3_1 w=45 l=45 $ 4.1 pf over the nmos
XRd02 vdd d02 sky130_fd_pr__res_generic_po w=2 l=1 $ damping
XMd02 vss d02 vss vss sky130_fd_pr__nfet_01v8 w=200 l=10 ad=58 as=58 pd=400.58 ps=400.58 $ 15.8 pf
XCd02 d02 vss sky130_fd_pr__cap_mim_m3_1 w=45 l=45 $ 4.1 pf over the nmos
XRd03 vdd d03 sky130_fd_pr__res_generic_po w=2 l=1 $ damping
XMd03 vss d03 vss vss sky130_fd_pr__nfet_01v8 w=200 l=10 ad=58 as=58 pd=400.58 ps=400.58 $ 15.8 pf
XCd03 d03 vss sky130_fd_pr__cap_mim_m3_1 w=45 l=45 $ 4.1 pf over the nmos
XRd04 vdd d04 sky130_fd_pr__res_generic_po w=2 l=1 $ damping
XMd04 vss d04 vss vss sky130_fd_pr__nfet_01v8 w=200 l=10 ad=58 as=58 pd=400.58 ps=400.58 $ 15.8 pf
XCd04 d04 vss sky130_fd_pr__cap_mim_m3_1 w=45 l=45 $ 4.1 pf over the nmos
XRd05 vdd d05 sky130_fd_pr__res_generic_po w=2 l=1 $ damping
XMd05 vss d05 vss vss sky130_fd_pr__nfet_01v8 w=200 l=10 ad=58 as=58 pd=400.58 ps=400.58 $ 15.8 pf
XCd05 d05 vss sky130_fd_pr__cap_mim_m3_1 w=45 l=45 $ 4.1 pf over the nmos
XRd06 vdd d06 sky130_fd_pr__res_generic_po w=2 l=1 $ damping
XMd06 vss d06 vss vss sky130_fd_pr__nfet_01v8 w=200 l=10 ad=58 as=58 pd=400.58 ps=400.58 $ 15.8 pf
XCd06 d06 vss sky130_fd_pr__cap_mim_m3_1 w=45 l=45 $ 4.1 pf over the nmos
XRd07 vdd d07 sky130_fd_pr__res_generic_po w=2 l=1 $ damping
XMd07 vss d07 vss vss sky130_fd_pr__nfet_01v8 w=200 l=10 ad=58 as=58 pd=400.58 ps=400.58 $ 15.8 pf
XCd07 d07 vss sky130_fd_pr__cap_mim_m3_1 w=45 l=45 $ 4.1 pf over the nmos
XRd08 vdd d08 sky130_fd_pr__res_generic_po w=2 l=1 $ damping
XMd08 vss d08 vss vss sky130_fd_pr__nfet_01v8 w=200 l=10 ad=58 as=58 pd=400.58 ps=400.58 $ 15.8 pf
XCd08 d08 vss sky130_fd_pr__cap_mim_m3_1 w=45 l=45 $ 4.1 pf over the nmos
XRd09 vdd d09 sky130_fd_pr__res_generic_po w=2 l=1 $ damping
XMd09 vss d09 vss vss sky130_fd_pr__nfet_01v8 w=200 l=10 ad=58 as=58 pd=400.58 ps=400.58 $ 15.8 pf
XCd09 d09 vss sky130_fd_pr__cap_mim_m3_1 w=45 l=45 $ 4.1 pf over the nmos
XRd10 vdd d10 sky130_fd_pr__res_generic_po w=2 l=1 $ damping
XMd10 vss d10 vss vss sky130_fd_pr__nfet_01v8 w=200 l=10 ad=58 as=58 pd=400.58 ps=400.58 $ 15.8 pf
XCd10 d10 vss sky130_fd_pr__cap_mim_m3_1 w=45 l=45 $ 4.1 pf over the nmos
XRd11 vdd d11 sky130_fd_pr__res_generic_po w=2 l=1 $ damping
XMd11 vss d11 vss vss sky130_fd_pr__nfet_01v8 w=200 l=10 ad=58 as=58 pd=400.58 ps=400.58 $ 15.8 pf
XCd11 d11 vss sky130_fd_pr__cap_mim_m3_1 w=45 l=45 $ 4.1 pf over the nmos
XRd12 vdd d12 sky130_fd_pr__res_generic_po w=2 l=1 $ damping
XMd12 vss d12 vss vss sky130_fd_pr__nfet_01v8 w=200 l=10 ad=58 as=58 pd=400.58 ps=400.58 $ 15.8 pf
XCd12 d12 vss sky130_fd_pr__cap_mim_m3_1 w=45 l=45 $ 4.1 pf over the nmos
XRd13 vdd d13 sky130_fd_pr__res_generic_po w=2 l=1 $ damping
XMd13 vss d13 vss vss sky130_fd_pr__nfet_01v8 w=200 l=10 ad=58 as=58 pd=400.58 ps=400.58 $ 15.8 pf
XCd13 d13 vss sky130_fd_pr__cap_mim_m3_1 w=45 l=45 $ 4.1 pf over the nmos
XRd14 vdd d14 sky130_fd_pr__res_generic_po w=2 l=1 $ damping
XMd14 vss d14 vss vss sky130_fd_pr__nfet_01v8 w=200 l=10 ad=58 as=58 pd=400.58 ps=400.58 $ 15.8 pf
XCd14 d14 vss sky130_fd_pr__cap_mim_m3_1 w=45 l=45 $ 4.1 pf over the nmos
XRd15 vdd d15 sky130_fd_pr__res_generic_po w=2 l=1 $ damping
XMd15 vss d15 vss vss sky130_fd_pr__nfet_01v8 w=200 l=10 ad=58 as=58 pd=400.58 ps=400.58 $ 15.8 pf
XCd15 d15 vss sky130_fd_pr__cap_mim_m3_1 w=45 l=45 $ 4.1 pf over the nmos
XRd16 vdd d16 sky130_fd_pr__res_generic_po w=2 l=1 $ damping
XMd16 vss d16 vss vss sky130_fd_pr__nfet_01v8 w=200 l=10 ad=58 as=58 pd=400.58 ps=400.58 $ 15.8 pf
XCd16 d16 vss sky130_fd_pr__cap_mim_m3_1 w=45 l=45 $ 4.1 pf over the nmos
XRd17 vdd d17 sky130_fd_pr__res_generic_po w=2 l=1 $ damping
XMd17 vss d17 vss vss sky130_fd_pr__nfet_01v8 w=200 l=10 ad=58 as=58 pd=400.58 ps=400.58 $ 15.8 pf
XCd17 d17 vss sky130_fd_pr__cap_mim_m3_1 w=45 l=45 $ 4.1 pf over the nmos
XRd18 vdd d18 sky130_fd_pr__res_generic_po w=2 l=1 $ damping
XMd18 vss d18 vss vss sky130_fd_pr__nfet_01v8 w=200 l=10 ad=58 as=58 pd=400.58 ps=400.58 $ 15.8 pf
XCd18 d18 vss sky130_fd_pr__cap_mim_m3_1 w=45 l=45 $ 4.1 pf over the nmos
XRd19 vdd d19 sky130_fd_pr__res_generic_po w=2 l=1 $ damping
XMd19 vss d19 vss vss sky130_fd_pr__nfet_01v8 w=200 l=10 ad=58 as=58 pd=400.58 ps=400.58 $ 15.8 pf
XCd19 d19 vss sky130_fd_pr__cap_mim_m3_1 w=45 l=45 $ 4.1 pf over the nmos
.ends brusk_decap
