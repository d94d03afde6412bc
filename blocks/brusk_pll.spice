* brusk_pll: the synthesiser, every analog block
.subckt brusk_pll ref_in clk_out div_out up_mon dn_mon en_bias en_vco kick band0 band1 band2 band3 band4
+ hold cp_en vdd vss

* supply decoupling
xdecap vdd vss brusk_decap

* references
xbias en_bias vdd vss icp ib_buf vb vmid brusk_bias

* oscillator and output
xvco outp outn vtune vb kick en_vco band0 band1 band2 band3 band4 vdd vss brusk_vco
xbuf outp outn ib_buf en_vco clk_out clk_div vdd vss brusk_outbuf

* feedback divider, 2 x 3 x 4
* the divide-by-2 is the one dynamic stage. once the oscillator stops, its floating nodes drift
* to mid-supply and drew about 20 ua through the gates behind them, so its supply is switched
* with en_vco. the rail is clamped to vss when off, because leakage alone left it near 0.65 v at
* ff_cold and the divide-by-3's clock gates behind it drew 250 ua.
XMdiv_inv_p en_vco_b en_vco vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic
XMdiv_inv_n en_vco_b en_vco vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum logic
XMdiv_head vdd_div2 en_vco_b vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=0.25 ad=29 as=29 pd=200.58 ps=200.58 $ about 50 ohm, under 6 mv at the stage's 45 to 58 ua. 60 um at l=0.15 leaked 2.3 ua at fs_hot when off
XMdiv_clamp vdd_div2 en_vco_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the off rail at vss, so the clock of the divide-by-3 sits low
XCdiv_dec vdd_div2 vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32 $ 2 pf holds the rail through the clock edges
xdiv2 clk_div div2_out vdd_div2 vss brusk_div2
xdiv3 div2_out div6_out vdd vss brusk_div3
xdiv4 div6_out div_out vdd vss brusk_div4

* detector, pump and filter
xpfd ref_in div_out up upb dn dnb up_mon dn_mon cp_en vdd vss brusk_pfd
xcp up upb dn dnb vcp icp cp_en vdd vss brusk_cp
xlpf vcp vtune vmid hold en_bias vdd vss brusk_lpf
.ends brusk_pll
