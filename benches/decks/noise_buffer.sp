output buffer frozen at points of its edge: noise voltage at each node of the path
.include @header@
.include @netlist@

* supplies and logic levels, 1 kohm source impedance
vdd vdd 0 {vdd}
ven ven 0 {vdd}
ren_bias ven en_bias 1k
ren_vco ven en_vco 1k

* bias, buffer and first divider
xbias en_bias vdd 0 icp ib_buf vb vmid brusk_bias
xbuf outp outn ib_buf en_vco clk_out clk_div vdd 0 brusk_outbuf
xdiv2 clk_div div2_out vdd 0 brusk_div2

* next stages
xicp_load icp icp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
cclk_out clk_out 0 200f
cdiv2_out div2_out 0 10f

* tank held at the waveform, its own noise being the oscillator's
vp outp 0 dc 0 ac 1
vn outn 0 dc 0

* Every node of the buffer is held at the waveform through an inductor, so its operating point is
* that of the edge while its impedance at the noise frequencies stays the circuit's own.
@holds@

.options rshunt=1e12
.control
set filetype=ascii
@points@
.endc
.end
