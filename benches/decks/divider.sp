divider chain from a driver like the buffer's, held at 2.4 GHz and then swept up in frequency
.include @header@
.include @netlist@

vdd vdd 0 {vdd}
vlow low 0 0

* clock source and two kit inverters sized like the buffer's divider tap
vclk clk_src 0 pwl(
@clock@ )
xtap1 clk_src clk_mid vdd 0 bench_inverter_1
xtap2 clk_mid clk_div vdd 0 bench_inverter_2
cw_clk_div clk_div 0 3f

xdiv2 clk_div div2_out vdd 0 brusk_div2
xdiv3 div2_out div6_out vdd 0 brusk_div3
xdiv4 div6_out div_out vdd 0 brusk_div4

* next stages: the pfd, disabled, and the logic
xpfd low div_out up upb dn dnb up_mon dn_mon low vdd 0 brusk_pfd
cdiv_out div_out 0 20f

.subckt bench_inverter_1 a y vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends bench_inverter_1

.subckt bench_inverter_2 a y vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
.ends bench_inverter_2

.options klu
.control
set numdgt=12
save @nodes@
tran @step@ @stop@ 0 @step@
wrdata @dir@/divider.txt @nodes@
.endc
.end
