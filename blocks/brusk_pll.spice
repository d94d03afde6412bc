* brusk_pll: the synthesiser, every analog block
.subckt brusk_pll ref_in clk_out div_out up_mon dn_mon en_bias en_vco kick band0 band1 band2 band3 band4
+ hold cp_en vdd vss

* references
xbias en_bias vdd vss icp ib_buf vb vmid brusk_bias

* oscillator and output
xvco outp outn vtune vb kick en_vco band0 band1 band2 band3 band4 vdd vss brusk_vco
xbuf outp outn ib_buf en_vco clk_out clk_div vdd vss brusk_outbuf

* feedback divider, 2 x 3 x 4
xdiv2 clk_div div2_out vdd vss brusk_div2
xdiv3 div2_out div6_out vdd vss brusk_div3
xdiv4 div6_out div_out vdd vss brusk_div4

* detector, pump and filter
xpfd ref_in div_out up upb dn dnb up_mon dn_mon cp_en vdd vss brusk_pfd
xcp up upb dn dnb vcp icp cp_en vdd vss brusk_cp
xlpf vcp vtune vmid hold en_bias vdd vss brusk_lpf
.ends brusk_pll
