output buffer at 2.4 GHz from a tank-like source into the adc load and the divider chain
.include @header@
.include @netlist@

* the buffer has its own supply so that its power can be read
vdd vdd 0 {vdd}
vdd_buf vdd_buf 0 {vdd}

* enables through 1 kohm
vhigh high 0 {vdd}
ren_bias high en_bias 1k
ren_buf high en_buf 1k

* tank: @amplitude@ V pk differential about its own common mode, 166 ohm a side like the tank at resonance
vtank_p tank_p 0 sin(@common@ {@amplitude@/2} @frequency@ 0 0 0)
vtank_n tank_n 0 sin(@common@ {@amplitude@/2} @frequency@ 0 0 180)
rtank_p tank_p inp 166
rtank_n tank_n inn 166

xbias en_bias vdd 0 icp ib_buf vb vmid brusk_bias
xbuf inp inn ib_buf en_buf clk_out clk_div vdd_buf 0 brusk_outbuf
xdiv2 clk_div div2_out vdd 0 brusk_div2
xdiv3 div2_out div6_out vdd 0 brusk_div3
xdiv4 div6_out div_out vdd 0 brusk_div4

* next stages: pump reference, adc clock pin, detector and logic
xicp_load icp icp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
cclk_out clk_out 0 200f
cdiv_out div_out 0 20f

.control
set numdgt=12
save v(clk_out) i(vdd_buf) v(clk_div) v(div2_out) v(div6_out) v(div_out)
tran @step@ @stop@ 0 @step@
wrdata @dir@/outbuf.txt v(clk_out) i(vdd_buf) v(clk_div) v(div2_out) v(div6_out) v(div_out)
.endc
.end
