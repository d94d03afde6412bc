* stand-in blocks and kit devices for the search deck
.subckt sky130_fd_pr__nfet_01v8 d g s b w=1 l=1 ad=0 as=0 pd=0 ps=0
rds d s 100k
.ends
.subckt sky130_fd_pr__cap_mim_m3_1 c0 c1 w=1 l=1
c0 c0 c1 {w*l*2e-15}
.ends
.subckt brusk_bias en vdd vss icp ib_buf vb vmid
rtop vdd vmid 100k
rbottom vmid vss 100k
ricp vdd icp 10k
rib vdd ib_buf 10k
.ends
* 0.54 v at 1.8 v from 7 kohm, with 20 pf on c2 and 1.3 pf on vtune
.subckt brusk_lpf vcp vtune vmid hold en vdd vss
rtop vdd vsearch 23.333k
rbottom vsearch vss 10k
rzero vsearch zero 1
c2 zero vss 20p
rvcp zero vcp 100
rvtune zero vtune 100
.ends
