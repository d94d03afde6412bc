detector and pump at a fixed skew of the divider clock, into the loop filter
.include @header@
.include @netlist@

* the ip's own supply, and a bench supply for drivers and levels
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}

* reference clock, 50 ps edges through two kit inverters, which stand for the off-chip reference
* behind its own input buffer
vref_src ref_src 0 pulse(0 {vdd} @t_ref@ 50p 50p 4.95n 10n)
xref1 ref_src ref_mid vbench 0 bench_inverter
xref2 ref_mid ref vbench 0 bench_inverter

* divider clock from brusk_div4, clocked at 400 MHz as by the divide-by-3, so the detector sees
* div_out's own edge. its state is set so that div rises on the first clock edge, at t_div.
vdiv_src div_src 0 pulse(0 {vdd} @t_div@ 50p 50p 1.2n 2.5n)
xdiv1 div_src div_mid vbench 0 bench_inverter
xdiv2 div_mid div_clock vbench 0 bench_inverter
xdiv4 div_clock div vdd 0 brusk_div4

* enables; cp_en rises before the first edge, as the sequencer closes the loop
vhigh high 0 {vdd}
vlow low 0 0
ren_bias high en_bias 1k
rhold low hold 1k
vcp_en_src cp_en_src 0 pwl(0 {vdd} @t_en@ {vdd} @t_en_end@ 0)
xcp_en cp_en_src cp_en vbench 0 bench_inverter

xbias en_bias vdd 0 icp ib_buf vb vmid brusk_bias
xpfd ref div up upb dn dnb up_mon dn_mon cp_en vdd 0 brusk_pfd
xcp up upb dn dnb vctrl icp cp_en vdd 0 brusk_cp
vmeter vctrl vcp 0
xlpf vcp vtune vmid hold en_bias vdd 0 brusk_lpf

* next stages: the varactors as their measured load on vtune, the output buffer's bias, the logic
cvaractor vtune 0 @load@
xib_load ib_buf ib_buf 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
cup_mon up_mon 0 10f
cdiv_load div 0 20f $ the logic
cdn_mon dn_mon 0 10f

.subckt bench_inverter a y vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends bench_inverter

.ic v(vcp)=@vtune@ v(vtune)=@vtune@ v(xlpf.zero)=@vtune@
.ic v(xdiv4.q1)=0 v(xdiv4.q2)={vdd}
.control
save v(ref) v(div) v(up) v(dn) v(vtune) i(vmeter) @probes@
tran 1p @t_stop@ 0 @t_max@
wrdata @dir@/@name@.txt v(ref) v(div) v(up) v(dn) v(vtune) i(vmeter)
@stress@
.endc
.end
