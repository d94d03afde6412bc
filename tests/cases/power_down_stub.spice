* stand-in leaf cells and kit devices for the power-down deck: the bias draws 5 ua, the filter
* 1 ua, and the filter's search divider 1 ma while hold and en are both high
.subckt sky130_fd_pr__nfet_01v8 d g s b w=1 l=1 ad=0 as=0 pd=0 ps=0
rds d s 1e12
.ends
.subckt sky130_fd_pr__pfet_01v8 d g s b w=1 l=1 ad=0 as=0 pd=0 ps=0
rds d s 1e12
.ends
.subckt sky130_fd_pr__cap_mim_m3_1 c0 c1 w=1 l=1
rleak c0 c1 1e12
.ends
.subckt brusk_bias en vdd vss icp ib_buf vb vmid
rdraw vdd vss 360k
ricp icp vss 1meg
rib ib_buf vss 1meg
rvb vb vss 1meg
rvmid vmid vss 1meg
.ends
.subckt brusk_lpf vcp vtune vmid hold en vdd vss
rdraw vdd vss 1.8meg
bsearch vdd vss i = 1m * (v(hold) > 0.9 ? 1 : 0) * (v(en) > 0.9 ? 1 : 0)
rvcp vcp vss 1meg
rvtune vtune vss 1meg
.ends
.subckt brusk_vco_core outp outn vtune vb kick en vdd vss
routp outp vss 1meg
routn outn vss 1meg
.ends
.subckt brusk_capbank p n b0 b1 b2 b3 b4 vdd vss
rdraw vdd vss 360k
.ends
.subckt brusk_coil p n vss
rp p vss 1meg
rn n vss 1meg
.ends
.subckt brusk_outbuf inp inn ib en clk_out clk_div vdd vss
rclk_out clk_out vss 1meg
rclk_div clk_div vss 1meg
.ends
.subckt brusk_div2 clk out vdd vss
rout out vss 1meg
.ends
.subckt brusk_div3 clk out vdd vss
rout out vss 1meg
.ends
.subckt brusk_div4 clk out vdd vss
rout out vss 1meg
.ends
.subckt brusk_pfd ref div up upb dn dnb up_mon dn_mon en vdd vss
rup up vss 1meg
rupb upb vss 1meg
rdn dn vss 1meg
rdnb dnb vss 1meg
rup_mon up_mon vss 1meg
rdn_mon dn_mon vss 1meg
.ends
.subckt brusk_cp up upb dn dnb vctrl icp en vdd vss
rvctrl vctrl vss 1meg
.ends
.subckt brusk_decap vdd vss
rleak vdd vss 1e12
.ends
