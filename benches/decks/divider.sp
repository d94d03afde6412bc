divider chain from the output buffer, held at 2.4 GHz and then swept up in frequency
.include @header@
.include @netlist@

vdd vdd 0 {vdd}
vlow low 0 0

* enables through 1 kohm
vhigh high 0 {vdd}
ren_bias high en_bias 1k
ren_buf high en_buf 1k

* tank: @amplitude@ V pk differential about its own common mode, 166 ohm a side like the tank at resonance
* its phase in cycles comes from vphase, so the frequency can be swept without a jump
vphase phase 0 pwl(
@phase@ )
btank_p tank_p 0 v = @common@ + {@amplitude@/2} * sin(2 * pi * v(phase))
btank_n tank_n 0 v = @common@ - {@amplitude@/2} * sin(2 * pi * v(phase))
rtank_p tank_p inp 166
rtank_n tank_n inn 166

xbias en_bias vdd 0 icp ib_buf vb vmid brusk_bias
xbuf inp inn ib_buf en_buf clk_out clk_div vdd 0 brusk_outbuf
xdiv2 clk_div div2_out vdd 0 brusk_div2
xdiv3 div2_out div6_out vdd 0 brusk_div3
xdiv4 div6_out div_out vdd 0 brusk_div4

* next stages: the pump reference, the adc clock pin, the pfd (disabled) and the logic
xicp_load icp icp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
cclk_out clk_out 0 200f
xpfd low div_out up upb dn dnb up_mon dn_mon low vdd 0 brusk_pfd
cdiv_out div_out 0 20f

* rshunt gives the dynamic nodes a path at the operating point, which otherwise failed every
* stepping method at sf_cold and left the run near the bench's time limit
.options klu rshunt=1e12
.control
set numdgt=12
save @nodes@
tran @step@ @stop@ 0 @step@
wrdata @dir@/divider.txt @nodes@
.endc
.end
