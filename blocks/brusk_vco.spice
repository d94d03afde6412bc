* brusk_vco: oscillator core, band bank and coil on one tank
.subckt brusk_vco outp outn vtune vb kick en b0 b1 b2 b3 b4 vdd vss
xcore outp outn vtune vb kick en vdd vss brusk_vco_core
xbank outp outn b0 b1 b2 b3 b4 bank_vdd vss brusk_capbank

* bank supply, off with the oscillator
* the bank's inverters feed its drain dividers from the inverted bits, which drew about 75 ua
* with the oscillator off and the band at its reset value
XMbinp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter
XMbinn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum inverter
XMbhead bank_vdd enb vdd vdd sky130_fd_pr__pfet_01v8 w=200 l=0.25 ad=58 as=58 pd=400.58 ps=400.58 $ about 30 ohm, under 5 mv at band 0. l=0.25 leaks far less than 0.15 when off
xcoil outp outn vss brusk_coil
.ends brusk_vco
