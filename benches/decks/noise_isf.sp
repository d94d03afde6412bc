vco at the lock point: small charge kicks into the running tank for its impulse sensitivity
.include @header@
.include @netlist@
.include @root@/blocks/brusk_vco.spice

* supplies, which step once the kicks are over, and logic levels, 1 kohm source impedance
vdd vdd 0 pwl(0 {vdd} @t_push@ {vdd} @t_push_end@ {vdd+@push_v@})
vdd_vco vdd_vco 0 pwl(0 {vdd} @t_push@ {vdd} @t_push_end@ {vdd+@push_v@})
ven ven 0 {vdd}
ren_bias ven en_bias 1k
ren_vco ven en_vco 1k
vkick vkick 0 pwl(0 {vdd} 4n {vdd} 4.1n 0)
rkick vkick kick 1k
vb0 vb0 0 @b0@
vb1 vb1 0 @b1@
vb2 vb2 0 @b2@
vb3 vb3 0 @b3@
vb4 vb4 0 @b4@
rb0 vb0 b0 1k
rb1 vb1 b1 1k
rb2 vb2 b2 1k
rb3 vb3 b3 1k
rb4 vb4 b4 1k
vtune vtune 0 @vtune@

* bias, oscillator, buffer and first divider
xbias en_bias vdd 0 icp ib_buf vb vmid brusk_bias
xvco outp outn vtune vb kick en_vco b0 b1 b2 b3 b4 vdd_vco 0 brusk_vco
xbuf outp outn ib_buf en_vco clk_out clk_div vdd 0 brusk_outbuf
xdiv2 clk_div div2_out vdd 0 brusk_div2

* next stages
xicp_load icp icp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
cclk_out clk_out 0 200f
cdiv2_out div2_out 0 10f

* charge kicks, positive into outp and out of outn
ikick outn outp pwl(@kicks@)

* current step into the core's top once the supply step has settled
itop 0 xvco.xcore.top pwl(0 0 @t_top@ 0 @t_top_end@ @top_current@)

* the buffer's duty integrator (sbias) is held at vss until 5.5 ns, as when the buffer is parked.
* left free it failed every stepping method at sf_cold and at ss and -40 C, once the buffer's input
* pair had a bias of its own, and the transient operating point that followed took over ten minutes
bpark_sbias xbuf.sbias 0 i = v(xbuf.sbias) * pwl(time, 0, 1, 5n, 1, 5.5n, 0, 1, 0)
.ic v(outp)={vdd/2+0.1} v(outn)={vdd/2-0.1}
* rshunt gives every node a path at the operating point, which with the tank's initial condition
* failed every stepping method at sf_cold
.options rshunt=1e12
.control
set numdgt=15
save v(outp) v(outn) v(xvco.xcore.top) v(xvco.xcore.tg1) v(xvco.xcore.tg2) v(xvco.xcore.src1) v(xvco.xcore.src2) i(vdd_vco) @buffer@
tran @step@ @t_stop@ 0 @step@
show l.xvco.xcoil.lser : inductance
wrdata @dir@/@name@.txt v(outp) v(outn) v(xvco.xcore.top) v(xvco.xcore.tg1) v(xvco.xcore.tg2) v(xvco.xcore.src1) v(xvco.xcore.src2) i(vdd_vco) @buffer@
.endc
.end
