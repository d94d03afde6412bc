* brusk_div3: two tspc flip-flops, q1 <= nor(q1, q2) and q2 <= q1
* the (1, 1) state leads to (0, 1), so there is no lock-up state
.subckt brusk_div3 clk out vdd vss

* flip-flop 1, nor merged into the input latch
* q2 drives the top device, because in the middle of the stack the swing of the stack nodes
* coupled through the channel and pulled the light q2 node 0.5 V below ground
XMp1 s1 q2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ three in series, wide
XMp2 s2 q1 s1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ three in series, wide
XMp3 a1 clk s2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ three in series, wide
XMn1 a1 q1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, parallel pull-down
XMn2 a1 q2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, parallel pull-down
XMp4 b1 clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ precharge at 1.6 ghz
XMn3 b1 a1 s3 vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ series discharge at 1.6 ghz
XMn4 s3 clk vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ series discharge at 1.6 ghz
XMp5 q1 b1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives inverter and both latches
XMn5 q1 clk s4 vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ series pair, balanced with mp5
XMn6 s4 b1 vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ series pair, balanced with mp5

* inverter, also the output to div4
XMp6 out q1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ drives div4 clock gates
XMn7 out q1 vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ drives div4 clock gates

* flip-flop 2, takes the inverted q1
XMp7 s5 out vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ series pair, modest
XMp8 a2 clk s5 vdd sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ series pair, modest
XMn8 a2 out vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, single device
XMp9 b2 clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ precharge at 1.6 ghz
XMn9 b2 a2 s6 vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ series discharge at 1.6 ghz
XMn10 s6 clk vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ series discharge at 1.6 ghz
XMp10 q2 b2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ light load, one nor input
XMn11 q2 clk s7 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ series pair, light load
XMn12 s7 b2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ series pair, light load

* wire loads
cw_out out vss 2f $ 20 um met1 to the divide-by-4
.ends brusk_div3
