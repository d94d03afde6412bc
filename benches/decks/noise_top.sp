vco frozen at points of its cycle: noise voltage at the top of the core
.include @header@
.include @netlist@
.include @root@/blocks/brusk_vco.spice

* supplies and logic levels, 1 kohm source impedance
vdd vdd 0 {vdd}
ven ven 0 {vdd}
ren_bias ven en_bias 1k
ren_vco ven en_vco 1k
vkick kick 0 0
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
xvco outp outn vtune vb kick en_vco b0 b1 b2 b3 b4 vdd 0 brusk_vco
xbuf outp outn ib_buf en_vco clk_out clk_div vdd 0 brusk_outbuf
xdiv2 clk_div div2_out vdd 0 brusk_div2

* next stages
xicp_load icp icp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
cclk_out clk_out 0 200f
cdiv2_out div2_out 0 10f

* The tank and the inner nodes of the core are held at the waveform through inductors, so their
* operating point is that of the cycle while the tank's common mode stays free at the noise
* frequencies and carries the noise of the tail and the pair to top.
vp hold_p 0 dc 0 ac 1
lp hold_p outp 1k
vn hold_n 0 dc 0
ln hold_n outn 1k
vtop hold_top 0 dc 0
ltop hold_top xvco.xcore.top 1k
vtg1 hold_tg1 0 dc 0
ltg1 hold_tg1 xvco.xcore.tg1 1k
vtg2 hold_tg2 0 dc 0
ltg2 hold_tg2 xvco.xcore.tg2 1k
vsrc1 hold_src1 0 dc 0
lsrc1 hold_src1 xvco.xcore.src1 1k
vsrc2 hold_src2 0 dc 0
lsrc2 hold_src2 xvco.xcore.src2 1k

* rshunt gives every node a path at the operating point, which with the tank's initial condition
* failed every stepping method at sf_cold
.options rshunt=1e12
.control
set filetype=ascii
@points@
.endc
.end
