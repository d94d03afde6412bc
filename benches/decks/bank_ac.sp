switched capacitor bank: differential admittance at 2.4 ghz for every code
.include @header@
.include @netlist@

vdd vdd 0 {vdd}
vb0 b0_src 0 0
vb1 b1_src 0 0
vb2 b2_src 0 0
vb3 b3_src 0 0
vb4 b4_src 0 0
rb0 b0_src b0 1k
rb1 b1_src b1 1k
rb2 b2_src b2 1k
rb3 b3_src b3 1k
rb4 b4_src b4 1k
xbank p n b0 b1 b2 b3 b4 vdd 0 brusk_capbank

* tank common mode, and 1 v differential between p and n
vp p 0 dc {vdd/2} ac 0.5
vn n 0 dc {vdd/2} ac 0.5 180

.control
@codes@
.endc
.end
