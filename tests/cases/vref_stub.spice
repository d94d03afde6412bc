* stand-in blocks and kit devices for the reference deck
.subckt sky130_fd_pr__res_xhigh_po r0 r1 sub w=1 l=1
r0 r0 r1 1meg
.ends
.subckt sky130_fd_pr__cap_mim_m3_1 c0 c1 w=1 l=1
c0 c0 c1 {w*l*2e-15}
.ends
.subckt sky130_fd_pr__nfet_01v8 d g s b w=1 l=1 ad=0 as=0 pd=0 ps=0
cgate g s 10f
.ends
* 0.6 v plus 10 mv/v of supply behind 1 kohm and 10 pf while en is high, 20 ua on and 0.1 ua off
.subckt brusk_vref vref en vdd vss
bsource raw vss v = v(en) > 0.9 ? 0.6 + 0.01 * v(vdd) : 0
rout raw vref 1k
cout vref vss 10p
bload vdd vss i = v(en) > 0.9 ? 20u : 0.1u
.ends
