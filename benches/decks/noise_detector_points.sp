detector frozen at points of its edges: noise voltage at each node of the two paths
.include @header@
.include @netlist@

vdd vdd 0 {vdd}
vbench vbench 0 {vdd}
ven ven 0 {vdd}
ren_bias ven en_bias 1k
ren_cp ven cp_en 1k

* clock sources at their frozen levels
vref_src ref_src 0 dc 0 ac 1
xref1 ref_src ref_mid vbench 0 bench_inverter
xref2 ref_mid ref vbench 0 bench_inverter
vdiv_src div_src 0 dc 0
xdiv1 div_src div_mid vbench 0 bench_inverter
xdiv2 div_mid div vbench 0 bench_inverter

xbias en_bias vdd 0 icp ib_buf vb vmid brusk_bias
xpfd ref div up upb dn dnb up_mon dn_mon cp_en vdd 0 brusk_pfd
xcp up upb dn dnb vctrl icp cp_en vdd 0 brusk_cp
vctrl vctrl 0 @vctrl@

xib_load ib_buf ib_buf 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
cdiv_load div 0 20f
cup_mon up_mon 0 10f
cdn_mon dn_mon 0 10f

.subckt bench_inverter a y vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends bench_inverter

* every node of the detector and of the clock drivers held through an inductor, as in the buffer's
@holds@

.options rshunt=1e12
.control
set filetype=ascii
@points@
.endc
.end
