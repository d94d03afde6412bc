vco band sweep: every code at four vtune levels in one transient
.include @header@
.include @netlist@
.include @root@/blocks/brusk_vco.spice

* supply and logic levels, 1 kohm source impedance
vdd vdd 0 {vdd}
ven ven 0 {vdd}
ren_bias ven en_bias 1k
ren_vco ven en_vco 1k
vkick vkick 0 pwl(0 {vdd} 4n {vdd} 4.1n 0)
rkick vkick kick 1k
vb0 vb0 0 pwl(@b0@)
vb1 vb1 0 pwl(@b1@)
vb2 vb2 0 pwl(@b2@)
vb3 vb3 0 pwl(@b3@)
vb4 vb4 0 pwl(@b4@)
rb0 vb0 b0 1k
rb1 vb1 b1 1k
rb2 vb2 b2 1k
rb3 vb3 b3 1k
rb4 vb4 b4 1k
vtune vtune 0 pwl(@vtune@)

* bias, oscillator, buffer and first divider
xbias en_bias vdd 0 icp ib_buf vb vmid brusk_bias
xvco outp outn vtune vb kick en_vco b0 b1 b2 b3 b4 vdd 0 brusk_vco
xbuf outp outn ib_buf en_vco clk_out clk_div vdd 0 brusk_outbuf
xdiv2 clk_div div2_out vdd 0 brusk_div2

* next stages
xicp_load icp icp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
cclk_out clk_out 0 200f
cdiv2_out div2_out 0 10f

* the buffer's duty integrator (sbias) is held at vss until 5.5 ns, as when the buffer is parked.
* left free it failed every stepping method at sf_cold and at ss and -40 C, once the buffer's input
* pair had a bias of its own, and the transient operating point that followed took over ten minutes
bpark_sbias xbuf.sbias 0 i = v(xbuf.sbias) * pwl(time, 0, 1, 5n, 1, 5.5n, 0, 1, 0)
.ic v(outp)={vdd/2+0.1} v(outn)={vdd/2-0.1}
* rshunt gives every node a path at the operating point, which with the tank's initial condition
* failed every stepping method at sf_cold with the planted varactor fault
.options rshunt=1e12
.control
set numdgt=15
save v(outp) v(outn) v(vtune)
+ v(xvco.xbank.dp0) v(xvco.xbank.dn0) v(xvco.xbank.on0) v(xvco.xbank.dp1) v(xvco.xbank.dn1) v(xvco.xbank.on1)
+ v(xvco.xbank.dp2) v(xvco.xbank.dn2) v(xvco.xbank.on2) v(xvco.xbank.dp3) v(xvco.xbank.dn3) v(xvco.xbank.on3)
+ v(xvco.xbank.dp4) v(xvco.xbank.dn4) v(xvco.xbank.on4)
tran @t_max@ @t_stop@ 0 @t_max@
wrdata @dir@/vco_sweep.txt v(outp)-v(outn) v(outp) v(outn) v(vtune)

* bank switches while every bit is off
@switches@
.endc
.end
