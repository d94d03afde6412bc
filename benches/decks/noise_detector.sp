detector and pump at lock with the reference and divider edges together
.include @header@
.include @netlist@

* the ip's own supply, and a bench supply for drivers
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}
ven ven 0 {vdd}
ren_bias ven en_bias 1k
ren_cp ven cp_en 1k

* both clocks from 50 ps edges through two kit inverters each, which stand for the reference's own
* input buffer and for the divider's last stage
vref_src ref_src 0 pulse(0 {vdd} 2n 50p 50p 4.95n 10n)
xref1 ref_src ref_mid vbench 0 bench_inverter
xref2 ref_mid ref vbench 0 bench_inverter
vdiv_src div_src 0 pulse(0 {vdd} 2n 50p 50p 4.95n 10n)
xdiv1 div_src div_mid vbench 0 bench_inverter
xdiv2 div_mid div vbench 0 bench_inverter

xbias en_bias vdd 0 icp ib_buf vb vmid brusk_bias
xpfd ref div up upb dn dnb up_mon dn_mon cp_en vdd 0 brusk_pfd
xcp up upb dn dnb vctrl icp cp_en vdd 0 brusk_cp

* vctrl held at the lock point
vctrl vctrl 0 @vctrl@

* next stages: the logic on div and the lock detector on the monitors
xib_load ib_buf ib_buf 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
cdiv_load div 0 20f
cup_mon up_mon 0 10f
cdn_mon dn_mon 0 10f

.subckt bench_inverter a y vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends bench_inverter

.options klu rshunt=1e12
.control
set numdgt=12
save @nodes@
tran 1p @t_stop@ 0 @t_max@
wrdata @dir@/@name@.txt @nodes@
.endc
.end
