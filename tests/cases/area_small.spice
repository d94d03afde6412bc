* three devices of known footprint for the area estimate
.subckt area_small a b vdd vss
XM1 a b vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 $ 2.4 x 2.3 um
XC1 a vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 10.84 um square
XR1 a b vss sky130_fd_pr__res_high_po w=0.8 l=10 $ 2 x 12.2 um
.ends area_small
