bias and oscillator start-up from power-off with the sequencer's timing
.include @header@
.include @netlist@
.include @root@/blocks/brusk_vco.spice

* supply ramps in 100 ns, then en_bias, then en_vco with kick, then kick released
vdd vdd 0 pwl(0 0 100n {vdd})
vbench vbench 0 pwl(0 0 100n {vdd})
ven_bias en_bias_src 0 pwl(0 0 @t_bias@ 0 @t_bias_edge@ {vdd})
ven_vco en_vco_src 0 pwl(0 0 @t_vco@ 0 @t_vco_edge@ {vdd})
vkick kick_src 0 pwl(0 0 @t_vco@ 0 @t_vco_edge@ {vdd} @t_kick_off@ {vdd} @t_kick_off_edge@ 0)
ren_bias en_bias_src en_bias 1k
ren_vco en_vco_src en_vco 1k
rkick kick_src kick 1k
rb0 @b0@ b0 1k
rb1 @b1@ b1 1k
rb2 @b2@ b2 1k
rb3 @b3@ b3 1k
rb4 @b4@ b4 1k
vlow low 0 0
vsearch search 0 @search@
rvtune search vtune 10k

* bias, oscillator, buffer and first divider
xbias en_bias vdd 0 icp ib_buf vb vmid brusk_bias
xvco outp outn vtune vb kick en_vco b0 b1 b2 b3 b4 vdd 0 brusk_vco
xbuf outp outn ib_buf en_vco clk_out clk_div vdd 0 brusk_outbuf
xdiv2 clk_div div2_out vdd 0 brusk_div2

* a 100 ps, 10 uA nudge on one side stands in for the noise that starts a real tank
inudge 0 outp pulse(0 10u @t_vco_edge@ 20p 20p 100p 1)

* next stages
vicp_sense icp icp_load 0
xicp_load icp_load icp_load 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
cclk_out clk_out 0 200f
cdiv2_out div2_out 0 10f

.control
save v(outp) v(outn) v(vb) v(vmid) i(vicp_sense) v(xvco.xbank.dp0) v(xvco.xbank.dn0) v(xvco.xbank.on0) v(xvco.xbank.dp1) v(xvco.xbank.dn1) v(xvco.xbank.on1) v(xvco.xbank.dp2) v(xvco.xbank.dn2) v(xvco.xbank.on2) v(xvco.xbank.dp3) v(xvco.xbank.dn3) v(xvco.xbank.on3) v(xvco.xbank.dp4) v(xvco.xbank.dn4) v(xvco.xbank.on4)
tran 1p @t_stop@ 0 @t_max@
wrdata @dir@/startup.txt v(outp)-v(outn) v(vb) v(vmid) i(vicp_sense)
wrdata @dir@/startup_bank.txt v(xvco.xbank.dp0) v(xvco.xbank.dn0) v(xvco.xbank.on0) v(xvco.xbank.dp1) v(xvco.xbank.dn1) v(xvco.xbank.on1) v(xvco.xbank.dp2) v(xvco.xbank.dn2) v(xvco.xbank.on2) v(xvco.xbank.dp3) v(xvco.xbank.dn3) v(xvco.xbank.on3) v(xvco.xbank.dp4) v(xvco.xbank.dn4) v(xvco.xbank.on4)
.endc
.end
